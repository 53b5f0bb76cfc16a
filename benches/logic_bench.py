"""Nepilo's logic bench (signoff bench "logic", no corners): the logic of rtl/ closes its loops
around the real-number model (model/), built here from source with Verilator, with the typical
parameters of tests/cases/model_tt.params (and, for the framing's retries and a rail,
tests/cases/model_dac_rail.params: a 15 MHz injection pull). Each case checks its own
expectations; a case
whose expectations fail, or whose model run fails (a failed assertion, a state it could not
reach), is a miss: it is listed, and `failures` counts its failed checks (all of its checks when
its run failed).
The logic's unit bench (tb/tb_ctrl.sv, Icarus, built here from source) is one more case: its
count of failed checks is added to `failures`; a unit bench that does not build, does not run
to its count line, or exits non-zero with a count of 0, counts as 1 failure, never as 0.
Framing cases (the sequencer's FRAME mode, between the band search and tuning): a cold start in
each of the model's four lock states (lock_state 0..3: the tank's lock point and the CML
divider's phase, set at the first injection; each with another count of the TSPC chain, chain0,
as after another power-up), where the logic's frame code must be the second latest code of the
model's own set of codes whose window holds the injection (one run of four or five: the framing
rule, so the choice follows the state) and the model's own rule code, with the window opening
300 ps or more before the injection and closing 700 ps or more after it (edge_gen_div's header);
each state again with its windows moved (frame_open_s) so that the framing reads a run of four
and a run of five codes (the sample mid-cycle, and 15 ps after an opening), where the logic's
sweep must find the model's set at FRAME's end and take its second latest code; a cold start whose framing sample is held low (no code qualifies: the
failure flag, FRAME idle with injection off); a lost reference after which the model takes
another lock state and chain count (the reframe must find the new code); the phase step in start
mode from the cold start's presets, its frame code among them. Framing retries: with
tests/cases/model_dac_rail.params (a 15 MHz pull) the tank is not injection-locked at the DAC
search's code, and the framing must find its set at a retry (16 or 32 codes from it) and tune
from there; with a 60 MHz pull no DAC code of the band locks, and the framing fails only after
all four retries (frame_fail, FRAME[11:9] = 4). A slipping tank (slipping_tank: start mode 13
codes below the cold start's settled code, outside the injection's lock range, the loop
running for 300 us): the lock flag must stay low.
A drift onto a rail (dac_rail_drift): locked at tt, the model's tank then drifts 17 MHz faster
(nepilo_model.sv (1b)), the loop tracks it with the flag high down to DAC code 0, where the band
is still too fast; the rail rule must step the band from LOCKED and the loop lock again inside
the DAC's range.
A case named in KNOWN_MISSES fails and stays in: its failed checks are printed as a listed miss
(the key of its signoff/pending row beside it) and not counted in failures.
Prints `failures = N` and `cases = M` and exits 0 when every case ran; non-zero only when the
bench could not run (no Verilator, a model build that fails, no parameter file).
Run folder: $SIGNOFF_DIR under signoff, else build/logic/.
"""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_run  # noqa: E402

ROOT = model_run.ROOT
RUN = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
PARAMS = ROOT / "tests/cases/model_tt.params"
# the typical parameters with a 15 MHz injection pull: the band searched runs its DAC to code 0
RAIL_PARAMS = ROOT / "tests/cases/model_dac_rail.params"
F0 = 3.2e9


def brackets(p, band):
    lo, hi = sorted((p[f"f_lo_hz.{band}"], p[f"f_hi_hz.{band}"]))
    return lo <= F0 <= hi


def scaled(p, factor):
    """Every band's frequencies times factor (all too slow below 1, all too fast above)."""
    return {k: (v * factor if k.startswith("f_") else v) for k, v in p.items()}


def end_scaled(p, band, key, target):
    """Every band's frequencies scaled by one factor so that band's frequency at one end of the
    DAC's range (key f_hi_hz at code 255, f_lo_hz at code 0) is target."""
    return scaled(p, target / p[f"{key}.{band}"])


# Cases that fail and stay in, each listed in signoff/pending with its reason: their failed checks
# are printed as a listed miss and not counted in failures
KNOWN_MISSES = {"dac_rail_band_step": "logic_rail_band_step"}


def retry_code(c0, try_n):
    """The framing's DAC code at try try_n (rtl/framing.sv): c0, then c0 - 16, c0 + 16, c0 - 32,
    c0 + 32, each clamped to the DAC's range."""
    return min(255, max(0, int(c0) + (0, -16, 16, -32, 32)[int(try_n)]))


