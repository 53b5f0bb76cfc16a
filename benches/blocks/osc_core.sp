osc_core characterisation: frequency, amplitude, current and one injection pulse, one band and vtune
* Stimulus and loads:
*   coil_pi across outp/outn, centre tap at vdd; the real bias_beta (from vdd) with its three
*   outputs into the blocks' ibias as in circuits/top/nepilo.spice (ib_osc into osc_core, ib_div
*   into div_cml2, ib_buf into cml_buf) and the level above's 7.5 fF bias routes: its current
*   moves with corner and temperature (94 to 109 uA at the three corners; its header), and the tank's amplitude and
*   frequency with it, so the tuning sweep sees the loop's tank (with an ideal 100 uA instead,
*   the sweep ran 7 to 20 MHz off the loop's circuit at the temperature ends;
*   docs/failures/loop-pvt-detector-zero.md); vtune from an ideal source
*   through 40 kohm with 20 pF to ground (the DAC's Thevenin output and filter capacitor); band
*   bits static through 1 kohm (a standard cell's output); the real cml_buf with 100 fF between
*   its outputs and the real div_cml2 with cml2cmos behind it (5 fF on clk16), as in the
*   div_cml2 deck; wire loads cw_outp, cw_outn 35 fF each (0.15 fF/um x about 230 um of route
*   a side: coil to core, core to buffer and to divider).
*   inj: one rail-to-rail PWL pulse at tinj = 4 ns, 30 ps edges, 20 ps top, 50 ps wide at half
*   swing, straight on the switch gate (an ideal source for the inj_pulse_edge driver).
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
*   osc_core_inj_shift_ps  step in the output's phase after the one pulse: mean of two rising
*                          crossings 0.6 ns and more after it against the free-running grid of
*                          the measured period; positive = later
*   osc_core_inj_at_ps     where the pulse centre fell, after the last free-running rising crossing
*   osc_core_inj_resid_pct |v(outp)-v(outn)| at the end of the pulse's top over the amplitude
*   osc_core_inj_cgate_ff  charge into the inj gate from the start of the pulse to 15 ps into its
*                          top, over vdd (the load inj_pulse_edge drives)
*   The shift depends on where the pulse falls in the cycle (see the block's header for its curve).
* benches/nepilo_bench.py rewrites the lines `.param band=` and `.param vt=` (keep each alone);
* for its tuning sweep it also sets `.param inj=0` (no injection figures) and `.param tstop=4.0n`.
* benches/model_params.py (the model's parameters) also sets tmeas, ncyc, tinj and tmax (the
* largest time step): frequency at 3 ps and 1.5 ps from 30 ns over 20 cycles, with the pulse past
* the end; and one pulse at chosen positions with 3 ps steps, for the injection's strength.
* Run: python3 benches/ngrun.py benches/blocks/osc_core.sp --corner tt|slow|fast
.param band=16
.param vt=0.6
.param tmeas=1.2n
.param ncyc=6
.param tinj=4.0n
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
* vtune as the DAC drives it: Thevenin 40 kohm behind its 20 pF filter capacitor (static here)
vtn vtn_s 0 {vt}
rtn vtn_s vtune 40k
ctn vtune 0 20p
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
* injection gate: one rail-to-rail pulse, 30 ps edges, 50 ps wide at half swing, centre at tinj
vinj inj 0 pwl(0 0 {tinj-40p} 0 {tinj-10p} {vdd} {tinj+10p} {vdd} {tinj+40p} 0)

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
.csparam tinj={tinj}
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
if t1 > 0 and t2 > t1 and t2 < tinj - 0.15n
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
  * injection: free-running grid from t2 and the measured period; shift from the mean of two
  * rising crossings 0.6 ns and more after the pulse
  let tb = -1
  let tc = -1
  let ta = t2
  let tpo = tinj + 0.6n
  meas tran tb when vd=0 rise=1 td=$&tpo
  meas tran tc when vd=0 rise=2 td=$&tpo
  let tq0 = tinj - 45p
  let tq1 = tinj + 5p
  meas tran qg integ i(vinj) from=$&tq0 to=$&tq1
  let tw1 = tinj + 10p
  let vda = abs(vd)
  meas tran vres find vda at=$&tw1
  if ta > 0 and ta < tinj and tb > 0 and tc > tb
    let tlast = ta + floor((tinj - ta)/tp)*tp
    let at = (tinj - tlast)*1e12
    let tbc = (tb + tc - tp)/2
    let m = floor((tbc - ta)/tp + 0.5)
    let sh = (tbc - ta - m*tp)*1e12
    let res = vres/amp*100
    let cg = -qg/vddv*1e15
    echo "osc_core_inj_shift_ps = $&sh"
    echo "osc_core_inj_at_ps = $&at"
    echo "osc_core_inj_resid_pct = $&res"
    echo "osc_core_inj_cgate_ff = $&cg"
  end
  end
end
.endc
.end
