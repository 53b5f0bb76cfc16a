Nepilo trim: the post-injection and free windows' difference with injection on, one band and vtune
* What it is for: the loop's equilibrium is P = F, the two windows that the TDC measures being
* equal. The bench script (benches/nepilo_bench.py) runs this deck at a few DAC codes of the
* preset band and takes the code where P - F crosses 0 as the trimmed preset of the transistor
* loop: the loop's 5 kHz bandwidth needs tens of microseconds to trim by itself, far beyond the
* 260 ns that its transistor run can simulate.
* Circuit: the tank as in the loop: coil_pi (centre tap at vdd), osc_core, the real cml_buf into
* 100 fF, the real div_cml2 with cml2cmos behind it (clk16 with 5 fF for the TSPC and edge
* generator clock inputs), wire loads cw_outp, cw_outn 35 fF (as circuits/top/nepilo.spice),
* the real bias_beta for the three bias currents, the real inj_pulse with en high and its 9 fF
* route. vtune from an ideal source through 40 kohm with 20 pF (dac_r2r8's Thevenin output and
* filter); band bits static through 1 kohm.
* Stimulus: ref 0 to vdd, 100 MHz, 40 ps edges, rising at 1, 11 and 21 ns, through 50 ohm.
* Start: the tank kick of osc_core's deck; inj_pulse's RC node at its periodic low (0.29 V, as
* inj_pulse's deck). The first pulse locks the tank; the third period is measured.
* Windows, as edge_gen frames them (architecture page, "Timing of one reference period"):
* from the first rising clk16 crossing after ref + 0.75 ns, P = 3 clk16 periods (it holds the
* injection at about ref + 1.93 ns) and F = 3 clk16 periods starting 4 periods later.
* Prints: trim_p_ps, trim_f_ps (window widths), trim_e_ps = P - F, trim_inj_ns (pulse after ref).
* Run: python3 benches/ngrun.py benches/trim.sp --corner tt
.param band=14
.param vt=0.84
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
vsup vdd 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 1n 40p 40p 4.96n 10n)
rrefs refs ref 50
xbias ib_osc ib_div ib_buf vdd 0 bias_beta
xinj ref vdd pulse vdd 0 inj_pulse
cw_pulse pulse 0 9f
vtn vtn_s 0 {vt}
rtn vtn_s vtune 40k
ctn vtune 0 20p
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
xcoil outp outn vdd 0 coil_pi
xosc outp outn vtune pulse b0 b1 b2 b3 b4 ib_osc vdd 0 osc_core
cw_outp outp 0 35f
cw_outn outn 0 35f
xbuf outp outn bop bon ib_buf vdd 0 cml_buf
cbl bop bon 100f
xdiv outp outn dp dn ib_div vdd 0 div_cml2
xc2c dp dn clk16 vdd 0 cml2cmos
cl_clk16 clk16 0 5f
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05} v(xosc.pi)={0.25*vdd+0.05} v(xosc.ni)={0.25*vdd-0.05}
+ v(dp)={vdd-0.05} v(xinj.rc)=0.29
.csparam vh={vdd/2}
.options method=trap klu
.control
tran 2p 28n 0 3p
let t1 = -1
let t4 = -1
let t5 = -1
let t8 = -1
let ti = -1
meas tran t1 when v(clk16)=$&vh rise=1 td=21.75n
meas tran t4 when v(clk16)=$&vh rise=4 td=21.75n
meas tran t5 when v(clk16)=$&vh rise=5 td=21.75n
meas tran t8 when v(clk16)=$&vh rise=8 td=21.75n
meas tran ti when v(pulse)=$&vh rise=1 td=21n
if t1 gt 0 and t4 gt t1 and t5 gt t4 and t8 gt t5 and ti gt 0
  let pw = (t4-t1)*1e12
  let fw = (t8-t5)*1e12
  let e = pw-fw
  let tin = (ti-21.02n)*1e9
  echo "trim_p_ps = $&pw"
  echo "trim_f_ps = $&fw"
  echo "trim_e_ps = $&e"
  echo "trim_inj_ns = $&tin"
end
.endc
.end
