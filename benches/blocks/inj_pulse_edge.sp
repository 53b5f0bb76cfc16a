inj_pulse_edge characterisation: delay, width, peak and edge rates of the injection pulse at the reference edge into the real oscillator core
* The blocks bench's deck of inj_pulse_edge (the bench runs every deck in benches/blocks/ and
*   reads its figures named inj_pulse_edge_*; the noise budget's injection part runs this deck's
*   circuit, its kicks and its first period, budget/sims.py).
* Stimulus: ref 0 to vdd, 100 MHz, 40 ps edges, rising at 1, 11 and 21 ns, from a 50 ohm source
*   (the level above's 15 fF route on ref is left out: inj_pulse_edge_ref_cin_ff is the pin's
*   own load).
*   en from 1 kohm (a standard cell's output resistance) with 30 ps edges: high from the start,
*   falling at 19.04 ns, 3 ns after the falling ref edge at 16 ns (the logic launches inj_en at
*   the falling edge; en may change at any time except during a pulse, and this block's pulse
*   comes within 0.3 ns of the rising edge, so en is not dropped just after a rising edge), so
*   that 19.1 to 31 ns holds one whole period with en low (the rising edge at 21 ns, the falling
*   at 26 ns).
* Load: the real osc_core (band 16, bits static through 1 kohm; vtune 0.6 V behind dac_r2r8's
*   output network in the kit's parts, as the oscillator deck has it: one ladder resistor for
*   the ladder's Thevenin resistance, the DAC's own rppd and cap_cmim filter, its route and the
*   level above's, 40.04 kohm at tt like the real DAC's, the oscillator deck's header; ibias
*   from the real bias_beta's ib_osc, 42 uA at tt, over 7.5 fF of route; until 2026-12-21 an
*   ideal 100 uA, a 3.6 mA tail) with coil_pi across outp/outn, centre tap at vdd,
*   and 35 fF of tank wire load a side (cw_outp, cw_outn); pulse on osc_core's inj port (the
*   240u/0.13u switch gate, about 290 fF) plus the level above's routes on it (cw_pulse, 60 um,
*   9 fF; cw_injg_eg, the tap to edge_gen_div, 30 um, 4.5 fF) and edge_gen_div's tap inverter
*   on it (wn 1u, wp 0.15u, and its 5 um inside the cell: 2.5 fF, an estimate).
* Start: the tank's kick of the osc_core deck (+-50 mV about vdd on outp/outn, the same
*   difference on the coupling nodes pi/ni about 0.25 vdd). The block has no slow node: its
*   operating point with ref low is its rest state, so every period is the settled one.
* Prints (the second period, 11 to 21 ns, en high):
*   inj_pulse_edge_delay_ns      ref 50 % rise to pulse 50 % rise (vdd/2)
*   inj_pulse_edge_width_ps      pulse width at vdd/2 (half swing of the switch gate)
*   inj_pulse_edge_peak_v        largest pulse voltage after the rising ref edge (11 to 16 ns)
*   inj_pulse_edge_peak_rel      that over the corner's vdd
*   inj_pulse_edge_fall_peak_v   largest pulse voltage after the falling ref edge, en high (16 to 19 ns)
*   inj_pulse_edge_off_peak_v    largest pulse voltage from the fall of en to the end, 19.1 to 31 ns
*                                (en's edge, then one whole period with en low, both ref edges)
*   inj_pulse_edge_idd_ua        mean current of the block's vdd over 9 to 19 ns (one period with en high)
*   inj_pulse_edge_ref_cin_ff    the charge that the ref source gives over 10.9 to 11.5 ns (its rising
*                                edge) over vdd: the ref pin's load as a capacitance (a gate's,
*                                Miller included)
*   inj_pulse_edge_resid_pct     |v(outp)-v(outn)| at the pulse's falling vdd/2 crossing over the
*                                tank's differential peak ((max-min)/2 over the 0.95 ns, 3 tank
*                                cycles, that end 50 ps before the pulse's rise); it
*                                depends on where the pulse lands in the free-running tank's cycle,
*                                a sample, not a corner figure
*   inj_pulse_edge_slope_NODE_vns  |dv/dt| in V/ns at the node's vdd/2 crossing on the edge that
*                                fires the pulse (ref and s2, s4, s4r, b rising; s1, s3, a, x1
*                                falling; pulse_rise and pulse_fall the pulse's two edges)
*   A measure that fails prints nothing: each figure is printed only when its crossings were
*   found (sentinels), and the bench then reports the figure as missing.
* Run: python3 benches/ngrun.py benches/blocks/inj_pulse_edge.sp --corner tt|slow|fast
*   (make inj_pulse_edge CORNER=...), or the blocks bench (every deck of benches/blocks/).
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vosc vddo 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rref refs ref 50
ven ens 0 pwl(0 {vdd} 19.04n {vdd} 19.07n 0)
ren ens en 1k
xdut ref en pulse vddd 0 inj_pulse_edge
cw_pulse pulse 0 9f
cw_injg_eg pulse 0 4.5f
ceg_pls pulse 0 2.5f
* the oscillator core as the load: band 16 (b4 = 1), vtune 0.6 V, ibias from the real
* bias_beta's ib_osc (its other two outputs have no client here and carry no current) over
* the level above's 7.5 fF route
xbias ibias ibd ibb vdd 0 bias_beta
cw_ib_osc ibias 0 7.5f
vtn vtn_s 0 0.6
xrth vtn_s vtn_l 0 rppd w=1.4u l=54.23u b=0
xrf vtn_l vtune 0 rppd w=1u l=116.5u b=0
xcf1 vtune 0 cap_cmim w=58u l=58u
xcf2 vtune 0 cap_cmim w=58u l=58u
xcf3 vtune 0 cap_cmim w=58u l=58u
xcf4 vtune 0 cap_cmim w=58u l=58u
cw_vtune vtune 0 15f
cw_vtune_dac vtune 0 15f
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
meas tran fpk max v(pulse) from=16n to=19n
meas tran opk max v(pulse) from=19.1n to=31n
meas tran iav avg i(vdut) from=9n to=19n
let qref = 1
meas tran qref integ i(vref) from=10.9n to=11.5n
if tref gt 10.9n
  if tpr gt tref
    let inj_pulse_edge_delay_ns = (tpr-tref)*1e9
    print inj_pulse_edge_delay_ns
    if tpf gt tpr
      let inj_pulse_edge_width_ps = (tpf-tpr)*1e12
      print inj_pulse_edge_width_ps
      let ta0 = tpr - 1n
      let ta1 = tpr - 50p
      meas tran vmax max vd from=$&ta0 to=$&ta1
      meas tran vmin min vd from=$&ta0 to=$&ta1
      meas tran vres find vda at=$&tpf
      if vmax gt vmin and vres gt -0.5
        let inj_pulse_edge_resid_pct = vres/((vmax-vmin)/2)*100
        print inj_pulse_edge_resid_pct
      end
    end
  end
end
if pk gt 0
  let inj_pulse_edge_peak_v = pk
  print inj_pulse_edge_peak_v
end
if fpk gt -0.5
  let inj_pulse_edge_fall_peak_v = fpk
  print inj_pulse_edge_fall_peak_v
end
if opk gt -0.5
  let inj_pulse_edge_off_peak_v = opk
  print inj_pulse_edge_off_peak_v
end
if qref lt 0
  let inj_pulse_edge_ref_cin_ff = -qref/v(vdd)[0]*1e15
  print inj_pulse_edge_ref_cin_ff
end
if iav lt 0
  let inj_pulse_edge_idd_ua = -iav*1e6
  print inj_pulse_edge_idd_ua
end
* edge rates at vdd/2 on the edge that fires the pulse (second period)
let sr_ref = 0
let dv_ref = deriv(v(ref))
meas tran sr_ref find dv_ref when v(ref)=$&vh rise=1 td=10.9n
if abs(sr_ref) gt 1e6
  let inj_pulse_edge_slope_ref_vns = abs(sr_ref)*1e-9
  print inj_pulse_edge_slope_ref_vns
end
let sr_s1 = 0
let dv_s1 = deriv(v(xdut.s1))
meas tran sr_s1 find dv_s1 when v(xdut.s1)=$&vh fall=1 td=10.9n
if abs(sr_s1) gt 1e6
  let inj_pulse_edge_slope_s1_vns = abs(sr_s1)*1e-9
  print inj_pulse_edge_slope_s1_vns
end
let sr_s2 = 0
let dv_s2 = deriv(v(xdut.s2))
meas tran sr_s2 find dv_s2 when v(xdut.s2)=$&vh rise=1 td=10.9n
if abs(sr_s2) gt 1e6
  let inj_pulse_edge_slope_s2_vns = abs(sr_s2)*1e-9
  print inj_pulse_edge_slope_s2_vns
end
let sr_s3 = 0
let dv_s3 = deriv(v(xdut.s3))
meas tran sr_s3 find dv_s3 when v(xdut.s3)=$&vh fall=1 td=10.9n
if abs(sr_s3) gt 1e6
  let inj_pulse_edge_slope_s3_vns = abs(sr_s3)*1e-9
  print inj_pulse_edge_slope_s3_vns
end
let sr_s4 = 0
let dv_s4 = deriv(v(xdut.s4))
meas tran sr_s4 find dv_s4 when v(xdut.s4)=$&vh rise=1 td=10.9n
if abs(sr_s4) gt 1e6
  let inj_pulse_edge_slope_s4_vns = abs(sr_s4)*1e-9
  print inj_pulse_edge_slope_s4_vns
end
let sr_a = 0
let dv_a = deriv(v(xdut.a))
meas tran sr_a find dv_a when v(xdut.a)=$&vh fall=1 td=10.9n
if abs(sr_a) gt 1e6
  let inj_pulse_edge_slope_a_vns = abs(sr_a)*1e-9
  print inj_pulse_edge_slope_a_vns
end
let sr_s4r = 0
let dv_s4r = deriv(v(xdut.s4r))
meas tran sr_s4r find dv_s4r when v(xdut.s4r)=$&vh rise=1 td=10.9n
if abs(sr_s4r) gt 1e6
  let inj_pulse_edge_slope_s4r_vns = abs(sr_s4r)*1e-9
  print inj_pulse_edge_slope_s4r_vns
end
let sr_x1 = 0
let dv_x1 = deriv(v(xdut.x1))
meas tran sr_x1 find dv_x1 when v(xdut.x1)=$&vh fall=1 td=10.9n
if abs(sr_x1) gt 1e6
  let inj_pulse_edge_slope_x1_vns = abs(sr_x1)*1e-9
  print inj_pulse_edge_slope_x1_vns
end
let sr_b = 0
let dv_b = deriv(v(xdut.b))
meas tran sr_b find dv_b when v(xdut.b)=$&vh rise=1 td=10.9n
if abs(sr_b) gt 1e6
  let inj_pulse_edge_slope_b_vns = abs(sr_b)*1e-9
  print inj_pulse_edge_slope_b_vns
end
let sr_pulse_rise = 0
let dv_pulse_rise = deriv(v(pulse))
meas tran sr_pulse_rise find dv_pulse_rise when v(pulse)=$&vh rise=1 td=10.9n
if abs(sr_pulse_rise) gt 1e6
  let inj_pulse_edge_slope_pulse_rise_vns = abs(sr_pulse_rise)*1e-9
  print inj_pulse_edge_slope_pulse_rise_vns
end
let sr_pulse_fall = 0
let dv_pulse_fall = deriv(v(pulse))
meas tran sr_pulse_fall find dv_pulse_fall when v(pulse)=$&vh fall=1 td=10.9n
if abs(sr_pulse_fall) gt 1e6
  let inj_pulse_edge_slope_pulse_fall_vns = abs(sr_pulse_fall)*1e-9
  print inj_pulse_edge_slope_pulse_fall_vns
end
if pk gt 0
  let inj_pulse_edge_peak_rel = pk/v(vdd)[0]
  print inj_pulse_edge_peak_rel
end
.endc
.end
