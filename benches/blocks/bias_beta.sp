bias_beta characterisation: start-up from a supply ramp and from a supply step, output currents
* Stimulus: vdd ramps from 0 to the corner's vdd in 100 ns (PWL), run to 400 ns; then the same
* source is changed to vdd from t=0 and a second transient runs with uic (every node at 0 at
* t=0), also to 400 ns.
* Loads: each output through a 0 V sense source into its client's real input, as of the
* clients' current files: osc_core (diode 2u/0.5u; its flicker filter, rhigh 0.5u x 20u with 15
* bends into the tail's gate node with cap_cmim 36u x 22u; tail 2u/0.5u x32 on that node, its
* xmt m=32), div_cml2 (diode 6u/0.3u ng 2, two tails 24u/0.3u ng 8), cml_buf (diode 12u/0.3u
* ng 4, its four tails 24u/0.3u ng 8, 48u/0.3u ng 16, 96u/0.3u ng 32 and 360u/0.3u ng 120:
* 528 um of gate). The tails' drains go to their own source vtl at vdd, so that vsup carries
* the block's current alone; the tails are there for their gate capacitance.
* Prints (steady values: averages from 350 to 400 ns, which also average out the undamped
* step-to-step ringing that trap integration leaves in the current of the cap_cmim branch):
*   bias_beta_iosc_ua, bias_beta_idiv_ua, bias_beta_ibuf_ua   output currents, ramp run
*   bias_beta_idd_ua      vsup current minus the three outputs (the block's own), ramp run
*   bias_beta_start_ns    ramp start to the last upward crossing of 90 % of the steady iosc
*   bias_beta_uic_iosc_ua, bias_beta_uic_idiv_ua, bias_beta_uic_ibuf_ua, bias_beta_uic_start_ns
*                         the same from the uic step run
* The start times are taken on the drain current of the osc output device (xmo1), which is
*   iosc without the capacitive part of the sense branch: i(vo) itself jumps to about 0.25 A
*   in the first step of the uic run and rings with trap afterwards, which would give false
*   crossings (the steady values use i(vo)).
* Run: python3 benches/ngrun.py benches/blocks/bias_beta.sp --corner tt|slow|fast
* Measured (hand runs of this deck, 2026-12-22, with the temperature-compensated bias_beta; figures
*   as printed, and in brackets the same deck on the beta multiplier alone, 2026-12-21):
*     figure        tt                slow              fast
*     iosc_ua       41.73 (42.26)     38.32 (46.83)     46.21 (40.02)
*     idiv_ua       99.63 (100.88)    91.67 (112.13)    110.06 (95.29)
*     ibuf_ua       99.96 (101.22)    92.02 (112.62)    110.39 (95.56)
*     idd_ua        154.87 (102.09)   162.59 (113.12)   154.16 (96.80)
*     start_ns      115.938 (120.419) 122.518 (132.672) 106.047 (107.748)
*     uic_start_ns  42.733 (42.839)   46.941 (52.861)   36.840 (34.137)
*   The uic run's currents equal the ramp run's to 0.01 %. bias_beta's header gives the same
*   deck at the PVT sweep's points.
vsup vdd 0 pwl(0 0 100n {vdd})
vtl vtl 0 {vdd}
vo ib_osc l_osc 0
vd ib_div l_div 0
vb ib_buf l_buf 0
xdut ib_osc ib_div ib_buf vdd 0 bias_beta
* osc_core client: diode, the filter into the tail's gate node, tail (x32)
xo_d l_osc l_osc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xo_r l_osc l_otg 0 rhigh w=0.5u l=20u b=15
xo_c l_otg 0 cap_cmim w=36u l=22u
xo_t vtl l_otg 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=32
* div_cml2 client: diode and two tails
xd_d l_div l_div 0 0 sg13_lv_nmos w=6u l=0.3u ng=2
xd_t1 vtl l_div 0 0 sg13_lv_nmos w=24u l=0.3u ng=8
xd_t2 vtl l_div 0 0 sg13_lv_nmos w=24u l=0.3u ng=8
* cml_buf client: diode and its four tails (528 um of gate)
xb_d l_buf l_buf 0 0 sg13_lv_nmos w=12u l=0.3u ng=4
xb_t1 vtl l_buf 0 0 sg13_lv_nmos w=24u l=0.3u ng=8
xb_t2 vtl l_buf 0 0 sg13_lv_nmos w=48u l=0.3u ng=16
xb_t3 vtl l_buf 0 0 sg13_lv_nmos w=96u l=0.3u ng=32
xb_t4 vtl l_buf 0 0 sg13_lv_nmos w=360u l=0.3u ng=120
.options method=trap
.control
* sentinels: a failed measure keeps these and prints nothing
let io = -1
let idv = -1
let ib = -1
let isup = -1
let tst = -1
let uo = -1
let ud = -1
let ub = -1
let tsu = -1
* the output device's drain current, for the start-up time (see the header)
save all @n.xdut.xmo1.nsg13_lv_pmos[ids]
* ---- supply ramp 0 to vdd in 100 ns ----
tran 10p 400n 0 6.25p
meas tran io avg i(vo) from=350n to=400n
meas tran idv avg i(vd) from=350n to=400n
meas tran ib avg i(vb) from=350n to=400n
meas tran isup avg i(vsup) from=350n to=400n
if io > 0
  let i90 = 0.9*io
  meas tran tst when @n.xdut.xmo1.nsg13_lv_pmos[ids]=$&i90 rise=last
end
let vh = v(vdd)[length(v(vdd))-1]
if io > 0
  let bias_beta_iosc_ua = io*1e6
  print bias_beta_iosc_ua
end
if idv > 0
  let bias_beta_idiv_ua = idv*1e6
  print bias_beta_idiv_ua
end
if ib > 0
  let bias_beta_ibuf_ua = ib*1e6
  print bias_beta_ibuf_ua
end
if isup < 0
  if io > 0
    if idv > 0
      if ib > 0
        let bias_beta_idd_ua = (-isup - io - idv - ib)*1e6
        print bias_beta_idd_ua
      end
    end
  end
end
if tst > 0
  let bias_beta_start_ns = tst*1e9
  print bias_beta_start_ns
end
* ---- supply step: vdd from t=0, every node at 0 (uic) ----
alter @vsup[pwl] = [ 0 $&vh 1 $&vh ]
tran 10p 400n 0 6.25p uic
meas tran uo avg i(vo) from=350n to=400n
meas tran ud avg i(vd) from=350n to=400n
meas tran ub avg i(vb) from=350n to=400n
if uo > 0
  let u90 = 0.9*uo
  meas tran tsu when @n.xdut.xmo1.nsg13_lv_pmos[ids]=$&u90 rise=last
end
if uo > 0
  let bias_beta_uic_iosc_ua = uo*1e6
  print bias_beta_uic_iosc_ua
end
if ud > 0
  let bias_beta_uic_idiv_ua = ud*1e6
  print bias_beta_uic_idiv_ua
end
if ub > 0
  let bias_beta_uic_ibuf_ua = ub*1e6
  print bias_beta_uic_ibuf_ua
end
if tsu > 0
  let bias_beta_uic_start_ns = tsu*1e9
  print bias_beta_uic_start_ns
end
.endc
.end