def near(x, want, tol):
    return abs(x - want) <= tol


def run_of(mapping):
    """(a, n) when the set mapping (bit c: code c) is one run a..a+n-1 mod 16, else None."""
    m = int(mapping)
    codes = [c for c in range(16) if (m >> c) & 1]
    starts = [c for c in codes if not (m >> ((c - 1) % 16)) & 1]
    if len(starts) != 1 or not 0 < len(codes) < 16:
        return None
    return starts[0], len(codes)


def second_latest(code, mapping):
    """The framing rule: the set is one run of 4 or 5 codes and code is its second latest (a + 2
    of a..a+3, a + 3 of a..a+4)."""
    r = run_of(mapping)
    return r is not None and r[1] in (4, 5) and int(code) == (r[0] + r[1] - 2) % 16


def framed(suffix=""):
    """The framing's checks on a cold start's (or a return's, suffix "_back") figures."""
    return [(f"frame code{suffix} the second latest of the model's set (the state's)",
             lambda f, e: second_latest(f[f"frame_fp{suffix}"], f[f"model_frame_map{suffix}"])),
            (f"frame code{suffix} the model's rule code",
             lambda f, e: f[f"frame_fp{suffix}"] == f[f"model_frame_fp{suffix}"]),
            (f"ff{suffix} = fp + 12 mod 16",
             lambda f, e: f[f"frame_ff{suffix}"] == (f[f"frame_fp{suffix}"] + 12) % 16),
            (f"frame window{suffix} opens 300 ps or more before the injection",
             lambda f, e: f[f"frame_open_ps{suffix}"] >= 300),
            (f"frame window{suffix} closes 700 ps or more after the injection",
             lambda f, e: f[f"frame_close_ps{suffix}"] >= 700),
            (f"no frame failure{suffix}", lambda f, e: f[f"frame_fail{suffix}"] == 0)]


