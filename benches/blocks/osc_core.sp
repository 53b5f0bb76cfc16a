osc_core characterisation: frequency, amplitude, current and one injection pulse, one band and vtune
* Stimulus and loads:
*   coil_pi across outp/outn, centre tap at vdd; the real bias_beta (from vdd) with its three
*   outputs into the blocks' ibias as in circuits/top/nepilo.spice (ib_osc into osc_core, ib_div
*   into div_cml2, ib_buf into cml_buf) and the level above's 7.5 fF bias routes: its current
*   moves with corner and temperature (92 to 110 uA at the three corners; its header), and the tank's amplitude and
*   frequency with it, so the tuning sweep sees the loop's tank (with an ideal 100 uA instead,
*   the sweep ran 7 to 20 MHz off the loop's circuit at the temperature ends;
*   docs/failures/loop-pvt-detector-zero.md); vtune through dac_r2r8's output network in the
*   kit's parts (below, The DAC's output); band
*   bits static through 1 kohm (a standard cell's output); the real cml_buf with 100 fF between
*   its outputs and the real div_cml2 with cml2cmos behind it (5 fF on clk16), as in the
*   div_cml2 deck; wire loads cw_outp, cw_outn 35 fF each (0.15 fF/um x about 230 um of route
*   a side: coil to core, core to buffer and to divider).
*   inj: the real inj_pulse_edge (circuits/inj_pulse_edge.spice) drives the switch's gate, as
*   in circuits/top/nepilo.spice, with the level above's routes (cw_injg 9 fF, cw_injg_eg
*   4.5 fF) and edge_gen_div's tap inverter (2.5 fF, an estimate); its ref from one reference
*   edge, 0 to vdd with 50 ps edges (40 ps 10-90 %) through 50 ohm (an off-chip source) and
*   cw_ref 15 fF, rising through vdd/2 at tref (the pulse comes
*   about 0.15 ns after it: 0.11 to 0.21 ns over the corners, inj_pulse_edge's header); en
*   static through 1 kohm (a standard cell's output), high with inj = 1. With inj = 0 (the
*   tuning sweep) ref stays low and en low: the block at rest holds the gate low through its own
*   output stage, as between pulses in the loop. The position of the pulse in the cycle is set
*   by tref. A 0 V source (vmi) between the block's output route and the switch's gate is a
*   current probe only, for osc_core_inj_cgate_ff.
*   Measured against the ideal pulse it replaces (rail to rail, 30 ps edges, 50 ps at half
*   swing; schematic, hand runs 2026-12-21 in the work tree, the bench's injection sweep of
*   benches/model_params.py, injection_runs, at the model's codes of the clean-clone CI run at
*   751567e: tt band 15 code 138, slow band 9 code 137, fast band 23 code 129; run folders
*   build/run/injcmp_before.*, injcmp_after.*): the injection strength (the step's slope at
*   the lock point) 0.8288 -> 0.8354 at tt, 0.8367 -> 0.8187 at slow, 0.8007 -> 0.8431 at
*   fast; the lock point 144.89 -> 146.08, 147.60 -> 145.16, 143.01 -> 147.60 ps after a rising
*   crossing; the curvature per cycle 0.809 -> 0.744, 0.596 -> 0.735, 0.861 -> 0.572. At the
*   deck's defaults (tt, band 16, vt 0.6 V): at 57.44 -> 61.88 ps, shift 60.86 -> 60.01 ps,
*   resid 16.15 -> 16.79 %, cgate 250.9 -> 238.8 fF (the old figure the charge of a 0-to-vdd
*   swing and 15 ps of the top, over vdd). The tuning sweep's run (inj = 0, 4 ns): the same
*   frequency to 6 digits (3.19448 GHz at band 15, 0.6 V), at about 1.3 times the CPU time
*   (the block's 22 MOSFETs at rest; 1.9 s against 1.5 s a run, medians of three).
* The DAC's output (the tuning sweep needs vtune at exact values, the three points vmin,
*   (vmin + vmax)/2 and vmax of every band: the middle one is code 127.5, off the real DAC's
*   code grid): a static source at vt behind dac_r2r8's output network in the kit's parts, its
*   ladder's Thevenin resistance as one ladder resistor (rppd 1.4u x 54.23u, the R of the R-2R
*   ladder, whose output resistance is R with the drivers' Ron absorbed, dac_r2r8's header),
*   then the DAC's own filter, rppd 1u x 116.5u and 4 cap_cmim 58u x 58u, and the 15 fF route
*   (cw_vtune) of the level above. Measured (schematic, tt, hand runs 2026-12-21, build/run/
*   dacth_*, osc_realdac.*, osc_standin.*): the real dac_r2r8 (bits through 1 kohm) reads
*   40.04 / 44.71 / 35.70 kohm at vtune at tt / slow / fast (codes 0, 128 and 255 within
*   0.01 %), this network 40.04 / 44.71 / 35.71 (the ideal 40 kohm it replaces was 12 % off at
*   slow and fast); this deck at band 15 with the real DAC at code 128 and with this network at
*   the real DAC's voltage there (0.600013 / 0.569854 / 0.630268 V) read the same frequency,
*   amplitude, current and injection figures to the 6 digits printed at each corner, at half
*   the CPU time (2.0 s against 3.8 s a run).
* Start: .ic kick of +-20 mV about vdd on outp/outn and the same difference on the injection
*   coupling nodes pi/ni (about 0.25 vdd); the divider's output leaves balance by 50 mV. The kick
*   puts the coil's current near its steady value at the tail's 1.5 mA (osc_core's header): with
*   +-50 mV (the kick of the earlier 3.5 mA tail) the tank started at about twice its current and
*   still read 0.757 V differential peak at 1.2 ns against 0.62 V settled, 2.4 MHz low (fast,
*   band 0, vtune 1.25 V; hand runs of this deck, build/run/kick, 2026-12-21: +-25 mV 0.642 V,
*   +-15 mV 0.623 V, the frequency within 0.5 MHz of each other).
*   bias_beta needs no .ic or .nodeset: the supplies are DC, and the operating point finds its
*   working state (at fast, band 7: pg 0.7373 V, nn 0.4597 V, as its own deck's), which holds
*   within 0.4 mV over the run.
* Numerics: trap, at most 5 ps a step (62 an output cycle at 3.2 GHz, 55 at the top band's 3.60
*   GHz at fast), the tolerances and the solver (Sparse 1.3) ngspice's defaults. The trapezoidal
*   rule reads the tank's frequency low by about (w h)^2/12: against runs at 1.5 ps, 1.7 to 3.4
*   MHz low at 5 ps (bands 0, 7, 14 and 31 at the DAC's bottom, middle and top at tt, slow and
*   fast), 0.5 to 1.0 MHz at 3 ps and 2.7 to 5.5 MHz at 6.25 ps; the amplitude within 0.12 % at
*   every step (the failure note "osc_core: the varactors' RF card and the tank decks' time
*   step"). The deck ran at 3 ps while osc_core's varactors were on the kit's RF card
*   (rfmode=1): its stiff internal nodes rang from step to step at 5 ps and stopped the sweep's
*   run at fast, band 7, at the DAC's top (the failure note on that stop at fast, band 7). With
*   the plain card the sweep ran all 96 points at each corner at 5 ps and at 6.25 ps (hand runs,
*   2026-12-21). 5 ps rather than 6.25: 6.25 ps falls under 50 steps a cycle above 3.2 GHz,
*   reads the frequency 1.6 times as far off, misreads the injection's gate charge by 5 %, and
*   saved only about a tenth of the sweep's CPU (that note's tables).
* Prints (one tran of tstop, 5.3 ns, at most tmax, 5 ps, a step):
*   osc_core_freq_ghz      6 cycles of v(outp)-v(outn) from the first rising crossing after
*                          1.2 ns (the kick starts the tank near full amplitude)
*   osc_core_amp_v         differential peak, (max - min)/2 over those cycles
*   osc_core_idd_ma        mean current of the core's and coil's supply over those cycles
*                          (bias_beta and its outputs run from the loads' supply, so not
*                          counted here)
*   The pulse's centre (tpc) is the mean of its rising and falling vdd/2 crossings on the
*   switch's gate, the pulse's top ends where it falls through 0.9 of its peak.
*   osc_core_inj_shift_ps  step in the output's phase after the one pulse: mean of two rising
*                          crossings 0.6 ns and more after its centre against the free-running
*                          grid of the measured period; positive = later
*   osc_core_inj_at_ps     where the pulse centre fell, after the last free-running rising crossing
*   osc_core_inj_resid_pct |v(outp)-v(outn)| at the end of the pulse's top over the amplitude
*   osc_core_inj_cgate_ff  charge into the inj gate (through vmi) from the pulse's lowest point
*                          in the 100 ps before its rising vdd/2 crossing to its peak, over that
*                          swing (the load inj_pulse_edge drives, as a capacitance)
*   The shift depends on where the pulse falls in the cycle (see the block's header for its curve).
* benches/nepilo_bench.py rewrites the lines `.param band=` and `.param vt=` (keep each alone);
* for its tuning sweep it also sets `.param inj=0` (no injection figures) and `.param tstop=4.0n`.
* benches/model_params.py (the model's parameters) also sets tmeas, ncyc, tref and tmax (the
* largest time step): frequency at 3 ps and 1.5 ps from 15 ns over 20 cycles, injection off;
* and one pulse at chosen positions (tref) with 3 ps steps, for the injection's strength.
* Run: python3 benches/ngrun.py benches/blocks/osc_core.sp --corner tt|slow|fast
.param band=16
.param vt=0.6
.param tmeas=1.2n
.param ncyc=6
.param tref=3.825n
.param tmax=5p
.param tstop=5.3n
.param inj=1
* band bits from the band code (b4 the MSB, 1 = capacitor in)
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}

* supplies: vosc feeds the coil's centre tap and osc_core's vdd (measured); vsup the loads
vosc vddo 0 {vdd}
vsup vdd 0 {vdd}
* bias: the real bias_beta from the loads' supply, as the loop has it (ib_osc, ib_div, ib_buf)
xbias ibias ibd ibb vdd 0 bias_beta
* its routes to the clients, as in the level above (cw_ib_*: 50 um at 0.15 fF/um)
cw_ib_osc ibias 0 7.5f
cw_ib_div ibd 0 7.5f
cw_ib_buf ibb 0 7.5f
* vtune as the DAC drives it (static here): its voltage behind the ladder's Thevenin resistance
* and the DAC's own filter, the kit's parts of dac_r2r8 (header: The DAC's output)
vtn vtn_s 0 {vt}
xrth vtn_s vtn_l 0 rppd w=1.4u l=54.23u b=0
xrf vtn_l vtune 0 rppd w=1u l=116.5u b=0
xcf1 vtune 0 cap_cmim w=58u l=58u
xcf2 vtune 0 cap_cmim w=58u l=58u
xcf3 vtune 0 cap_cmim w=58u l=58u
xcf4 vtune 0 cap_cmim w=58u l=58u
cw_vtune vtune 0 15f
* dac_r2r8's own route on vtune (its cw_vtune)
cw_vtune_dac vtune 0 15f
* band bits: static logic levels through 1 kohm (a standard cell's output)
vb0 b0_s 0 {vdd*bit0}
vb1 b1_s 0 {vdd*bit1}
vb2 b2_s 0 {vdd*bit2}
vb3 b3_s 0 {vdd*bit3}
vb4 b4_s 0 {vdd*bit4}
rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
* injection: the real inj_pulse_edge from one reference edge at tref (50 ohm, 50 ps edges),
* en static through 1 kohm; with inj = 0 ref and en stay low (the block at rest)
vrefs refs 0 pwl(0 0 {tref-25p} 0 {tref+25p} {vdd*inj})
rrefs refs ref 50
cw_ref ref 0 15f
ven ens 0 {vdd*inj}
ren ens en 1k
xinj ref en injd vdd 0 inj_pulse_edge
cw_injg injd 0 9f
cw_injg_eg injd 0 4.5f
* edge_gen_div's tap inverter on the switch's gate (wn 1u, wp 0.15u, 5 um inside: an estimate)
ceg_pls injd 0 2.5f
* current probe (0 V) into the switch's gate
vmi injd inj 0

xcoil outp outn vddo 0 coil_pi
xosc outp outn vtune inj b0 b1 b2 b3 b4 ibias vddo 0 osc_core
* wire loads of the level above: 0.15 fF/um x 230 um per side (coil, core, buffer and divider)
cw_outp outp 0 35f
cw_outn outn 0 35f
* the real loads: output buffer into 100 fF, divider with its cml2cmos and 5 fF behind
xbuf outp outn bop bon ibb vdd 0 cml_buf
cbl bop bon 100f
xdiv outp outn dp dn ibd vdd 0 div_cml2
xc2c dp dn clk16 vdd 0 cml2cmos
cl_clk16 clk16 0 5f

* start: a 0.1 V differential kick on the tank; the divider leaves its balance by 50 mV
.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02} v(xosc.pi)={0.25*vdd+0.02} v(xosc.ni)={0.25*vdd-0.02}
+ v(dp)={vdd-0.05}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tmeas={tmeas}
.csparam ncyc={ncyc}
.csparam ncyc1={ncyc+1}
.csparam tref={tref}
.csparam injm={inj}
.csparam vddv={vdd}
.options method=trap
.control
tran 2p $&tstop 0 $&tmax
let vd = v(outp)-v(outn)
let t1 = -1
let t2 = -1
meas tran t1 when vd=0 rise=1 td=$&tmeas
meas tran t2 when vd=0 rise=$&ncyc1 td=$&tmeas
if t1 > 0 and t2 > t1 and t2 < tref
  let tp = (t2-t1)/ncyc
  let fghz = 1/tp/1e9
  meas tran vmax max vd from=$&t1 to=$&t2
  meas tran vmin min vd from=$&t1 to=$&t2
  meas tran iavg avg i(vosc) from=$&t1 to=$&t2
  let amp = (vmax-vmin)/2
  let idd = -iavg*1e3
  echo "osc_core_freq_ghz = $&fghz"
  echo "osc_core_amp_v = $&amp"
  echo "osc_core_idd_ma = $&idd"
  if injm > 0
  * injection: the pulse's centre tpc from its vdd/2 crossings on the gate; free-running grid
  * from t2 and the measured period; shift from the mean of two rising crossings 0.6 ns and
  * more after the pulse
  let vh = vddv/2
  let tpr = -1
  let tpf = -1
  let tpk = -1
  let pk = -1
  meas tran tpr when v(inj)=$&vh rise=1 td=$&tref
  meas tran tpf when v(inj)=$&vh fall=1 td=$&tref
  if tpr > tref and tpf > tpr
  let tpc = (tpr + tpf)/2
  meas tran pk max v(inj) from=$&tpr to=$&tpf
  meas tran tpk max_at v(inj) from=$&tpr to=$&tpf
  let v09 = 0.9*pk
  let tw1 = -1
  meas tran tw1 when v(inj)=$&v09 fall=1 td=$&tpr
  let tq0a = tpr - 100p
  let vlo = 10
  meas tran vlo min v(inj) from=$&tq0a to=$&tpr
  let tq0 = -1
  meas tran tq0 min_at v(inj) from=$&tq0a to=$&tpr
  let tb = -1
  let tc = -1
  let ta = t2
  let tpo = tpc + 0.6n
  meas tran tb when vd=0 rise=1 td=$&tpo
  meas tran tc when vd=0 rise=2 td=$&tpo
  let qg = -1
  let vres = -1
  let vda = abs(vd)
  if tq0 > tq0a and tpk > tq0 and tw1 > tpr
  meas tran qg integ i(vmi) from=$&tq0 to=$&tpk
  meas tran vres find vda at=$&tw1
  end
  let tinj = tpc
  if ta > 0 and ta < tinj and tb > 0 and tc > tb and qg > 0 and vres > -0.5 and pk > vlo
    let tlast = ta + floor((tinj - ta)/tp)*tp
    let at = (tinj - tlast)*1e12
    let tbc = (tb + tc - tp)/2
    let m = floor((tbc - ta)/tp + 0.5)
    let sh = (tbc - ta - m*tp)*1e12
    let res = vres/amp*100
    let cg = qg/(pk-vlo)*1e15
    echo "osc_core_inj_shift_ps = $&sh"
    echo "osc_core_inj_at_ps = $&at"
    echo "osc_core_inj_resid_pct = $&res"
    echo "osc_core_inj_cgate_ff = $&cg"
  end
  end
  end
end
.endc
.end
