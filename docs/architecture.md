# Nepilo architecture and block contracts

This page fixes the frequency plan, the timing of injection and measurement, and what each
block promises at its ports. Every block header in circuits/ and every bench follows it; a
change here is a change to every block that it names.

## Frequency plan
- Output 3.2 GHz = 32 x 100 MHz; output period T0 = 312.5 ps; reference period 10 ns.
- Coarse tuning: 5-bit binary cap_cmim bank (b4 the MSB, 1 = capacitor in, so code 0 is the
  highest band). Fine tuning: MOS varactors (sg13_lv_nmos on the plain card, rfmode=0)
  driven by vtune from the 8-bit DAC, 0 V to vdd; vtune up gives frequency up.
- Rows to meet at every corner: lowest band at vtune low reaches 3.12 GHz or lower, highest
  band at vtune high reaches 3.28 GHz or higher, and each pair of adjacent bands overlaps by at
  least 20 % of their band step. MIM capacitance moves +-10 % with the cap corner, so the
  typical corner is designed for about 2.95 to 3.47 GHz, and the varactor's range is at least
  1.5 band steps at the top band, where steps are largest.
- Coil: centre-tapped, differential pi model, Q 10 at 3.2 GHz, centre tap at vdd.

## Timing of one reference period
The windows are framed by the divider chain's own state (edge_gen_div) and the pulse comes at
the reference edge (inj_pulse_edge). Times from rising reference edge k (t = 0), over the
corners and lock states (edge_gen_div's header, block deck and hand trim runs; inj_pulse_edge's
header):
```
falling k-1        rise k, pulse 0.115..0.21 ns        falling k                        rise k+1
 -5 ns              0                                    5 ns                             10 ns
 | sel = 1 (from     | sel = 0                           | read P                        | sel = 1
 |  rise k-1)        |                                   |                               |
 |       [=====post window=====]                         |      [=====free window=====]  |
 |       -1.05..-0.25      ..2.3                         |      6.45..7.25       ..9.8   |
 |<------------- interval read at falling k ------------>|<-- read at falling k + 1 --->|
```
- inj_pulse_edge fires its pulse 0.115 to 0.21 ns after each rising reference edge at which
  inj_en is high (its pulse former, with no delay line): 0.153 ns at tt (0.208 slow, 0.115
  fast), width 45.1 ps at tt (55.7 slow, 37.6 fast), its block deck's hand runs. Pulse width:
  40 to 47 ps at typical (15 % of T0, 47 ps, at most), measured at half swing of the switch
  gate; at the corners at most 60 ps at slow and at least 28 ps at fast (the bounds kept from
  the earlier inj_pulse, inj_pulse_edge's header).
- edge_gen_div decodes the divider chain's count at the frame codes fp and ff = fp + 12 mod 16
  (M = 12, even: the chain's clk1.6 edges alternate by +-0.17 to +-0.30 ps about their mean, and
  both edges of a four-cycle window have one parity); nothing in the window path samples the
  reference or the pulse (its framing sampler alone takes a tap of the pulse, for fs). Its
  post-injection window (code fp, sel = 1) lasts four clk1.6 cycles (2500 ps plus e, 33, 45 and
  64 ps at fast, tt and slow) and, with the framing's code, opens 625 to 1250 ps before the
  framing's sample t_s (the pulse plus the sampler's delay, 0.20, 0.27 and 0.38 ns after the
  edge at fast, tt and slow): 0.42 to 1.05 ns before the rising edge at fast, 0.35 to 0.98 at
  tt, 0.25 to 0.87 at slow, holding the pulse with at least 456 ps before it and 1369 ps after
  it; it closes by about 2.3 ns after the edge. Its free window (code ff, sel = 0) opens
  M = 12 cycles (7.5 ns) later, 6.45 to 7.25 ns after the edge, and closes by about 9.8 ns, at
  least 392 ps before the next pulse.
- So each interval between two falling reference edges holds exactly one window, the one that
  sel selects: P, which holds the rising edge inside the interval and its pulse, when sel = 1;
  F, of the period that began at the rising edge before, when sel = 0. edge_gen_div's
  comparator takes sel only at the window's match (its state register holds the divider state,
  not a match): P's match is sampled 0.25 ns or more before the rising edge inside the interval
  (its window opens 0.25 ns or more before it, edge_gen_div's header), F's comes 0.87 ns or more
  after the falling edge that starts the interval; both lie between that falling edge and the
  next rising edge. sel is launched at the rising edge (a rising-edge register; 40 ps in the
  co-simulation, up to about 1.4 ns behind the routed clock tree at slow), so it changes after
  P's match (inside the P window, where only r1's own hold keeps the window) and 4.5 ns or more
  before the next F's match, and it stands unchanged from the falling edge that starts each
  interval to the rising edge inside it. sel toggles at every rising edge, so a P interval is
  followed by an F interval: the pair P then F.