def cases(p, p_rail=None):
    """(name, case, params, plusargs, expectations: [(text, check(figs, earlier))])."""
    cold = [("lock within the specification's 500 us", lambda f, e: f["coldstart_us"] <= 500),
            ("the band found brackets 3.2 GHz", lambda f, e: brackets(p, int(f["model_band"]))),
            ("the search moved from the start band", lambda f, e: f["search_steps"] >= 1),
            ("every post-injection window held its injection", lambda f, e: f["inj_outside_p"] == 0),
            ("FRAME once, between the band search and tuning", lambda f, e: f["frames"] == 1)] + framed()

    def state(s):
        return cold + [(f"lock state {s} taken", lambda f, e: f["lock_state"] == s)]

    def state_run(s, n):
        # the set when FRAME ended (the tank locked with the loop off, not yet tuned): the one
        # the logic's sweep read
        return [c for c in state(s) if not c[0].startswith("frame code")] + [
            (f"the model's set at FRAME's end has {n} codes",
             lambda f, e: run_of(f["model_frame_map_end"]) is not None and run_of(f["model_frame_map_end"])[1] == n),
            ("the logic's sweep found the model's set", lambda f, e: f["frame_map"] == f["model_frame_map_end"]),
            ("frame code the second latest of that set",
             lambda f, e: second_latest(f["frame_fp"], f["model_frame_map_end"]))]
    fail = [("cal_fail set", lambda f, e: f["cal_fail"] == 1),
            ("never TUNE", lambda f, e: f["tune_seen"] == 0),
            ("never locked", lambda f, e: f["locked_seen"] == 0),
            ("injection never on", lambda f, e: f["inj_seen"] == 0)]
    slow = fail + [("failed at band 0 (the fastest)", lambda f, e: f["final_band"] == 0),
                   ("failed as too slow (STATUS cal_fast 0)", lambda f, e: f["cal_fast"] == 0)]
    fast = fail + [("failed at band 31 (the slowest)", lambda f, e: f["final_band"] == 31),
                   ("failed as too fast (STATUS cal_fast 1)", lambda f, e: f["cal_fast"] == 1)]

    def taken(band):
        return [("cal_fail clear", lambda f, e: f["cal_fail"] == 0),
                (f"band {band} taken", lambda f, e: f["final_band"] == band),
                ("TUNE", lambda f, e: f["tune_seen"] == 1),
                ("locked", lambda f, e: f["locked_seen"] == 1)]
    # two counts of the band search (6.25 MHz) past and inside the threshold: the end band's
    # frequency at the DAC's end code against 3.2 GHz
    d = 2 * F0 / 1024
    # band 31 2 MHz inside at code 0 (injection off), and a 5 MHz injection pull: the framing
    # locks at the DAC search's code (about 6.5 MHz fast with the pull, inside the lock range);
    # with injection on the loop wants a frequency below band 31's range, the DAC runs to code 0
    end_pull = dict(end_scaled(p, 31, "f_lo_hz", F0 - 2e6), inj_pull_hz=5e6)
    return [
        ("coldstart_band31", "coldstart", p, {"start_band": 31}, cold),
        ("coldstart_band0", "coldstart", p, {"start_band": 0}, cold),
        # the four lock states, each with another chain count (as after another power-up)
        ("frame_state0", "coldstart", p, {"start_band": 31, "lock_state": 0, "chain0": 0, "hold_us": 50}, state(0)),
        ("frame_state1", "coldstart", p, {"start_band": 31, "lock_state": 1, "chain0": 5, "hold_us": 50}, state(1)),
        ("frame_state2", "coldstart", p, {"start_band": 31, "lock_state": 2, "chain0": 10, "hold_us": 50}, state(2)),
        ("frame_state3", "coldstart", p, {"start_band": 31, "lock_state": 3, "chain0": 15, "hold_us": 50}, state(3)),
    ] + [
        # each state again with the windows moved (frame_open_s) so that the sample falls in the
        # middle of a clk1.6 cycle (a run of four codes) and 15 ps after an opening (five:
        # within win_extra_s) while the framing reads the codes; the move is taken from that
        # state's run above (its sample at FRAME's end)
        (f"frame{n}_state{s}", "coldstart", ("frame_open", f"frame_state{s}", n),
         {"start_band": 31, "lock_state": s, "chain0": 5 * s, "hold_us": 50}, state_run(s, n))
        for s in range(4) for n in (4, 5)
    ] + [
        ("frame_none_qualifies", "calfail", p, {"start_band": 31, "fs_stuck": 0, "max_us": 400}, [
            ("FRAME entered", lambda f, e: f["frame_seen"] == 1),
            ("frame_fail set (STATUS[6])", lambda f, e: f["frame_fail"] == 1),
            ("no code in the sweep's map", lambda f, e: f["frame_map"] == 0),
            ("cal_fail clear", lambda f, e: f["cal_fail"] == 0),
            ("idle in FRAME", lambda f, e: f["final_mode"] == 5),
            ("injection off after the failure", lambda f, e: f["inj_end"] == 0),
            ("never TUNE", lambda f, e: f["tune_seen"] == 0),
            ("never locked", lambda f, e: f["locked_seen"] == 0)]),
        ("phase_step", "step", p, "from coldstart_band31", [
            ("start mode took the frame preset", lambda f, e: f["frame_fp"] == e["coldstart_band31"]["frame_fp"]),
            ("every post-injection window held its injection", lambda f, e: f["inj_outside_p"] == 0),
            ("settled after the step", lambda f, e: f["model_settled"] == 1),
            ("settled within 100 ns", lambda f, e: f["model_settle_ns"] <= 100),
            ("the output follows the 31.25 ps step within 10 %",
             lambda f, e: near(f["model_shift_ps"], 31.25, 3.125))]),
        ("lost_reference", "lockloss", p, {"back_edges": 200}, [
            ("lock flag falls within 8 reference periods", lambda f, e: f["lockloss_cycles"] <= 8),
            ("HOLD when the reference comes back", lambda f, e: f["hold_seen"] == 1),
            ("TUNE after HOLD", lambda f, e: f["tune_seen"] == 1),
            ("the lock flag stays low in HOLD", lambda f, e: f["flag_in_hold"] == 0),
            ("locked again within 500 us", lambda f, e: f["relock_us"] <= 500),
            ("FRAME (the reframe) after the return", lambda f, e: f["frames_back"] >= 1),
            ("every post-injection window after it held its injection",
             lambda f, e: f["inj_outside_p_back"] == 0)] + framed("_back")),
        # the reference lost, and at its return another lock state and chain count: the code
        # in use no longer qualifies and the reframe's sweep must find the new one
        ("reframe_after_loss", "lockloss", p, {"back_edges": 200, "relock_state": 1, "reframe_code": 9}, [
            ("lock flag falls within 8 reference periods", lambda f, e: f["lockloss_cycles"] <= 8),
            ("FRAME (the reframe) after the return", lambda f, e: f["frames_back"] >= 1),
            ("lock state 1 after the return", lambda f, e: f["lock_state_back"] == 1),
            ("the code changed to the new state's", lambda f, e: f["frame_fp_back"] != f["frame_fp"]),
            ("locked again within 500 us", lambda f, e: f["relock_us"] <= 500),
            ("every post-injection window after it held its injection",
             lambda f, e: f["inj_outside_p_back"] == 0)] + framed("_back")),
        ("dead_oscillator", "oscstop", p, {}, [
            ("lock flag falls", lambda f, e: f["osc_stop_fell"] == 1),
            ("within 8 reference periods of the divided output's last rising edge",
             lambda f, e: f["osc_stop_cycles"] <= 8),
            ("the flag stays low while the oscillator is stopped", lambda f, e: f["osc_stop_rises"] == 0),
            ("out of LOCKED", lambda f, e: f["osc_stop_mode"] != 3)]),
        ("loss_of_lock_relock", "relock", p, {"lock_win": 0}, [
            ("the flag falls when the error leaves the window", lambda f, e: f["lock_fell"] == 1),
            ("back to TUNE", lambda f, e: f["tune_seen"] == 1),
            ("locked again within 500 us", lambda f, e: f["relock_us"] <= 500)]),
        # a 15.5 MHz pull: the framing's third retry locks (32 codes below the DAC search's code,
        # about 7 MHz fast with the pull), and the case asks that the tuning then run the DAC to
        # code 0 and the rail rule step to band 14. A listed miss (KNOWN_MISSES; its reason in
        # signoff/pending, logic_rail_band_step)
        # start mode from the cold start's settled codes but 13 codes lower (about 4.8 MHz slow,
        # just outside the injection's lock range, inj_cmax_slow about 3.4 MHz): the tank slips
        # against the reference while the loop runs, its P - F averaging near zero, and the lock
        # flag must stay low (the lock detector's fs rule: the pulse leaves the post-injection
        # window); with the rule's fs condition taken out of lock_detect (a copy of rtl/, the
        # work tree's model, 2026-12-23) the flag rose over this case: 3573 of 30000 periods
        # slipping, one rise
        ("slipping_tank", "slip", p, "from coldstart_band31 shift -13", [
            ("the tank slipped (reference periods without 32 output cycles)",
             lambda f, e: f["slip_periods"] >= 10),
            ("the lock flag never rose", lambda f, e: f["locked_seen"] == 0 and f["lock_rises"] == 0),
            ("never LOCKED at the end", lambda f, e: f["final_mode"] != 3)]),
        ("dac_rail_band_step", "coldstart", dict(p_rail, inj_pull_hz=15.5e6), {"start_band": 31}, [
            ("lock within the specification's 500 us", lambda f, e: f["coldstart_us"] <= 500),
            ("one band step, towards the slower band, from the band searched",
             lambda f, e: f["band_steps"] == 1 and f["model_band"] == f["searched_band"] + 1),
            ("settled inside the DAC's range", lambda f, e: 0 < f["model_dac"] < 255)]),
        # locked at tt (near code 150 of band 13), then the tank drifts 17 MHz faster over 200 us
        # from 300 us (model (1b)): the loop tracks it with the flag high down to code 0, where
        # band 13 is still about 2 MHz fast; the rail rule must step to band 14 from LOCKED too,
        # and the loop lock again inside the DAC's range there
        ("dac_rail_drift", "coldstart", dict(p, drift_hz=17e6, drift_start_s=300e-6, drift_time_s=200e-6),
         {"start_band": 31, "hold_us": 300, "steady_max_us": 1500}, [
            ("locked before the drift", lambda f, e: f["coldstart_first_us"] <= 300),
            ("one band step, towards the slower band, from the band searched",
             lambda f, e: f["band_steps"] == 1 and f["model_band"] == f["searched_band"] + 1),
            ("locked again inside the DAC's range", lambda f, e: 0 < f["model_dac"] < 255)]),
        ("dac_rail_end_band", "calfail", end_pull, {"max_us": 800}, [
            ("tuning reached code 0 at band 31 and the band search ran again",
             lambda f, e: f["rail_searches"] >= 1),
            ("no band step past the end band", lambda f, e: f["band_steps"] == 0),
            ("cal_fail clear (band 31 brackets 3.2 GHz with injection off)", lambda f, e: f["cal_fail"] == 0)]),
        # the 15 MHz pull leaves the tank about 16.5 MHz fast at the DAC search's code (no lock):
        # a retry, 16 or 32 codes from it, locks
        ("frame_retry", "calfail", p_rail, {"start_band": 31, "max_us": 400}, [
            ("cal_fail clear", lambda f, e: f["cal_fail"] == 0),
            ("no frame failure", lambda f, e: f["frame_fail"] == 0),
            ("the framing retried: no set at the DAC search's code", lambda f, e: f["frame_try_max"] >= 1),
            ("TUNE started at the retry's code (16 or 32 codes from the DAC search's)",
             lambda f, e: f["frame_dac_first"] == retry_code(f["frame_in_dac"], f["frame_try_max"])),
            ("TUNE", lambda f, e: f["tune_seen"] == 1),
            ("every post-injection window held its injection (locked into tuning)",
             lambda f, e: f["inj_outside_p"] == 0)]),
        # a 60 MHz pull: no DAC code of the band searched locks; frame_fail after every retry
        ("frame_retry_none", "calfail", dict(p_rail, inj_pull_hz=60e6), {"start_band": 31, "max_us": 400}, [
            ("FRAME entered", lambda f, e: f["frame_seen"] == 1),
            ("frame_fail set (STATUS[6])", lambda f, e: f["frame_fail"] == 1),
            ("every retry made (FRAME[11:9] = 4)", lambda f, e: f["frame_try"] == 4),
            ("idle in FRAME", lambda f, e: f["final_mode"] == 5),
            ("injection off after the failure", lambda f, e: f["inj_end"] == 0),
            ("never TUNE", lambda f, e: f["tune_seen"] == 0)]),
        ("registers", "regs", p, {}, [
            ("every register check", lambda f, e: f["reg_errors"] == 0),
            ("every rw register, read-only register and control bit checked",
             lambda f, e: f["reg_checks"] >= 30)]),
        ("calfail_all_slow", "calfail", scaled(p, 0.85), {}, slow),
        ("calfail_all_fast", "calfail", scaled(p, 1.15), {}, fast),
        ("calfail_slow_just_past", "calfail", end_scaled(p, 0, "f_hi_hz", F0 - d), {}, slow),
        ("band0_just_inside", "calfail", end_scaled(p, 0, "f_hi_hz", F0 + d), {"max_us": 400}, taken(0)),
        ("calfail_fast_just_past", "calfail", end_scaled(p, 31, "f_lo_hz", F0 + d), {}, fast),
        ("band31_just_inside", "calfail", end_scaled(p, 31, "f_lo_hz", F0 - d), {"max_us": 400}, taken(31)),
    ]


