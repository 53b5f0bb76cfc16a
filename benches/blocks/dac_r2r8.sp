dac_r2r8 characterisation: static transfer, filter pole, vtune ripple, noise, supply current
* Three copies of the block, each loaded by 200 fF at vtune (an estimate of the two MOS
* varactors' source/drain nodes in osc_core, which draw no DC current), each input fed through
* 1 kohm (an estimate of a standard cell's output resistance) with 30 ps edges.
*   x1: static codes by .op (range, INL, DNL, supply current); then AC with 1 V on its supply
*       at code 255 (vtune/vdd = 255/256 times the filter) for the pole, .noise at 10 kHz, and
*       AC at 1 GHz on input d0 for the input capacitance.
*   x2: code toggling 127/128 every 10 ns (the major carry): ripple and toggle error.
*   x3: code toggling 126/130 every 10 ns: +-2 codes around 128 alternating, the largest
*       ripple that the second-order MASH's output (mean -1 to +2) can make.
* Ripple without a long run: vtune settles with the filter's time constant (about 0.8 us),
* while the ladder settles in a few ns. Over one toggle period P from t0 the waveform is the
* periodic ripple plus the slow settling tail, which is linear to within (P/tau)^2/8 of the
* tail's size (0.2 uV at most here). So v(t) minus the line through v(t0) and v(t0+P) is the
* settled ripple alone; its peak-to-peak is the figure. The same period gives the toggling
* code's effective (settled) value v_eff = mean(v) + tau*(dv/dt) of a first-order filter, with
* tau from the measured pole; its distance from the mean of the two static codes, in LSB, is
* the error that unequal rising and falling bits add at the carry (dac_r2r8_toggle_err_lsb).
* Prints:
*   dac_r2r8_vmin_v, dac_r2r8_vmax_v   vtune at code 0 and code 255 (.op)
*   dac_r2r8_lsb_mv                    (vmax - vmin)/255
*   dac_r2r8_inl_lsb, dac_r2r8_dnl_lsb largest magnitude, endpoint line, over the codes below
*                                      (DNL over the listed pairs c, c+1)
*   dac_r2r8_dnl_carry_lsb             DNL of 127 -> 128 (signed)
*   dac_r2r8_idd_ua                    largest static supply current over the listed codes
*   dac_r2r8_fpole_khz                 -3 dB frequency of vtune/vdd at code 255
*   dac_r2r8_noise_nv                  vtune noise density at 10 kHz, nV/sqrt(Hz), code 255
*   dac_r2r8_cin_ff                    input capacitance of d0 at 1 GHz (code 255)
*   dac_r2r8_ripple_uv                 vtune ripple pp, 127/128 toggling every 10 ns
*   dac_r2r8_toggle_err_lsb            effective value of that toggle minus (v127+v128)/2
*   dac_r2r8_ripple2_uv                vtune ripple pp, 126/130 toggling every 10 ns
*   dac_r2r8_tau_ns                    filter time constant from x4's step response:
*                                      (t90 - t10)/ln 9 of the 10 % and 90 % crossings
*   dac_r2r8_t63_ns                    step to 63.2 % of the final value (the time constant plus
*                                      the ladder's own delay of a few ns)
* x4: every input steps from 0 to vdd at 10 ns (30 ps edge, each through 1 kohm): code 0 to 255,
*   in a second transient of 3.5 us; 10, 63.2 and 90 % of the range of x1's static codes 0 and 255.
* Run: python3 benches/ngrun.py benches/blocks/dac_r2r8.sp --corner tt|slow|fast
vsup vdd 0 {vdd}
vdd1 vdd1 0 dc {vdd} ac 1
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
* x1: static inputs, set by alter in the control section
vs0 s0 0 dc 0 ac 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
r10 s0 a0 1k
r11 s1 a1 1k
r12 s2 a2 1k
r13 s3 a3 1k
r14 s4 a4 1k
r15 s5 a5 1k
r16 s6 a6 1k
r17 s7 a7 1k
x1 a0 a1 a2 a3 a4 a5 a6 a7 vt1 vdd1 0 dac_r2r8
cl1 vt1 0 200f
* x2: 127 (0111 1111) for 10 ns, then 128 (1000 0000) for 10 ns, repeated
vlo2 lo2 0 pulse({vdd} 0 10n 30p 30p 9.97n 20n)
vhi2 hi2 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
r20 lo2 b0 1k
r21 lo2 b1 1k
r22 lo2 b2 1k
r23 lo2 b3 1k
r24 lo2 b4 1k
r25 lo2 b5 1k
r26 lo2 b6 1k
r27 hi2 b7 1k
x2 b0 b1 b2 b3 b4 b5 b6 b7 vt2 vdd2 0 dac_r2r8
cl2 vt2 0 200f
* x3: 126 (0111 1110) for 10 ns, then 130 (1000 0010) for 10 ns, repeated; d0 = 0, d1 = 1
vlo3 lo3 0 pulse({vdd} 0 10n 30p 30p 9.97n 20n)
vhi3 hi3 0 pulse(0 {vdd} 10n 30p 30p 9.97n 20n)
vone3 one3 0 {vdd}
r30 0 c0 1k
r31 one3 c1 1k
r32 lo3 c2 1k
r33 lo3 c3 1k
r34 lo3 c4 1k
r35 lo3 c5 1k
r36 lo3 c6 1k
r37 hi3 c7 1k
x3 c0 c1 c2 c3 c4 c5 c6 c7 vt3 vdd3 0 dac_r2r8
cl3 vt3 0 200f
* x4: code 0 until 10 ns, then 255 (the step response)
vdd4 vdd4 0 {vdd}
vst4 st4 0 pwl(0 0 10n 0 10.03n {vdd})
r40 st4 e0 1k
r41 st4 e1 1k
r42 st4 e2 1k
r43 st4 e3 1k
r44 st4 e4 1k
r45 st4 e5 1k
r46 st4 e6 1k
r47 st4 e7 1k
x4 e0 e1 e2 e3 e4 e5 e6 e7 vt4 vdd4 0 dac_r2r8
cl4 vt4 0 200f
.options method=trap
.control
set num_threads=1
* results that outlive the analyses' plots are kept in the constants plot
setplot const
let vh = 0
let tau = -1
let v127 = 0
let v128 = 0
let lsbv = 0
op
let const.vh[0] = v(vdd)
setplot const
* ---- static codes: every carry 2^k-1 -> 2^k, ends, alternating patterns ----
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 85 95 96 127 128 159 160 170 191 192 223 224 254 255
let nc = length(codes)
let vout = vector(nc)
let iddv = vector(nc)
let ic = 0
while ic < nc
  let c = codes[ic]
  let val = vh*(floor(c/1) - 2*floor(c/2))
  alter vs0 dc = $&val
  let val = vh*(floor(c/2) - 2*floor(c/4))
  alter vs1 dc = $&val
  let val = vh*(floor(c/4) - 2*floor(c/8))
  alter vs2 dc = $&val
  let val = vh*(floor(c/8) - 2*floor(c/16))
  alter vs3 dc = $&val
  let val = vh*(floor(c/16) - 2*floor(c/32))
  alter vs4 dc = $&val
  let val = vh*(floor(c/32) - 2*floor(c/64))
  alter vs5 dc = $&val
  let val = vh*(floor(c/64) - 2*floor(c/128))
  alter vs6 dc = $&val
  let val = vh*(floor(c/128) - 2*floor(c/256))
  alter vs7 dc = $&val
  op
  let const.vout[ic] = v(vt1)
  let const.iddv[ic] = -i(vdd1)
  let ic = ic + 1
end
setplot const
let v0 = vout[0]
let v255 = vout[nc-1]
let lsb = (v255 - v0)/255
if lsb > 0
  let dac_r2r8_vmin_v = v0
  let dac_r2r8_vmax_v = v255
  let dac_r2r8_lsb_mv = lsb*1000
  print dac_r2r8_vmin_v dac_r2r8_vmax_v dac_r2r8_lsb_mv
  let inl = (vout - v0)/lsb - codes
  let dac_r2r8_inl_lsb = vecmax(abs(inl))
  let dnlmax = 0
  let npairs = 0
  let ic = 0
  while ic < nc - 1
    if codes[ic+1] = codes[ic] + 1
      let d = (vout[ic+1] - vout[ic])/lsb - 1
      let npairs = npairs + 1
      if abs(d) > dnlmax
        let dnlmax = abs(d)
      end
      if codes[ic] = 127
        let dac_r2r8_dnl_carry_lsb = d
        let v127[0] = vout[ic]
        let v128[0] = vout[ic+1]
      end
    end
    let ic = ic + 1
  end
  let dac_r2r8_dnl_lsb = dnlmax
  print dac_r2r8_inl_lsb dac_r2r8_dnl_lsb dac_r2r8_dnl_carry_lsb
  let lsbv[0] = lsb
end
let dac_r2r8_idd_ua = vecmax(iddv)*1e6
if dac_r2r8_idd_ua > 0
  print dac_r2r8_idd_ua
end
* ---- pole: AC on x1's supply at code 255 ----
alter vs0 dc = $&vh
alter vs1 dc = $&vh
alter vs2 dc = $&vh
alter vs3 dc = $&vh
alter vs4 dc = $&vh
alter vs5 dc = $&vh
alter vs6 dc = $&vh
alter vs7 dc = $&vh
ac dec 50 1k 100meg
let mag = db(v(vt1))
let lvl = mag[0] - 3.0103
let fp = -1
meas ac fp when mag=$&lvl fall=1
if fp > 0
  let dac_r2r8_fpole_khz = fp/1e3
  print dac_r2r8_fpole_khz
  let const.tau[0] = 1/(2*pi*fp)
end
* ---- noise density at vtune, 10 kHz ----
noise v(vt1) vdd1 dec 1 10k 10k
let nv = onoise_spectrum
if nv > 0
  let dac_r2r8_noise_nv = nv*1e9
  print dac_r2r8_noise_nv
end
* ---- input capacitance of d0 at 1 GHz ----
alter vdd1 acmag = 0
alter vs0 acmag = 1
ac lin 1 1g 1g
let iin = (v(s0) - v(a0))/1k
let cin = imag(iin/v(a0))/(2*pi*1e9)
if cin > 0
  let dac_r2r8_cin_ff = cin*1e15
  print dac_r2r8_cin_ff
end
* ---- ripple: one toggle period, mid-way between edges ----
tran 2p 77n 0 25p
let t0 = 55n
let t1 = 75n
let va = -1
let vb = -1
let rpp = -1
let vavg = -1
meas tran va find v(vt2) at=$&t0
meas tran vb find v(vt2) at=$&t1
let dtr = v(vt2) - (va + (vb - va)*(time - t0)/(t1 - t0))
meas tran rpp pp dtr from=$&t0 to=$&t1
meas tran vavg avg v(vt2) from=$&t0 to=$&t1
if va > 0
  if vb > 0
    if rpp > 0
      let dac_r2r8_ripple_uv = rpp*1e6
      print dac_r2r8_ripple_uv
    end
    if vavg > 0
      if const.tau > 0
        if const.lsbv > 0
          let veff = vavg + const.tau*(vb - va)/(t1 - t0)
          let dac_r2r8_toggle_err_lsb = (veff - (const.v127 + const.v128)/2)/const.lsbv
          print dac_r2r8_toggle_err_lsb
        end
      end
    end
  end
end
let wa = -1
let wb = -1
let wpp = -1
meas tran wa find v(vt3) at=$&t0
meas tran wb find v(vt3) at=$&t1
let dtr3 = v(vt3) - (wa + (wb - wa)*(time - t0)/(t1 - t0))
meas tran wpp pp dtr3 from=$&t0 to=$&t1
if wa > 0
  if wb > 0
    if wpp > 0
      let dac_r2r8_ripple2_uv = wpp*1e6
      print dac_r2r8_ripple2_uv
    end
  end
end
* ---- step response of x4: code 0 -> 255 at 10 ns ----
tran 5n 3.5u 0 5n
let s10 = -1
let s63 = -1
let s90 = -1
if const.lsbv > 0
  let l10 = const.v0 + 0.1*(const.v255 - const.v0)
  let l63 = const.v0 + (1 - exp(-1))*(const.v255 - const.v0)
  let l90 = const.v0 + 0.9*(const.v255 - const.v0)
  meas tran s10 when v(vt4)=$&l10 rise=1 td=10n
  meas tran s63 when v(vt4)=$&l63 rise=1 td=10n
  meas tran s90 when v(vt4)=$&l90 rise=1 td=10n
end
if s10 > 10n
  if s63 > s10
    if s90 > s63
      let dac_r2r8_tau_ns = (s90 - s10)/ln(9)*1e9
      let dac_r2r8_t63_ns = (s63 - 10.015n)*1e9
      print dac_r2r8_tau_ns dac_r2r8_t63_ns
    end
  end
end
.endc
.end