- The logic reads the GRO TDC at each falling reference edge, with the window's tags (sel and
  inj_en as they stood through the interval) taken at the same edge: sel's tag from its copy at
  the falling edge that started the interval, inj_en itself, which changes about 40 ps after
  the falling edge (the launch flip-flop's and bridge's delay; inj_pulse_edge takes it at the
  rising edge, half a period from its change). The read is copied at the
  next rising edge and the correlator takes it at the second rising edge after it, with the
  reference watch's alive of the read's edge (below and "Clock domains and crossings"): from a
  start at rising edge 0, falling edge 1 reads P, falling edge 2 reads F, the correlator
  presents the pair at rising edge 4 (its product with the gain's mantissa registered there),
  and the accumulator takes its first step at rising edge 5.
- A read across a stop of the reference: the divider keeps running while the reference is away,
  and edge_gen_div keeps making one window a period (sel as it stood, no pulse), so the first
  read after the return counts all of them. The div_clk domain's alive is low then (it rises two
  div_clk edges or more after the first returning reference edge), and the read is taken with
  alive as it stood at its own falling edge (through two falling-edge flip-flops), so it is
  dropped, with a held P; the sequencer sees the loss from the rising edges after it (HOLD). A
  stop too short for the watch (fewer than three div_clk periods with no reference edge) is not
  seen, and the read after it is used with the extra windows in its count.
- The framing sample fs changes at the pulse plus edge_gen_div's sampler delay (0.2 to 0.45 ns
  after the rising edge); the logic takes it at the falling edge, and the framing reads that
  copy at the next rising edge.
- The logic steps the step dither dith (gro_tdc's input) at the falling edge that opens a P
  interval (sel = 1 since the rising edge before), the edge that reads a pair's F; no window is open at a falling edge, so both windows
  of a pair count with one dith ("GRO TDC code").
- Before these blocks, the windows came from edge_gen, armed by the reference edge through a
  synchroniser on clk1.6, and the pulse from inj_pulse, about 1.9 ns after the reference edge
  through an RC delay; the TDC was read at the rising edges. The failure notes of that time
  describe that design (docs/pvt.md is the loop bench on this one).

## Correlated double sampling and the loop
- Let P and F be the TDC's fine counts of a post-injection and a free window. P - F = Delta is
  the time error that injection corrects each period: an oscillator slower than 32 x fref makes
  Delta negative (the injected cycle is shortened).
- Correlator: +1 after injection, -1 free-running; the accumulator integrates -(P - F) so that
  a slow oscillator raises the DAC code, vtune and the frequency. The accumulator's top bits go
  through a second-order sigma-delta modulator to the 8-bit DAC at 100 MHz; the RC filter after
  the DAC removes the modulator's noise. The loop's gain is the GAIN register's mantissa and
  shift (acc steps by -(e x m) << s; reset value m = 7, s = 4, e x 112); its bandwidth follows
  from the band's slope where the loop settles (the DAC's step in frequency a code there, with
  injection on), the TDC step and that gain (budget/model.py, loop_bandwidth): the row
  tuning_bandwidth takes the model's figure at its settled code, the row loop_bandwidth the
  transistors' own P - F against the code there (README's table).

## Modes of the logic
The sequencer (rtl/sequencer.sv) is one state machine in the reference's domain; STATUS[2:0]
and the `mode` port give its state. What each mode drives:

| mode | injection | loop (correlator, accumulator) | band | DAC |
|---|---|---|---|---|
| 0 RESET | only in start mode (so that falling edge 0 sets inj_en) | off | preset | preset (mid code without start mode) |
| 1 BAND | off | off | band search's probe, then the band found (one band further when the DAC search's code lies on a flat end of its curve) | mid code 128, exactly (no dither), while the bands are probed; 255 or 0 for an end probe; then the DAC search's probe codes, and the code it takes |
| 2 TUNE | on (unless CTRL.inj_off) | on, from the DAC code that FRAME left (or the presets in start mode) | held; one band step at a DAC rail (then FRAME) | acc[19:12] through the sigma-delta |
| 3 LOCKED | on (unless CTRL.inj_off) | on | held; one band step at a DAC rail (then FRAME), as TUNE | as TUNE |
| 4 HOLD | on (unless CTRL.inj_off) | frozen: acc, and so the DAC's mean code, kept | held | as held |
| 5 FRAME | on (unless CTRL.inj_off); off after a framing failure | off: acc kept, but for the framing's retries | held | as held (the DAC search's code after the band search, mid code after a rail step); the retries' c0 - 16, c0 + 16, c0 - 32, c0 + 32 (c0 the code at FRAME's entry) when no set qualifies there; TUNE starts at the code where the set was found |

Mode 5 is the next free code: 0 to 4 keep their meaning. In FRAME sel is 1 in every period and
the framing (rtl/framing.sv) steps the post-injection frame code fp; ff = fp + 12 mod 16 follows
it (both go to edge_gen_div, the divider-framed edge generator).