def moved_open(p, ts, n):
    """frame_open_s that puts the framing sample (ts after the latest opening with p's
    frame_open_s) in the middle of a clk1.6 cycle (n = 4: a run of four codes) or 15 ps after an
    opening (n = 5: five codes, within win_extra_s), moving the windows by less than half a cycle
    either way."""
    cyc = 625e-12
    want = cyc / 2 if n == 4 else 15e-12
    d = (ts - want) % cyc              # windows later by d puts the sample at want
    if d > cyc / 2:
        d -= cyc                       # or earlier by cyc - d
    return p["frame_open_s"] + d


UNIT_COUNT = re.compile(r"^(\d+) passed, (\d+) failed\s*$", re.M)


def unit_failures(text, returncode):
    """The unit bench's failure count from its output and exit code: (count, why). Its line
    'N passed, M failed' must be there once; M is the count, but a run that exited non-zero
    with M = 0, or printed no single count line, counts as 1."""
    hits = UNIT_COUNT.findall(text)
    if len(hits) != 1:
        return 1, "the unit bench printed no single 'N passed, M failed' line"
    passed, failed = int(hits[0][0]), int(hits[0][1])
    if passed + failed == 0:
        return 1, "the unit bench checked nothing"
    if returncode != 0 and failed == 0:
        return 1, f"the unit bench exited with {returncode} after 0 failed checks"
    return failed, "; ".join(ln.strip() for ln in text.splitlines() if ln.startswith("FAIL"))[:2000]


