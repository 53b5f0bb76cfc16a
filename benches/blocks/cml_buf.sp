cml_buf characterisation: driven by the real oscillator at the loop's band, biased from bias_beta
* Stimulus: the buffer's input is the loop's own tank, not a stand-in: coil_pi, osc_core (injection
*   off: its inj gate held low through 1 kohm) and the real bias_beta with its three outputs into
*   the blocks' ibias (ib_osc into osc_core, ib_div into div_cml2, ib_buf into cml_buf) and the
*   level above's 7.5 fF bias routes, as benches/blocks/osc_core.sp has them; so the buffer sees
*   the tank's own swing (0.21 to 0.22 V peak per side at these points), its own source
*   impedance and the bias current that bias_beta gives at the corner. The tank carries its
*   other loads: div_cml2 with cml2cmos and 5 fF behind it, the wire loads cw_outp, cw_outn
*   (35 fF a side). vtune from an ideal source through 40 kohm with 20 pF (the DAC's Thevenin
*   output and filter); band bits static through 1 kohm.
* Band and vtune: the loop's preset band and DAC code at each corner for the drawn core (the
*   blocks bench on osc_core's extraction merged by finger): tt band 13, code 154; slow band 7,
*   code 108; fast band 20, code 168, chosen from the corner's vdd (1.2, 1.14, 1.26 V), with
*   vtune = vdd code/256 (dac_r2r8's transfer: 0.7219, 0.4809, 0.8269 V). The fundamentals below
*   are taken at the tank's own measured frequency over whole cycles.
* Which osc_core: the deck holds osc_core, so the bands above are right only for the drawn core.
*   Through signoff's header and cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST) osc_core is the
*   configuration's, whose cell has the extracted netlist (signoff/nepilo.toml, osc_core's
*   extracted key): the drawn core. No bench of that configuration runs this deck. By hand,
*   benches/ngrun.py builds its cells from circuits/, the schematic core, whose bands sit higher:
*   run it by hand with SIGNOFF_HEADER set to ngrun's header for the corner and SIGNOFF_NETLIST
*   to ngrun's cells with the osc_core subcircuit replaced by build/layout/osc_core_merged.spice
*   (make extract), as for the figures below.
* Load: 100 fF between outp and outn (the ADC's sampling-clock input). The block has its own
*   supply source (vbuf) so that its current is measured alone; its input current is read by
*   two 0 V sources (vmp, vmn) between the tank and the buffer's inputs.
* Start: .ic kick of +-20 mV about vdd on the tank and the same on the injection coupling nodes
*   (the oscillator deck's start); measured over ncyc (16) tank cycles from the first rising
*   input crossing after tmeas (2 ns). Numerics: trap, at most 1 ps a step.
* Prints (window: ncyc whole input cycles):
*   cml_buf_fin_ghz     the tank's frequency over the window
*   cml_buf_vin_v       the tank's swing at inp, (max - min)/2, V peak per side
*   cml_buf_swing_v     differential output, (max - min)/2, V
*   cml_buf_gain        fundamental of v(outp)-v(outn) over fundamental of v(inp)-v(inn)
*   cml_buf_duty_pct    duty cycle of v(outp)-v(outn) at its zero crossings, %
*   cml_buf_delay_ps    output zero crossing after input zero crossing (mean of rise and fall)
*   cml_buf_edge_ps     20-80 % rise time of v(outp)-v(outn)
*   cml_buf_vcm_v       output common mode (mean of v(outp))
*   cml_buf_idd_ma      the block's vdd pin, without its reference current from bias_beta
*   cml_buf_cin_ff      input capacitance per side at the tank's frequency: quadrature part of
*                       the fundamental of the inp current over the fundamental of v(inp)
*   cml_buf_rin_kohm    input resistance per side at that frequency: in-phase part of the same
* Run: python3 benches/ngrun.py benches/blocks/cml_buf.sp --corner tt|slow|fast
* Measured (the drawn core, extracted and merged by finger, with the schematic's other blocks;
*   hand runs of this deck with the netlist above, 2026-12-21, build/run/cmlbuf_tt, _slow,
*   _fast, 17 to 20 CPU s each):
*   corner  f GHz   vin V  swing V  gain  duty %  delay ps  edge ps  vcm V  idd mA  cin fF  rin k
*   tt      3.2026   0.211  0.548    1.29  50.0    118.5     65.0     0.870  4.04    7.86    53.8
*   slow    3.2028   0.223  0.562    1.24  50.0    125.7     66.7     0.781  4.00    7.68    52.5
*   fast    3.2025   0.209  0.532    1.27  50.0    113.1     63.4     0.954  4.14    8.09    55.8
*   Before (the schematic core at the earlier bands 15, 9, 23 and vtune 0.6467, 0.6103,
*   0.8295 V; hand runs of this deck, 2026-12-21):
*   tt      3.2008   0.235  0.551    1.16  50.0    117.9     65.2     0.869  4.04    7.75    57.3
*   slow    3.2005   0.247  0.565    1.13  50.0    125.1     67.0     0.780  4.01    7.60    55.1
*   fast    3.2008   0.234  0.535    1.14  50.0    112.5     63.6     0.954  4.15    7.97    60.1
*   The tank's swing is 10 % lower; the output swing falls about 0.5 % at each corner:
*   the buffer limits, and its gain (fundamental over fundamental) rises to 1.24 to 1.29. The
*   tank here runs 2.5 to 2.8 MHz above 3.2 GHz over its 16 cycles from 2 ns (osc_core's deck
*   reads 3.19996, 3.20023, 3.19991 GHz over six cycles from 8.5 ns at the same points).
*   The two-stage buffer before it (the circuit's header) read in this deck swing 0.434, 0.410,
*   0.440 V, cin 7.69, 7.45, 7.94 fF, idd 3.39, 3.31, 3.50 mA (tt, slow, fast).
* The earlier deck of this name drove the buffer with an ideal 0.5 V-per-side sine through
*   100 ohm and an ideal 100 uA bias: twice the swing that the tank gives with its 1.5 mA tail,
*   so it hid how little the buffer limited at the real swing (failure note "cml_buf: the tank's
*   AM passed at the lower swing").
.param band={vdd < 1.17 ? 7 : vdd > 1.23 ? 20 : 13}
.param code={vdd < 1.17 ? 108 : vdd > 1.23 ? 168 : 154}
.param vt={vdd*code/256}
.param ncyc=16
.param tmeas=2n
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
vosc vddo 0 {vdd}
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
xbias ibias ibd ibb vdd 0 bias_beta
cw_ib_osc ibias 0 7.5f
cw_ib_div ibd 0 7.5f
cw_ib_buf ibb 0 7.5f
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
vinj inj_s 0 0
rinj inj_s inj 1k
xcoil outp outn vddo 0 coil_pi
xosc outp outn vtune inj b0 b1 b2 b3 b4 ibias vddo 0 osc_core
cw_outp outp 0 35f
cw_outn outn 0 35f
xdiv outp outn dp dn ibd vdd 0 div_cml2
xc2c dp dn clk16 vdd 0 cml2cmos
cl_clk16 clk16 0 5f
vmp outp inp 0
vmn outn inn 0
xdut inp inn bop bon ibb vddb 0 cml_buf
cload bop bon 100f
.ic v(outp)={vdd+0.02} v(outn)={vdd-0.02} v(xosc.pi)={0.25*vdd+0.02} v(xosc.ni)={0.25*vdd-0.02}
+ v(dp)={vdd-0.05}
.csparam ncyc={ncyc}
.csparam ncyc1={ncyc+1}
.csparam tmeas={tmeas}
.options method=trap
.control
let tstop = tmeas + (ncyc + 3)*340p
tran 0.5p $&tstop 0 1p
let vdi = v(inp)-v(inn)
let vdo = v(bop)-v(bon)
let ta = -1
let tb = -1
meas tran ta when vdi=0 rise=1 td=$&tmeas
meas tran tb when vdi=0 rise=$&ncyc1 td=$&tmeas
if ta > 0 and tb > ta
  let fin = ncyc/(tb-ta)
  let w = 2*pi*fin
  let vmax = -1
  let vmin = 1
  let tor = -1
  let tof = -1
  let tor2 = -1
  let tif = -1
  let vcm = -1
  let iavg = 1
  meas tran vmax max vdo from=$&ta to=$&tb
  meas tran vmin min vdo from=$&ta to=$&tb
  meas tran vinmax max v(inp) from=$&ta to=$&tb
  meas tran vinmin min v(inp) from=$&ta to=$&tb
  meas tran tor when vdo=0 rise=1 td=$&ta
  meas tran tof when vdo=0 fall=1 td=$&tor
  meas tran tor2 when vdo=0 rise=1 td=$&tof
  meas tran tif when vdi=0 fall=1 td=$&ta
  meas tran vcm avg v(bop) from=$&ta to=$&tb
  let tr = -1
  if vmax > vmin
    let lo = vmin + 0.2*(vmax-vmin)
    let hi = vmin + 0.8*(vmax-vmin)
    meas tran tr trig vdo val=$&lo rise=1 td=$&tof targ vdo val=$&hi rise=1 td=$&tof
  end
  meas tran iavg avg i(vbuf) from=$&ta to=$&tb
  let vcmi = 0
  meas tran vcmi avg v(inp) from=$&ta to=$&tb
  let ii = i(vmp)
  let ic = ii*cos(w*time)
  let is = ii*sin(w*time)
  let vc = (v(inp)-vcmi)*cos(w*time)
  let vs = (v(inp)-vcmi)*sin(w*time)
  let dic = vdi*cos(w*time)
  let dis = vdi*sin(w*time)
  let doc = vdo*cos(w*time)
  let dos = vdo*sin(w*time)
  meas tran qic integ ic from=$&ta to=$&tb
  meas tran qis integ is from=$&ta to=$&tb
  meas tran qvc integ vc from=$&ta to=$&tb
  meas tran qvs integ vs from=$&ta to=$&tb
  meas tran qdic integ dic from=$&ta to=$&tb
  meas tran qdis integ dis from=$&ta to=$&tb
  meas tran qdoc integ doc from=$&ta to=$&tb
  meas tran qdos integ dos from=$&ta to=$&tb
  let cml_buf_fin_ghz = fin/1e9
  print cml_buf_fin_ghz
  let cml_buf_vin_v = (vinmax-vinmin)/2
  print cml_buf_vin_v
  if vmax > vmin
    let cml_buf_swing_v = (vmax-vmin)/2
    print cml_buf_swing_v
  end
  let min2 = qdic*qdic+qdis*qdis
  if min2 > 0
    let cml_buf_gain = sqrt((qdoc*qdoc+qdos*qdos)/min2)
    print cml_buf_gain
  end
  if tor > ta and tof > tor and tor2 > tof
    let cml_buf_duty_pct = (tof-tor)/(tor2-tor)*100
    print cml_buf_duty_pct
  end
  if tif > ta and tor > ta and tof > tor
    let dr = tor-ta
    let df = tof-tif
    let cml_buf_delay_ps = (dr+df)/2*1e12
    print cml_buf_delay_ps
  end
  if tr > 0
    let cml_buf_edge_ps = tr*1e12
    print cml_buf_edge_ps
  end
  if vcm > 0
    let cml_buf_vcm_v = vcm
    print cml_buf_vcm_v
  end
  if iavg < 0
    let cml_buf_idd_ma = -iavg*1000
    print cml_buf_idd_ma
  end
  let vr = qvc
  let vi = -qvs
  let ir = qic
  let iq = -qis
  let vmag = vr*vr+vi*vi
  if vmag > 0
    let cml_buf_cin_ff = (iq*vr-ir*vi)/vmag/w*1e15
    print cml_buf_cin_ff
    let gin = (ir*vr+iq*vi)/vmag
    if gin > 0
      let cml_buf_rin_kohm = 1/gin/1000
      print cml_buf_rin_kohm
    end
  end
end
.endc
.end