```
                 rst_n low, or CTRL.restart from any mode
                                  |
                                  v
                              +-------+
                 start = 0    | RESET |    start = 1 (start mode)
              +---------------+-------+---------------------+
              v                                             v
          +------+ band, DAC   +-------+   code found    +------+      lock_ok       +--------+
   loss:  | BAND |------------>| FRAME |---------------->| TUNE |------------------->| LOCKED |
   again  |      | code found  |       |<----------------|      |<-------------------|        |
   +----->+------+ (acc = c0)  +-------+ rail step: band +------+      !lock_ok      +--------+
   |        |  |        loss:  ^  |  |  ^ +-1, acc = mid  |    ^                          |
   +--------+  |        again  +--+  |  |          loss or|    | !hold, reference steady, | loss or
               |                     |  |             hold|    | no loss seen (64         | hold
               | no band brackets    |  |                 v    | periods)                 |
               | 3.2 GHz: cal_fail,  |  |  a loss seen +------+                          |
               | idle, injection off |  +--------------| HOLD |<-------------------------+
               v (until a restart)   |    (!hold,      +------+
                                     |    reference steady): the reframe
                                     | no code qualifies at any of the five DAC codes
                                     v (the retries): frame_fail, idle, injection off
                                       (until a restart)
```
TUNE starts at the DAC code where FRAME found its set (acc kept: the DAC search's code c0, a
retry's code, or mid code after a rail step).
Not drawn: TUNE -> BAND at an end band (the rail rule), and LOCKED -> FRAME and LOCKED -> BAND
(the rail rule acts in LOCKED as in TUNE).
- Rail rule (TUNE and LOCKED): when the DAC code (acc[19:12]) has stayed at 0 or 255 for 1024
  reference periods in a row in TUNE or LOCKED, the band's fine-tune range does not hold the
  frequency the loop settles on (with injection on it can differ from the band search's, made
  with injection off), or no longer holds it (a drift after lock: a loop injection-locked a few
  MHz past the rail keeps its lock sum, so the flag alone would stay high; the logic bench's
  case dac_rail_drift). The
  sequencer then steps the band one towards the frequency (code 0: one band slower, +1; code
  255: one faster, -1) with acc at mid code and goes through FRAME: the band step moves the tank
  by about a band step and can change the lock state, so the framing waits 512 periods for the
  DAC's move from the rail, checks the frame code in use (kept: 564 periods in the unit bench)
  and sweeps when it no longer qualifies (with the retries below when no set qualifies at mid
  code); tuning then starts again from the code FRAME ends at. At band 31 (0) there is no band
  further, and BAND (the band search) starts again, then FRAME. 1024 periods are 12.5 time
  constants of the DAC's filter, so a code that touches the rail while the filter lags does not
  trip it; the co-simulation's start mode (30 periods from a mid-range code) never reaches it,
  so start mode is as before: RESET -> TUNE with the presets, no FRAME.
  rtl/sequencer.sv gives the rule.
- Transitions are taken at a rising reference edge, in the order: restart; then per mode as
  drawn. TUNE and LOCKED go to HOLD on a loss or CTRL.hold before anything else. A loss in
  BAND starts the search again, unless it has failed (then cal_fail stays until a restart); a
  loss in FRAME starts the framing again, unless it has failed (frame_fail stays).
  CTRL.hold does not act in RESET, BAND or FRAME.
- Framing (FRAME, rtl/framing.sv gives the rule, its resolution and its timing): the
  divider-framed windows open in a fixed clk1.6 cycle of the divider's count for each 4-bit code
  (code X + 1 one cycle later, four cycles long); fs is the post-injection window sampled at
  the pulse. After 16 periods at the mode's entry (injection on), each code is set for 10
  periods: 2 reads of fs discarded (the block's window of the period in which the code changes
  may be decoded with the old code), then 8 reads, a code holding the pulse when 5 or more of
  them are 1. The codes that held must be 4 or 5 consecutive ones mod 16 (the sample within e,
  the window's extra width, after an opening gives five); fp is the second latest of them
  (a + 2 of a..a+3, a + 3 of a..a+4; the same rule as edge_gen_div's header and the model): its
  window opened 625 to 1250 ps before the sample and closes 1250 + e to 1875 + e ps after it (one
  code is one clk1.6 cycle, 625 ps). Runs of other lengths and two runs are no qualifying set.
  The sweep reads the codes in steps of 5 mod 16 (0, 5, 10, 15, 4, ..., 11), so that a tank
  that is not injection-locked, whose sample slips along the codes, does not make a run by
  keeping pace with the sweep (docs/failures/framing-sweep-slip.md).
  177 periods (1.77 us: sixteen codes of 10 periods after 16 periods of start, and one period
  that judges the set from registers). The loop is off in FRAME, so the tank must injection-lock at the DAC
  code in use. On transistors at tt (band 13, extracted core, the pull deck over 35 reference
  periods a code) it locks from about -3.2 to +7.8 MHz of free-running offset (codes 141 to
  171), the pulses correcting at most about -10.8 and +23.1 ps a period; the injection's pull
  between pulses is -0.05 to -0.23 MHz there (docs/failures/framing-lock-range.md). The band
  search's DAC search (below) puts the code at 3.2 GHz to 3.2 GHz + 3.125 MHz free-running, so
  FRAME starts inside that range with about 3 MHz to spare either way at tt; the row frame_lock
  (signoff/nepilo.toml) checks on transistors at tt that the tank locks at the two codes that
  bound the search's result. The model takes the same law (its (3): the strength in lock from
  two pull-deck runs at its corner, the largest correction either way limited to the shares of
  the single pulse's largest steps that these runs showed).
- Framing retries: when the sweep at the DAC code in use (c0, taken when the search starts)
  finds no qualifying set, the framing sets the DAC (acc = code << 12) to c0 - 16, then c0 + 16,
  then c0 - 32, then c0 + 32 (each clamped to 0..255; 16 codes move the tank 4 to 6.4 MHz on the
  steep part of a band's curve, less than the lock range), waits 512 periods at each (6.25 time
  constants of the DAC's filter, with injection on, so the tank settles and locks) and sweeps the
  sixteen codes again: 673 periods a retry. The first code with a qualifying set ends FRAME, and
  TUNE starts from it (acc kept), so the tank stays locked into tuning. FRAME[11:9] shows the
  try (0 the code in use, 1 to 4 the retries). No set at any of the five codes: frame_fail
  (STATUS[6]) after 177 + 4 x 673 = 2869 periods (28.7 us), FRAME idle with injection off and the
  DAC at c0 + 32 until a restart, as the band search's failure. In the model with a 15 MHz pull
  (tests/cases/model_dac_rail.params) the set is found at the third retry, 32 codes below c0.
- Reframe: the lock state (the tank's two lock points and the CML divider's two phases, four
  clk1.6 grids 156 ps apart, and the TSPC chain's count against the reference) decides which
  code holds the pulse. The logic cannot see it; what it sees is a loss of the reference, after
  which the free-running oscillator may come back in any state. So when a loss was seen since
  TUNE or LOCKED was left, HOLD is left through FRAME, whose framing reads fp - 2 .. fp + 2 first
  and keeps fp when fp - 2 .. fp + 1 hold the pulse and fp + 2 does not (fp still the second
  latest of its run; 66 periods),
  else sweeps the sixteen codes (and retries at other DAC codes when no set qualifies). A band
  step at a rail goes through the same check. A state change without a reference loss or a
  rail step (a slip of the tank to its other lock point, LOCKED -> TUNE on a pair outside the
  lock window, an oscillator that stopped and runs again) is not seen and not reframed. HOLD
  from CTRL.hold alone is left to TUNE.
- "Reference lost" is the lock detector's: the div_clk domain saw no reference edge for three
  div_clk periods. The reference domain sees it in the first cycles after the reference returns
  (it cannot act while its clock is stopped); the loop is frozen from the cycle it is seen, so
  no pair that straddles the gap moves the accumulator.
- Start mode (CTRL.start, reset value RST_START; the co-simulation sets it) takes the preset
  band, DAC code and frame code (PRESET_FRAME), and PRESET_FINE as the correlator's first fine
  count, which no longer needs to match the ring's start: the read registers' reset pattern is
  invalid, so the first window used counts from the TDC's read at falling edge 0. Falling
  edge 0 reads a window framed in reset (sel = 0, inj_en = 0: not used) and sets inj_en = 1
  (sel is 1 from the release, which comes between rising edge 0 and falling edge 0, where no
  window's match lies); rising edge 1 fires the first pulse; falling edges 1 and 2 read P and F; the first
  accumulator step comes at rising edge 5. A restart repeats that timing from the edge that
  samples the write.
- Band search: successive approximation on the five band bits at DAC mid code, counting div_clk
  over 1024 reference periods per probe (one count is 3.125 MHz at the output, 0.15 to 0.24 of a
  band step); it takes the nearer to 3.2 GHz of the slowest band found fast and the fastest found
  slow: 57.6 us from the start of BAND (68.2 us when no band is fast). When no band is fast at
  mid code and band 0 is slow there, band 0 is probed again with the DAC at code 255; when every
  band is fast, band 31 is probed again at code 0 (1536 periods more each). cal_fail means that
  the end band does not reach 3.2 GHz even at that end code, so no band brackets 3.2 GHz over its
  fine-tune range (to within one count); STATUS[5] (cal_fast) says which way it failed, and the
  band shows the end band. Then, injection still off, the DAC search of the band taken:
  successive approximation on the eight DAC bits with the same count (1024 periods a probe after
  128 for the DAC's filter: 92.2 us), a probe fast at 1025 counts (3.2 GHz + 3.125 MHz); the code
  c0 taken read slow and c0 + 1 fast, so c0's free-running frequency lies at 3.2 GHz to 3.2 GHz +
  3.125 MHz to within one code. The varactors' curve is S-shaped (on transistors at tt, band 13:
  1.5 MHz over codes 0 to 64, 27 MHz over 96 to 208, 0.2 MHz over 224 to 255), so where c0 lies
  above 208 the band steps one faster, below 96 one slower, and the DAC search runs again (one
  step at most): the loop then settles on the steep part of a band's curve, away from the
  rails. BAND takes 149.8 us from its start (241.9 us with the band step); FRAME starts at c0.
  rtl/band_search.sv gives its resolution and this rule.
- Lock: the pairs are taken in blocks of LOCK_CNT pairs in a row with |e| <= LOCK_WIN (reset
  values 256 and 2 TDC counts) and the framing sample fs of the pair's P interval read 1 (the
  pulse inside the post-injection window: a slipping tank moves the divider-framed window
  against the pulse by an output cycle a slip and leaves it within a few slips, while its
  P - F averages near zero; the logic bench's case slipping_tank, where the flag rose before
  this rule); the flag rises at the end of a block whose sum of e is within
  LOCK_SUM (reset value 64: the DAC code moved by at most 4 codes over the block, a mean P - F
  within about 12.5 ps; 8 is too tight while the GRO's dead zone stands, see
  docs/failures/model-tdc-deadzone.md), falls at the end of a block whose sum is not, at the first pair
  outside the window, or within 8 reference periods of
  the reference's last edge (the logic's unit bench, RTL with a behavioural div_clk at 92 to
  108 MHz, 13 stops, high and low, at several div_clk phases: at most 5.95 periods, and at most
  5.95 div_clk periods after the last rising edge against lock_detect's bound of 7), or within
  8 reference periods of the divided output's last rising edge when the oscillator stops (the
  unit bench, div_clk stopped at 8 phases: at most 5.78 periods; the logic bench, the model's
  oscillator stopped after lock: 5.71 periods).

## Register map
16-bit registers at a 4-bit address on one synchronous port in the reference's domain
(rtl/regs.sv gives the access rules); unused bits read 0, writes to read-only registers do
nothing. Addresses 12, 14 and 15 and STATUS[6] came with the framing; the others are unchanged.

| address | name | access | fields |
|---|---|---|---|
| 0 | CTRL | rw | [0] start (start mode), [1] inj_off, [2] hold, [3] restart (write 1; reads 0) |
| 1 | PRESET_BAND | rw | [4:0] band at start |
| 2 | PRESET_DAC | rw | [7:0] acc[19:12] at start |
| 3 | PRESET_FRAC | rw | [11:0] acc[11:0] at start |
| 4 | PRESET_FINE | rw | [7:0] the correlator's first fine count at start; it need not match the ring's start (the first window used counts from the read at falling edge 0) |
| 5 | GAIN | rw | [3:0] loop-gain shift s, [7:4] mantissa m (0 reads as 1): acc steps by (e x m) << s; reset 0x74 (e x 112) |
| 6 | LOCK_WIN | rw | [7:0] per-pair lock window (TDC counts) |
| 7 | LOCK_CNT | rw | [15:0] in-window pairs per lock block |
| 8 | STATUS | ro | [2:0] mode (0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD, 5 FRAME), [3] locked, [4] cal_fail, [5] cal_fast, [6] frame_fail |
| 9 | BAND | ro | [4:0] band in use |
| 10 | DAC | ro | [7:0] acc[19:12] |
| 11 | SEARCH_CNT | ro | [12:0] the band search's count at mid code at the band taken (after the DAC search's band step, its count at code 128 in the new band) |
| 12 | PRESET_FRAME | rw | [3:0] post-injection frame code fp at start (reset value RST_FRAME, 2; the co-simulation sets it as its parameter PRESET_FRAME) |
| 13 | LOCK_SUM | rw | [15:0] the lock block's sum limit |
| 14 | FRAME | ro | [3:0] fp in use, [7:4] ff in use (fp + 12 mod 16), [8] frame_fail, [11:9] try: the framing's try in progress or last made (0 at the DAC code c0 in use when FRAME was entered, 1 to 4 its retries at c0 - 16, c0 + 16, c0 - 32, c0 + 32) |
| 15 | FRAME_MAP | ro | [15:0] bit c: code c held the pulse in the last full sweep |

## Clock domains and crossings
Two clocks: clk, the 100 MHz reference, for all of the logic but the flip-flops listed below;
and div_clk, the divided output (100 MHz on frequency, unrelated in phase, and running when the
reference stops). rst_n is asserted asynchronously in both domains; its release is synchronous
to clk (the level above), and the div_clk domain's reset is released by a clk register (rc_n)
and then two div_clk flip-flops (rtl/rst_sync.sv).

div_clk's flip-flops: band_search's div_clk counter and its Gray copy; lock_detect's reference
watch (the synchroniser of the reference's Gray count, the missed-edge counter, alive, the
loss toggle), the synchroniser of lock_ok, the lock flag's div_clk register `locked_d`, and the
2-bit Gray count div_g that the oscillator watch samples, and os1, os2, which release the
lock flag's clear. The lock flag `locked` is the one flip-flop `locked_d`; the oscillator
watch's `osc_ok` (a clk register) clears it at once through os1 and os2 (asserted
asynchronously, released on div_clk), so it falls when either clock stops, and no gate joins the
two domains on the output pin.

| signal | from -> to | width, code | synchroniser | used for |
|---|---|---|---|---|
| rc_n (reset release) | clk -> div_clk | 1 | two flip-flops, asynchronous assert | div_clk domain's reset |
| band search count | div_clk -> clk | 13 bits, Gray (registered in div_clk's domain) | two flip-flops a bit | div_clk edges counted over a window |
| reference count ref_g | clk -> div_clk | 2 bits, Gray | two flip-flops a bit, a third to compare | reference edges seen (alive) |
| lock_ok | clk -> div_clk | 1 | two flip-flops | the lock flag |
| alive | div_clk -> clk | 1 | two flip-flops | loss (reference gone), HOLD's steady count |
| lost_t (loss toggle) | div_clk -> clk | 1, a toggle per loss | two flip-flops, a third to compare | loss event |
| locked_d (the lock flag's div_clk register) | div_clk -> clk | 1 | two flip-flops (a structural rule, below: a simulation cannot tell one from two) | STATUS[3], osc_ok's return |
| oscillator count div_g | div_clk -> clk | 2 bits, Gray | two flip-flops a bit, a third to compare | div_clk edges seen (osc_ok) |
| osc_ok (the oscillator watch) | clk -> div_clk | 1 | asynchronous assert, released through two flip-flops (os1, os2) | the lock flag's clear |
| alive (for the TDC read) | div_clk -> clk (falling edges) | 1 | two falling-edge flip-flops (an1, an2) | a read across a stop of the reference dropped |
| TDC count tdc_q[3:0], held ring nodes tdc_p[4:0] | the ring (gro_tdc, gated by edge_gen_div's win on clk1.6) -> clk (falling edges) | 9 bits, binary count and ring state | none: a timing rule (below) | fine count, hence P, F and e |
| framing sample fs | edge_gen_div's sampler (clocked by the injection pulse) -> clk (falling edges) | 1 | none: a timing rule (below) | the framing's reads; the lock detector's rule (fs of each pair's P interval, copied with the TDC read) |
| step dither dith | clk (falling edges) -> gro_tdc's ring | 1 | none: changed only at a falling edge, when no window is open (the ring is held) | the GRO step from pair to pair |
| frame codes fp[3:0], ff[3:0] | clk -> edge_gen_div | 4 + 4 bits, static | none: changed only in FRAME, once per code (10 periods); the block's one comparator takes the code that sel selects against its registered divider state, and the framing discards the two reads after a change | the windows' placement |

Structural rules: at every crossing from a flip-flop of one clock to a flip-flop of the other,
the first flip-flop of the destination takes the source register's output with no gate between
and no enable, and its output goes to nothing but the second flip-flop's D (two in series); the
div_clk domain's reset release likewise reaches the domain through two flip-flops (r1, then
rst_d_n), and so does the release of the lock flag's clear (os1, then os2). A bus (the bits of
one register crossing together) is a Gray code, one bit changing a cycle, or is captured on a
synchronised flag from a register held at its source (a handshake); no output pin is made by
gates from both domains. No simulation can see a crossing taken through one flip-flop instead
of two (the lock flag's locked_d through lf1 alone, say), nor a binary count synchronised bit by
bit, which changes several bits at once only now and then: the check is on the synthesised
netlist.
benches/crossings.py reads yosys's flattened netlist (write_json) and checks every crossing it
finds; it groups the first stages into buses by their register's and their source's names and
simulates each synchronised bus's source logic (from reset, other inputs random from a fixed
seed) to see that one bit changes a cycle. `make rtl` runs it (build/rtl/crossings.log; on this
state 22 data crossings, one a bit, three buses, band_search's 13-bit count and the watches'
2-bit counts, each Gray, and two reset crossings, the release and the flag's clear: 27 lines,
no violation), and tests/test_crossings.py runs it on the design, on the design with band
search's Gray copy replaced by its binary count (fails), and on small netlists of its own:
tests/cases/crossing_flag.sv fails with one flip-flop and passes with two;
tests/cases/crossing_bus.sv passes with a Gray count and a toggle handshake, and fails with a
binary count, a capture on an unsynchronised flag and an output pin joining the domains. The
inputs tdc_q, tdc_p and fs are timing rules (below), not flip-flop crossings, and are not in
that check.

The band search's Gray count is sampled every reference period, so a sample is the count at
that edge or one less; the difference of two samples is the count of div_clk edges in the
window to within one. The reference's Gray count modulo 4 cannot be read twice alike for more
than two div_clk edges in a row while the reference runs (div_clk between 0.5 and 1.5 times
the reference), so three edges without a change mean the reference stopped. The oscillator
watch is the same with the clocks swapped: three reference edges without a change of div_g
mean that div_clk stopped (a dead oscillator; sixteen until div_g has first been seen to change
after reset, so that the div_clk domain's own reset release never trips it); the lock blocks are then cleared and lock_ok
held at 0, since with no windows the TDC holds its count and P = F = 0 would read as in lock.

The TDC's outputs cross in binary, without a synchroniser. How the logic takes them: at every
falling clk edge the read flip-flops (nepilo_ctrl's rd_q, rd_p, with the tags rd_sel, rd_inj)
take tdc_q and tdc_p, and no other flip-flop samples them; at the next rising edge rd2_* copy
them (a path of half a period with no logic, from falling-edge flip-flops to rising-edge ones,
inside clk's domain), and at the rising edge after that the correlator, the lock detector and the
accumulator take tdc_decode's fine count of that copy (a whole period for the decode and the
arithmetic after it). The rule that makes the read
safe: tdc_q and tdc_p change only while win is high (the ring runs, and the ripple counter
follows p0), and win is low across every falling reference edge. With edge_gen_div at the
framing's code and the pulse at the reference edge (edge_gen_div's header, the trim runs and
block deck figures it gives), the post-injection window closes by about 2.3 ns after the rising
edge and the free window opens 6.45 ns or more after it; gro_tdc follows win to within about
140 ps (win to its footer gate at tt). So at each falling edge (5 ns):
- setup: the counts are steady from the post window's close plus the ring's stop, about 2.45 ns
  after the rising edge, plus the count's ripple through its four bits (not measured here), so
  they are steady about 2.5 ns before the read, less that ripple and the flip-flops' setup time;
- hold: the counts stay until the free window opens, 1.45 ns or more after the falling edge,
  which must exceed the flip-flops' hold time (and the bridges' delay in the co-simulation,
  40 ps, is inside it);
- both hold only while the framing's code places the windows as above: the post window holds
  the rising edge, and the free window lies between the falling edge and the next pulse. A wrong
  code, or an oscillator off lock (BAND, FRAME's sweep, a tank that has slipped), can put a
  window across a falling edge; the loop uses no read in BAND and FRAME, and the model checks
  that the window is closed at each read that the loop uses (nepilo_checks, a_win_closed). The
  routed logic's timing (bench flow: flow/flow.py and its SDC, flow/nepilo_ctrl.sdc) takes
  these figures as the TDC ports' input delays, with the clock tree's latency from the clk port;
  the flow's rows and their figures are in the README's table.

The framing sample fs changes only at an injection pulse plus the sampler's delay, 0.2 to 0.45 ns
after the rising reference edge (inj_pulse_edge's 0.115 to 0.21 ns, edge_gen_div's
fs_delay, 86 to 169 ps, and its sampler's flip-flop), and holds until the next pulse, so at the falling edge that takes it
it has been steady for 4.5 ns or more and stays so for 5.1 ns or more: no synchroniser. fp
changes at a rising edge and the framing discards the two reads after each change (the window
of the period in which it changed opened before the change and was decoded with the old code).

The alive bit the TDC read takes (lock_detect's an1, an2) is a second synchroniser of the
reference watch's alive, on falling clk edges: after falling edge k + 1 it shows alive as it
stood at falling edge k, the edge of the read that the correlator takes at rising edge k + 2.

Timing of FRAME: sel = 1 in every FRAME period (launched at the rising edge as always); the
edge that leaves FRAME launches sel = 0, for the interval from the falling edge after it. Since the correlator takes a
read two rising edges after its falling edge, the last FRAME intervals' P reads reach it in
TUNE (each held as P, the next replacing it), and the first F pairs with the last of them, a P
and an F of consecutive intervals as in TUNE: the pairs keep their P-then-F order.

## Blocks and ports
Ports as in the block list of the specification's block page; where a block needs more, its header says.
Two blocks of that page are built under other names: its inj_pulse as inj_pulse_edge (the pulse
at the reference edge, with no delay line), and its edge_gen as edge_gen_div (windows framed by
the divider's own state at frame codes that the logic sets). The earlier designs, inj_pulse (an
RC delay of about 1.9 ns before its pulse former) and edge_gen (windows armed by the reference
through a synchroniser on clk1.6; ports clk ref sel win vdd vss), are no longer in circuits/.

| block | ports | notes |
|---|---|---|
| osc_core | outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss | b0..b4 through the block's own inverters; inj is the switch gate, driven by inj_pulse_edge |
| coil_pi | la lb ct vss | model only; ct to vdd in the level above |
| inj_pulse_edge | ref en pulse vdd vss | en through its own inverter; pulse drives the injection switch gate, about 0.15 ns after each rising ref edge (0.115 to 0.21 ns over the corners), 38 to 56 ps wide; ref enters the block's own inverter chain directly (no RC delay) |
| div_cml2 | inp inn outp outn ibias vdd vss | input common mode is vdd (the tank's) |
| cml2cmos | inp inn out vdd vss | out is clk1.6, rail to rail, drives div_tspc2 and edge_gen_div's clk |
| div_tspc2 | clk q vdd vss | four in a row: 1.6 GHz to 100 MHz |
| edge_gen_div | clk c8 c4 c2 div fp0 fp1 fp2 fp3 ff0 ff1 ff2 ff3 sel pls win fs vdd vss | clk = clk1.6 (one inverter 1u/0.5u); c8, c4, c2, div the divider chain's state (one small inverter each); fp, ff the frame codes from the logic (ff = fp + 12 mod 16) and sel, each through its own inverter; pls a tap of the injection switch's gate (inj_pulse_edge's output), used only by the framing sampler; win, four clk1.6 cycles, to gro_tdc; fs, win sampled at the pulse and held to the next, to the logic. Nothing in the window path takes the reference |
| gro_tdc | win q0 q1 q2 q3 p0 p1 p2 p3 p4 dith vdd vss | win from edge_gen_div; q3..q0 a 4-bit wrapping count of rising edges of ring node s0; p0..p4 the held ring nodes s0..s4, read at the falling reference edges while win is low; dith (the logic's step dither, last before the supplies) through the block's own inverter: 1 switches a small load onto ring node s2, the step about 0.4 % longer |
| dac_r2r8 | d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd vss | d7 the MSB; its own inverters; RC filter inside |
| bias_beta | ib_osc ib_div ib_buf vdd vss | each output sources 100 uA (typical) into its client's NMOS diode |
| cml_buf | inp inn outp outn ibias vdd vss | into 100 fF differential |

### Bias
bias_beta's PMOS mirror outputs source a reference current (100 uA at typical; ib_osc 41.7
uA) into the client's `ibias` port; each client has its own diode-connected NMOS there and
mirrors it to its tails with a ratio its header gives. The reference is the sum of a beta
multiplier's current, which rises with temperature, and a Vgs/R current, which falls with it:
the tank is current-limited, so its swing follows the tail current, and the sum holds it
within -8 % and +13 % over process, supply and temperature (bias_beta's header).

### GRO TDC code
The ring has five inverting stages s0 -> s1 -> s2 -> s3 -> s4 -> s0, running while win is
high and frozen, holding its nodes, while win is low. The counter increments on each rising
edge of s0. After a rising edge of s0 the ring passes through these ten states (s0..s4),
index 0 to 9, and then back to index 0 with the count one higher:
```
0 11010   1 10010   2 10110   3 10100   4 10101
5 00101   6 01101   7 01001   8 01011   9 01010
```
Fine count = 10 x count + index, modulo 160; one step is one stage delay (the raw resolution).

Step dither. The ring holds its phase from window to window, so each count carries the last
window's quantisation error and e = P - F is the difference of two consecutive counts. When a
pair of windows advances the ring by nearly a whole number of steps, or a simple fraction, the
residues repeat with a short period and the mean of e is no longer (P - F) / step: the loop
settles where that bias cancels a true P - F (the dead zone; with edge_gen_div's four-cycle
windows a pair advances 98.95 steps at tt, and the model settled with P - F = 6 ps in time). The
logic's output dith, a pseudo-random bit (a 15-bit maximal-length LFSR), switches a small load
onto ring node s2 and so lengthens the step by about 0.4 % (gro_tdc's header gives the figure
at each corner). It changes once a pair, at the falling reference edge that reads the pair's F
and opens the interval of the next P (sel = 1 since the rising edge before; no window is open at a falling edge), so both windows of a
pair count with one step and e carries no dither of its own; from pair to pair the ring's
advance changes by about 0.4 step at random, and the residue wanders over the whole step.

## Conventions
- Kit devices only: sg13_lv_nmos, sg13_lv_pmos (all on the plain card, rfmode=0), rppd, rhigh,
  cap_cmim. Junction areas are left unset (the kit computes them from w, l and ng).
- Estimated wire loads are capacitors named cw_* to vss, with the rule: 0.15 fF per um of
  estimated route, lengths in the header. osc_core is drawn: every bench simulates its
  extraction (merged by finger, make extract), which carries its own wiring; the level above
  keeps the routes outside the cell.
- Logic signals come from the co-simulated logic through bridges with the standard cells'
  edges (30 ps rise and fall, 40 ps delay), through 1 kohm (a standard cell's output), and
  enter each block through its own inverters; each input that the logic reads carries 3 fF (a
  standard cell's input).
- Every deck runs with trap integration, one thread, at most 6.25 ps steps (50 an output cycle).
