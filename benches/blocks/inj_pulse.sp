inj_pulse characterisation: delay, width and peak of the injection pulse into the real oscillator core
* Stimulus: ref 0 to vdd, 100 MHz, 40 ps edges, rising at 1, 11 and 21 ns, from a 50 ohm source.
*   en from 1 kohm (a standard cell's output resistance) with 30 ps edges: high from the start,
*   falling 40 ps after the ref rise at 21 ns, so that the period 21 to 31 ns runs with en low.
* Load: the real osc_core (band 16, bits static through 1 kohm; vtune 0.6 V through 40 kohm
*   with 20 pF; ibias from a 100 uA source) with coil_pi across outp/outn, centre tap at vdd,
*   and 35 fF of tank wire load a side (cw_outp, cw_outn); pulse on osc_core's inj port (the
*   240u/0.13u switch gate, about 290 fF) plus cw_pulse, 60 um of route (9 fF).
* Start: the tank's kick of the osc_core deck (+-50 mV about vdd on outp/outn, the same
*   difference on the coupling nodes pi/ni about 0.25 vdd), and the RC node xdut.rc started at
*   0.29 V, which decays to about 0.21 V, its periodic low at tt, by the first ref rise at 1 ns
*   (0.14 V at the fast corner, higher at the slow one). The start's error shrinks to about 3 %
*   a period, so the second period (11 to 21 ns) is within about 1 mV of rc (a few ps of
*   delay) of the settled state at every corner (fast: rc at the rises 0.191, 0.144, 0.144 V).
* Prints (the second period, 11 to 21 ns, en high):
*   inj_pulse_delay_ns      ref 50 % rise to pulse 50 % rise (vdd/2)
*   inj_pulse_width_ps      pulse width at vdd/2 (half swing of the switch gate)
*   inj_pulse_peak_v        largest pulse voltage after the rising ref edge (11 to 16 ns)
*   inj_pulse_fall_peak_v   largest pulse voltage after the falling ref edge (16 to 21 ns)
*   inj_pulse_off_peak_v    largest pulse voltage from the fall of en to the end, 21.1 to 31 ns
*                           (one whole period with en low, both ref edges)
*   inj_pulse_idd_ua        mean current of the block's vdd over 11 to 21 ns
*   inj_pulse_resid_pct     |v(outp)-v(outn)| at the pulse's falling vdd/2 crossing over the
*                           tank's differential peak ((max-min)/2 over 11.3 ns to 50 ps before
*                           the pulse's rise)
* Run: python3 benches/ngrun.py benches/blocks/inj_pulse.sp --corner tt|slow|fast
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vosc vddo 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref refs ref 50
ven ens 0 pwl(0 {vdd} 21.04n {vdd} 21.07n 0)
ren ens en 1k
xdut ref en pulse vddd 0 inj_pulse
cw_pulse pulse 0 9f
* the oscillator core as the load: band 16 (b4 = 1), vtune 0.6 V, ibias 100 uA
iref vdd ibias 100u
vtn vtn_s 0 0.6
rtn vtn_s vtune 40k
ctn vtune 0 20p
vb0 b0_s 0 0
vb1 b1_s 0 0
vb2 b2_s 0 0
vb3 b3_s 0 0
vb4 b4_s 0 {vdd}
rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
xcoil outp outn vddo 0 coil_pi
xosc outp outn vtune pulse b0 b1 b2 b3 b4 ibias vddo 0 osc_core
cw_outp outp 0 35f
cw_outn outn 0 35f
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05} v(xosc.pi)={0.25*vdd+0.05} v(xosc.ni)={0.25*vdd-0.05}
+ v(xdut.rc)=0.29
.options method=trap
.control
tran 1p 31n 0 2p
let vh = v(vdd)[0]/2
let vd = v(outp)-v(outn)
let vda = abs(vd)
* sentinels: a failed measure keeps these and prints nothing
let tref = -1
let tpr = -1
let tpf = -1
let pk = -1
let fpk = -1
let opk = -1
let iav = 1
let vmax = -10
let vmin = 10
let vres = -1
meas tran tref when v(ref)=$&vh rise=1 td=10.9n
meas tran tpr when v(pulse)=$&vh rise=1 td=11n
meas tran tpf when v(pulse)=$&vh fall=1 td=11n
meas tran pk max v(pulse) from=11n to=16n
meas tran fpk max v(pulse) from=16n to=21n
meas tran opk max v(pulse) from=21.1n to=31n
meas tran iav avg i(vdut) from=11n to=21n
if tref gt 10.9n
  if tpr gt tref
    let inj_pulse_delay_ns = (tpr-tref)*1e9
    print inj_pulse_delay_ns
    if tpf gt tpr
      let inj_pulse_width_ps = (tpf-tpr)*1e12
      print inj_pulse_width_ps
      let ta0 = 11.3n
      let ta1 = tpr - 50p
      meas tran vmax max vd from=$&ta0 to=$&ta1
      meas tran vmin min vd from=$&ta0 to=$&ta1
      meas tran vres find vda at=$&tpf
      if vmax gt vmin and vres gt -0.5
        let inj_pulse_resid_pct = vres/((vmax-vmin)/2)*100
        print inj_pulse_resid_pct
      end
    end
  end
end
if pk gt 0
  let inj_pulse_peak_v = pk
  print inj_pulse_peak_v
end
if fpk gt -0.5
  let inj_pulse_fall_peak_v = fpk
  print inj_pulse_fall_peak_v
end
if opk gt -0.5
  let inj_pulse_off_peak_v = opk
  print inj_pulse_off_peak_v
end
if iav lt 0
  let inj_pulse_idd_ua = -iav*1e6
  print inj_pulse_idd_ua
end
.endc
.end
