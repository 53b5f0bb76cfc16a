cml_buf characterisation: 3.2 GHz tank-like drive, 100 fF differential load
* The tank is stood in for by a differential sine at vdd common mode, amp peak per side
* (0.5 V, the low end of the tank's 0.5 to 0.7 V), through 100 ohm per side. ibias is a
* 100 uA source standing for bias_beta's mirror output. The block has its own supply source
* (vbuf) so that its current is measured alone.
* Load: 100 fF between outp and outn (the ADC's sampling-clock input). Settles 2 ns; run
* tmax 1 ps (trap).
* Prints (window: 16 input cycles after 2 ns of settling):
*   cml_buf_swing_v     differential output, (max - min)/2, V
*   cml_buf_gain        fundamental of v(outp)-v(outn) over fundamental of v(inp)-v(inn)
*   cml_buf_duty_pct    duty cycle of v(outp)-v(outn) at its zero crossings, %
*   cml_buf_delay_ps    output zero crossing after input zero crossing (mean of rise and fall)
*   cml_buf_edge_ps     20-80 % rise time of v(outp)-v(outn)
*   cml_buf_vcm_v       output common mode (mean of v(outp))
*   cml_buf_idd_ma      the block's vdd pin, without the 0.1 mA reference
*   cml_buf_cin_ff      input capacitance per side at fin: quadrature part of the fundamental
*                       of the inp current over the fundamental of v(inp)
*   cml_buf_rin_kohm    input resistance per side at fin: in-phase part of the same
* Run: python3 benches/ngrun.py benches/blocks/cml_buf.sp --corner tt|slow|fast
* The drive's frequency is set twice: .param fin and "let fin" in the control block.
*
* Development sweeps (this deck with amp and fin changed, 27 runs): differential output swing,
* V peak, at 2.9 / 3.2 / 3.5 GHz
*   peak per side   tt                    slow                  fast
*   0.4 V           0.555 0.529 0.502     0.514 0.484 0.456     0.569 0.546 0.522
*   0.5 V           0.576 0.550 0.524     0.542 0.513 0.484     0.586 0.564 0.541
*   0.7 V           0.597 0.572 0.547     0.569 0.541 0.513     0.603 0.583 0.561
* Over the same grid: input capacitance 6.8 to 7.7 fF per side (it falls with amplitude),
*   idd 3.13 to 3.73 mA, delay 55 to 70 ps, duty cycle 50.0 %.
* Input offset: the two sources' common modes at vdd +- 10 mV (tt, 0.5 V) give 50.8 % duty.
.param amp=0.5 fin=3.2e9
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
ib vdd ibias dc 100u
vsp sp 0 sin({vdd} {amp} {fin} 0 0 0)
vsn sn 0 sin({vdd} {amp} {fin} 0 0 180)
rsp sp inp 100
rsn sn inn 100
xdut inp inn outp outn ibias vddb 0 cml_buf
cload outp outn 100f
.options method=trap
.control
let fin = 3.2e9
let tper = 1/fin
let t0 = 2n
let t1 = t0 + 16*tper
let tstop = t1 + 2*tper
tran 0.5p $&tstop 0 1p
let vdi = v(inp)-v(inn)
let vdo = v(outp)-v(outn)
* sentinels: a failed measure keeps these, and a figure is printed only when its measure held
let vmax = -1
let vmin = 1
let tir = -1
let tif = -1
let tor = -1
let tof = -1
let tor2 = -1
let vcm = -1
let iavg = 1
meas tran vmax max vdo from=$&t0 to=$&t1
meas tran vmin min vdo from=$&t0 to=$&t1
meas tran tir when vdi=0 rise=1 td=$&t0
meas tran tor when vdo=0 rise=1 td=$&tir
meas tran tof when vdo=0 fall=1 td=$&tor
meas tran tor2 when vdo=0 rise=1 td=$&tof
meas tran tif when vdi=0 fall=1 td=$&tir
meas tran vcm avg v(outp) from=$&t0 to=$&t1
let tr = -1
if vmax > vmin
  let lo = vmin + 0.2*(vmax-vmin)
  let hi = vmin + 0.8*(vmax-vmin)
  meas tran tr trig vdo val=$&lo rise=1 td=$&tof targ vdo val=$&hi rise=1 td=$&tof
end
meas tran iavg avg i(vbuf) from=$&t0 to=$&t1
let w = 2*pi*fin
* fundamentals as integrals over whole cycles: x = Re(X exp(jwt)), Xr ~ int(x cos), Xi ~ -int(x sin)
let ii = (v(sp)-v(inp))/100
let ic = ii*cos(w*time)
let is = ii*sin(w*time)
let vc = (v(inp)-v(vdd))*cos(w*time)
let vs = (v(inp)-v(vdd))*sin(w*time)
let dic = vdi*cos(w*time)
let dis = vdi*sin(w*time)
let doc = vdo*cos(w*time)
let dos = vdo*sin(w*time)
let qic = 0
let qis = 0
let qvc = 0
let qvs = 0
let qdic = 0
let qdis = 0
let qdoc = 0
let qdos = 0
meas tran qic integ ic from=$&t0 to=$&t1
meas tran qis integ is from=$&t0 to=$&t1
meas tran qvc integ vc from=$&t0 to=$&t1
meas tran qvs integ vs from=$&t0 to=$&t1
meas tran qdic integ dic from=$&t0 to=$&t1
meas tran qdis integ dis from=$&t0 to=$&t1
meas tran qdoc integ doc from=$&t0 to=$&t1
meas tran qdos integ dos from=$&t0 to=$&t1
if vmax > vmin
  let cml_buf_swing_v = (vmax-vmin)/2
  print cml_buf_swing_v
end
let min2 = qdic*qdic+qdis*qdis
if min2 > 0
  let cml_buf_gain = sqrt((qdoc*qdoc+qdos*qdos)/min2)
  print cml_buf_gain
end
if tor > 0
  if tof > tor
    if tor2 > tof
      let cml_buf_duty_pct = (tof-tor)/(tor2-tor)*100
      print cml_buf_duty_pct
    end
  end
end
if tir > 0
  if tif > tir
    if tof > tor
      let dr = tor-tir
      let df = tof-tif
      let cml_buf_delay_ps = (dr+df)/2*1e12
      print cml_buf_delay_ps
    end
  end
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
.endc
.end
