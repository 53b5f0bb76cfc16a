"""The noise budget of one bench run: what the blocks bench prints at tt (row random_jitter,
blocks.rj_ps), from this run's own simulations and figures. An estimate, on the netlist that
the run simulates: under signoff osc_core's extraction with the other blocks' schematics (its
printed notes say which, from benches/ngrun.py's view()).

budget(bench, blk, preset, params, kvco) runs the budget's simulations (budget/sims.py) in
the run folder's budget/, combines them (budget/model.py), prints 'name = number' lines,
each after a '#' line that says what it is, and writes budget/budget.json for the plot
(budget/plot.py). Any figure that can't be measured raises BudgetError: no value is printed.
"""
import json

import numpy as np

from budget import model, sims
from budget.model import BudgetError

PLOT_LO = 1e3          # the plot's and the curves' lowest offset (the budget integrates from F_LO)
N_F = 500


def _say(bench, name, value, what):
    print(f"# {name}: {what}", flush=True)
    bench.say(name, value)


def oscillator(bench, run, band, vt, f, bias_ua):
    """Part 1's simulations and its free-running phase noise L_free(f) (model.osc_free_running):
    the ISF from one transient with kicks, q_max from the coil's inductance and the amplitude,
    the noise current at the kicks' own positions on a clean cycle."""
    isf_run = sims.osc_isf(bench, run / "osc_isf", band, vt, bias_ua)
    l_coil = sims.coil_henry(bench, run / "coil")
    f_osc = 1.0 / isf_run["period_s"]
    c_tank = 1.0 / ((2 * np.pi * f_osc) ** 2 * l_coil)
    q_max = c_tank * isf_run["amp_v"]
    gamma = model.isf(isf_run["dt_s"], isf_run["period_s"], isf_run["dq_c"], q_max)
    g_rms, g_dc = model.gamma_stats(isf_run["theta"], gamma)
    s_w, flick, other = sims.osc_noise(bench, run / "osc_noise", band, vt, bias_ua, isf_run["bias"], f_osc, f)
    theta = isf_run["theta"]
    # the followed devices with their signs; every other device's flicker signless against |Γ|,
    # so that its share is an upper bound
    amps = list(flick.values()) + [np.sign(gamma)[:, None] * other]
    l_free = model.osc_free_running(f, theta, gamma, q_max, s_w, amps)
    l_white = model.osc_free_running(f, theta, gamma, q_max, s_w)
    w = model.cycle_weights(theta)
    g_eff = {d.split(".")[-1]: np.sum(w[:, None] * gamma[:, None] * a, axis=0) for d, a in flick.items()}
    return {"f_osc_hz": f_osc, "q_max_c": q_max, "c_tank_f": c_tank, "l_coil_h": l_coil,
            "gamma": gamma, "theta": theta, "gamma_rms": g_rms, "gamma_dc": g_dc,
            "s_white": s_w, "l_free": l_free, "l_white": l_white, "isf": isf_run,
            "flicker_mean_gamma_a": g_eff}


def injection(bench, run, vdd, f, beta):
    """Part 4 from its simulations (sims.inj_edge on the pulse block, in run/inj): the white
    variance per pulse and the flicker spectrum summed over the block's devices, and the part's
    phase noise through the realignment of strength beta. Returns (edge, var_white, s_flicker,
    [(device, white variance, flicker spectrum)], L_inj)."""
    edge = sims.inj_edge(bench, run / "inj", vdd)
    var_w, s_fl, by_dev = 0.0, np.zeros(f.size), []
    for dv in edge["devices"]:
        vw = model.edge_white(dv["tau_s"], dv["h_s_per_c"], dv["s_white"], dv["tail_s"])
        afl = np.sqrt(np.array([sims.loglog(sims.FL_FREQS, a ** 2, f) for a in dv["flicker"]]))
        sf = model.edge_flicker(dv["tau_s"], dv["h_s_per_c"], afl, dv["tail_s"])
        var_w += vw
        s_fl += sf
        by_dev.append((dv["device"], vw, sf))
    return edge, var_w, s_fl, by_dev, model.inj_part(f, var_w, s_fl, beta)