def run_unit(folder):
    """Build and run tb/tb_ctrl.sv with rtl/*.sv in folder: (failures, why, summary)."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "tb_ctrl.vvp"
    src = [str(ROOT / "tb/tb_ctrl.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    try:
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_ctrl",
                                "-o", str(vvp)] + src, capture_output=True, text=True)
        if build.returncode != 0:
            (folder / "build.log").write_text(build.stdout + build.stderr)
            return 1, "the unit bench did not build (iverilog)", ""
        sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    except OSError as e:
        return 1, f"the unit bench could not run: {e}", ""
    (folder / "tb_ctrl.log").write_text(sim.stdout + sim.stderr)
    n, why = unit_failures(sim.stdout, sim.returncode)
    hits = UNIT_COUNT.findall(sim.stdout)
    return n, why, (f"{hits[-1][0]} passed, {hits[-1][1]} failed" if hits else "no count")


def main():
    for f in (PARAMS, RAIL_PARAMS):
        if not f.is_file():
            raise SystemExit(f"logic_bench: no parameter file {f}")
    p = model_run.read_params(PARAMS)
    p_rail = model_run.read_params(RAIL_PARAMS)
    try:
        binary = model_run.build(RUN / "model")
    except model_run.ModelError as e:
        raise SystemExit(f"logic_bench: {e}")
    misses, listed, failures, done, earlier = [], [], 0, 0, {}
    n, why, summary = run_unit(RUN / "unit")
    done += 1
    failures += n
    print(f"case unit_bench (tb/tb_ctrl.sv): " + ("ok" if n == 0 else f"MISS: {n} failed") + f"  [{summary}]",
          flush=True)
    if n:
        misses.append(f"unit_bench: {n} failed: {why}")
    for name, case, params, plusargs, expect in cases(p, p_rail):
        # a case that starts from an earlier case's figures (its sample time, or its settled
        # codes as presets) is a miss when that case gave none
        deps = (([(params[1], "sample time")] if isinstance(params, tuple) else [])
                + ([(plusargs.split()[1], "presets")] if isinstance(plusargs, str) else []))
        lost = [what for src, what in deps if earlier.get(src) is None]
        if lost:
            misses.append(f"{name}: no {lost[0]} (the case it starts from failed)")
            print(f"case {name}: MISS (no {lost[0]})", flush=True)
            failures += len(expect)
            done += 1
            continue
        if isinstance(params, tuple):          # windows moved from an earlier case's sample
            src = earlier[params[1]]
            params = dict(p, frame_open_s=moved_open(p, src["frame_sample_end_ps"] * 1e-12, params[2]))
        if isinstance(plusargs, str):          # presets from an earlier case's settled codes
            words = plusargs.split()
            src = earlier[words[1]]
            shift = int(words[3]) if len(words) == 4 and words[2] == "shift" else 0
            plusargs = {"band": int(src["model_band"]), "dac": int(src["model_dac"]) + shift,
                        "frac": int(round(src["model_dac_frac"] * 4096)) % 4096,
                        # start mode's frame code, and the model's state that it was framed in
                        "fp": int(src["frame_fp"]), "lock_state": int(src["lock_state"]),
                        "frame_code": int(src["frame_fp"])}
        done += 1
        try:
            figs = model_run.run(binary, params, case, RUN / name, **plusargs)
        except model_run.ModelError as e:
            print(f"case {name}: MISS ({e})", flush=True)
            if name in KNOWN_MISSES:
                listed.append(f"{name} ({KNOWN_MISSES[name]}): {e}")
            else:
                misses.append(f"{name}: {e}")
                failures += len(expect)
            continue
        earlier[name] = figs
        bad = []
        for text, check in expect:
            try:
                ok = check(figs, earlier)
            except KeyError as e:
                ok, text = False, f"{text} (no figure {e})"
            if not ok:
                bad.append(text)
        shown = {k: v for k, v in figs.items() if not k.startswith(("edge_", "search_"))}
        print(f"case {name}: " + ("ok" if not bad else "MISS: " + "; ".join(bad)) + "  ["
              + ", ".join(f"{k} {v:g}" for k, v in shown.items()) + "]", flush=True)
        if bad and name in KNOWN_MISSES:
            listed.append(f"{name} ({KNOWN_MISSES[name]}): " + "; ".join(bad))
        elif bad:
            misses.append(f"{name}: " + "; ".join(bad))
            failures += len(bad)
    for m in misses:
        print(f"miss: {m}")
    for m in listed:
        print(f"listed miss (signoff/pending, not counted): {m}")
    print(f"failures = {failures}")
    print(f"cases = {done}")
    # the bench's cost: user plus system CPU of its model build, unit bench and model runs
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(r.ru_utime + r.ru_stime) / 60:.3f}")


if __name__ == "__main__":
    main()