def budget(bench, blk, preset, params, kvco):
    """The four parts from this run: preset (band, dac, vtune: the blocks bench's preset near
    3.2 GHz), params (the model's parameters handed over by this run: inj_strength,
    vtune_lo_v and vtune_hi_v, the DAC's range), kvco (Hz/V, the oscillator's gain where the
    loop settles: the model's settled band and code, with injection on; budget_kvco_mhz_per_v),
    blk (this run's block figures: gro_tdc_fit_lsb_ps, dac_r2r8_noise_nv), bench.GAIN (the GAIN
    register's reset value: mantissa and shift). The tuning loop's bandwidth comes from these
    (model.loop_bandwidth: the TDC step, the DAC's step in frequency Kv x its LSB, the gain's
    factor; the injection strength does not enter
    it, as each pulse corrects the whole drift of a period once the realignment has settled),
    not the specification's 5 kHz aim, which is only printed beside it. Prints the figures and
    returns them."""
    run = bench.RUN / "budget"
    run.mkdir(parents=True, exist_ok=True)
    beta = model.num("injection strength (param_inj_strength)", params.get("inj_strength"), lo=1e-6, hi=1.0)
    t_raw = model.num("TDC step (gro_tdc_fit_lsb_ps)", blk.get("gro_tdc", {}).get("gro_tdc_fit_lsb_ps"),
                      positive=True) * 1e-12
    kv = model.num("oscillator gain (budget_kvco_mhz_per_v)", kvco, positive=True)
    dac_nv = model.num("DAC deck noise (dac_r2r8_noise_nv)", blk.get("dac_r2r8", {}).get("dac_r2r8_noise_nv"),
                       positive=True)
    vlo = model.num("DAC range (param_vtune_lo_v)", params.get("vtune_lo_v"))
    vhi = model.num("DAC range (param_vtune_hi_v)", params.get("vtune_hi_v"))
    if not vhi > vlo:
        raise BudgetError(f"DAC range: vtune_hi_v {vhi:g} is not above vtune_lo_v {vlo:g}")
    kdac = kv * (vhi - vlo) / 255
    gain = model.num("GAIN register (the bench's GAIN)", getattr(bench, "GAIN", None), lo=0, hi=255)
    bw = model.loop_bandwidth(kdac, t_raw, gain)
    band, code, vt = int(preset["band"]), int(preset["dac"]), model.num("preset vtune", preset["vtune"])
    vdd = bench.VDD
    where = bench.ngrun.view()
    f = model.freq_grid(PLOT_LO, model.F_HI, N_F)

    # part 4 first (the most runs, JOBS at once), then the oscillator's one long transient
    edge, var_w, s_fl, by_dev, l_inj = injection(bench, run, vdd, f, beta)
    bb = blk.get("bias_beta", {})
    bias_ua = {k: bb.get(f"bias_beta_i{k}_ua") for k in ("osc", "div", "buf")}
    osc = oscillator(bench, run, band, vt, f, bias_ua)
    s_preset, s_255 = sims.dac_noise(bench, run / "dac", [code, 255], np.array([1e4, *f]))
    dac255, dac_v = np.sqrt(s_255[0]) * 1e9, s_preset[1:]
    # the DAC deck measures vtune's noise at 10 kHz at code 255: the budget's deck must agree
    if abs(dac255 / dac_nv - 1) > 0.03:
        raise BudgetError(f"the DAC noise deck reads {dac255:.2f} nV/rtHz at code 255, 10 kHz, "
                          f"the DAC deck {dac_nv:.2f}")

    parts = {"osc": model.osc_part(f, osc["l_free"], beta, bw),
             "tdc": model.tdc_part(f, t_raw, bw),
             "dac": model.dac_part(f, dac_v, kv, beta, bw),
             "inj": l_inj}
    total = sum(parts.values())
    rj = {k: model.jitter_rms(f, v) for k, v in parts.items()}
    rj_total = model.jitter_rms(f, total)
    edge_fl = float(np.sqrt(np.trapezoid(s_fl[f >= model.F_LO], f[f >= model.F_LO])))

    print(f"# noise budget: an estimate from simulated sensitivities and device noise, {where}, at "
          f"{bench.CORNER}; random jitter 10 kHz to 50 MHz, this run's figures: injection strength "
          f"{beta:.4f}, TDC step {t_raw * 1e12:.2f} ps, Kv {kv / 1e6:.2f} MHz/V, band {band} and DAC "
          f"code {code}, DAC step {kdac / 1e3:.1f} kHz a code, GAIN 0x{int(gain):02x} (a pair's e "
          f"times {model.gain_factor(gain):g})", flush=True)
    _say(bench, "budget_loop_bw_khz", bw / 1e3,
         f"estimate: the tuning loop's bandwidth from this run's figures (TDC step "
         f"{t_raw * 1e12:.2f} ps, DAC step {kdac / 1e3:.1f} kHz a code where the loop settles, "
         f"GAIN 0x{int(gain):02x}: e times {model.gain_factor(gain):g}), "
         f"{100 * (bw / model.BW_LOOP - 1):+.1f} % against the specification's aim of "
         f"{model.BW_LOOP / 1e3:g} kHz")
    _say(bench, "budget_osc_ps", rj["osc"] * 1e12,
         "estimate: the oscillator's noise (ISF of {} kicks, .noise at their positions) after the "
         "injection's realignment and the {:.2f} kHz loop".format(osc["theta"].size, bw / 1e3))
    _say(bench, "budget_osc_gamma_rms", osc["gamma_rms"], "estimate: ISF rms (q_max = C_tank x amplitude)")
    _say(bench, "budget_osc_gamma_dc", osc["gamma_dc"], "estimate: ISF mean")
    i1m = int(np.argmin(np.abs(f - 1e6)))
    _say(bench, "budget_osc_free_1mhz_dbc", 10 * np.log10(osc["l_free"][i1m]),
         "estimate: free-running phase noise at 1 MHz, dBc/Hz (white and flicker)")
    _say(bench, "budget_osc_free_white_1mhz_dbc", 10 * np.log10(osc["l_white"][i1m]),
         "estimate: its white part alone at 1 MHz, dBc/Hz")
    flick = osc["l_free"] - osc["l_white"]
    above = np.nonzero(flick < osc["l_white"])[0]
    if above.size == 0 or above[0] == 0:
        raise BudgetError("the oscillator's flicker corner is outside the offsets")
    k = above[0]
    corner = float(np.exp(np.interp(0.0, [np.log(flick[k - 1] / osc["l_white"][k - 1]),
                                          np.log(flick[k] / osc["l_white"][k])][::-1],
                                     [np.log(f[k]), np.log(f[k - 1])])))
    _say(bench, "budget_osc_1f3_corner_mhz", corner / 1e6,
         "estimate: offset where the free-running flicker part equals the white part")
    _say(bench, "budget_tdc_ps", rj["tdc"] * 1e12,
         f"estimate: TDC quantisation (T_raw^2 a sample) through the {bw / 1e3:.2f} kHz loop, 10 kHz to 50 MHz")
    _say(bench, "budget_tdc_teff_ps", model.t_eff(t_raw, bw) * 1e12,
         f"estimate: T_eff = T_raw sqrt(2 BW / F) of that step at {bw / 1e3:.2f} kHz and 100 MHz (all offsets)")
    _say(bench, "budget_dac_ps", rj["dac"] * 1e12,
         "estimate: the DAC's noise at vtune through Kv, the realignment and the loop")
    _say(bench, "budget_dac_noise_10khz_nv", float(np.sqrt(np.interp(1e4, f, dac_v))) * 1e9,
         f"estimate: vtune's noise density at 10 kHz at code {code}, nV/rtHz (.noise)")
    _say(bench, "budget_inj_ps", rj["inj"] * 1e12,
         f"estimate: the injection instant's timing noise ({edge['block']}'s edge) through the realignment")
    _say(bench, "budget_inj_edge_white_ps", np.sqrt(var_w) * 1e12,
         "estimate: the instant's white timing noise per pulse, rms")
    _say(bench, "budget_inj_edge_flicker_ps", edge_fl * 1e12,
         "estimate: the instant's flicker timing noise, 10 kHz to 50 MHz, rms")
    for name, vw, _ in sorted(by_dev, key=lambda x: -x[1])[:3]:
        print(f"# {edge['block']} {name}: {np.sqrt(vw) * 1e12:.3f} ps rms white per pulse (estimate)", flush=True)
    _say(bench, "rj_ps", rj_total * 1e12,
         f"estimate ({where}, at {bench.CORNER}): random jitter 10 kHz to "
         "50 MHz, root sum of squares of the four parts")

    out = {"corner": bench.CORNER, "run": str(bench.RUN),
           "source": f"noise budget, estimate, {where}, at {bench.CORNER}", "view": where,
           "inputs": {"inj_strength": beta, "tdc_step_s": t_raw, "kvco_hz_per_v": kv, "band": band,
                      "dac": code, "vtune_v": vt, "dac_noise_255_nv": dac_nv, "dac_step_hz": kdac,
                      "gain_reg": int(gain), "gain_factor": model.gain_factor(gain), "loop_bw_hz": bw,
                      "loop_bw_spec_hz": model.BW_LOOP},
           "f_hz": f.tolist(), "l_free_osc": osc["l_free"].tolist(),
           "l": {k: v.tolist() for k, v in parts.items()}, "l_total": total.tolist(),
           "rj_s": {**rj, "total": rj_total},
           "osc": {"f_osc_hz": osc["f_osc_hz"], "corner_1f3_hz": corner, "q_max_c": osc["q_max_c"], "gamma_rms": osc["gamma_rms"],
                   "gamma_dc": osc["gamma_dc"], "theta": osc["theta"].tolist(), "gamma": osc["gamma"].tolist(),
                   "s_white": osc["s_white"].tolist(), "fit_resid_s": osc["isf"]["resid_s"],
                   "amp_v": osc["isf"]["amp_v"]},
           "inj": {"block": edge["block"], "white_var_s2": var_w, "flicker_rms_s": edge_fl, "delay_s": edge["delay_s"],
                   "linearity": edge["linearity"], "tails_s": edge["tails_s"], "runs": edge["kick_runs"],
                   "by_device_white_s": {n: float(np.sqrt(v)) for n, v, _ in by_dev},
                   "h": {n: {"t_s": edge["grids"][n].tolist(), "h_s_per_c": edge["h"][n].tolist()}
                         for n in edge["h"]}}}
    (run / "budget.json").write_text(json.dumps(out, indent=1))
    return out
