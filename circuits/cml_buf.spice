* cml_buf -- four-stage tapered CML limiter from the 3.2 GHz tank to the ADC's sampling clock
*
* Topology: four resistively loaded NMOS differential pairs in a chain, each about twice the
* width and current of the one before (tails x2, x4, x8, x30 of the ibias diode xmd): a small
* input pair (xm1, xm2) on the tank, two limiting stages (xm3, xm4; xm5, xm6) and the wide
* output pair (xm7, xm8) into the ADC's 100 fF. The gates of the input pair hang directly on
* the LC tank (common mode vdd, no coupling capacitor); the other stages are DC coupled, each
* gate at vdd less half its driver's I*R. No loop, no latch: the block has a single operating
* point and needs no start condition.
*
*        vdd --xr1--an  vdd --xr2--ap       (stage 1, tail xmt1 at t1)
*   inp -> xm1 (drain an)   inn -> xm2 (drain ap)
*   an -> xm3 (drain bp)    ap -> xm4 (drain bn)    loads xr3, xr4; tail xmt2 at t2
*   bp -> xm5 (drain cn)    bn -> xm6 (drain cp)    loads xr5, xr6; tail xmt3 at t3
*   cp -> xm7 (drain outn)  cn -> xm8 (drain outp)  loads xr7, xr8; tail xmt4 at t4
*   ibias -> diode xmd, gates of xmt1 .. xmt4
*   an inverts inp, bp follows it, cn inverts it, outp follows it: outp is in phase with inp.
*
* Why four stages: with the oscillator's tail at 1.5 mA (within the thin-oxide rating) the tank
* gives the buffer about 0.23 to 0.26 V peak per side at the loop's bands (band 15 at tt, 9 at
* slow, 23 at fast), where the two-stage buffer before this one was sized for 0.5 to 0.7 V. Its
* input pair steered fully only from about 0.4 V per side, so it passed most of the tank's
* amplitude modulation, which injection puts on the tank at the 100 MHz reference: 5.4 dB of
* AM suppression at 0.23 V (tt), and the reference spur at its output read -44.4 dBc (tt),
* -42.0 (slow), -45.8 (fast) where its phase part alone read -53.3, -52.3, -53.7 (failure note
* "cml_buf: the tank's AM passed at the lower swing"). What the buffer must do is limit, so that
* only the phase of the tank reaches the ADC; a larger input pair would limit sooner but loads
* the tank, so the gain comes from more stages behind a small one. Three stages limited by 20
* dB at tt but only 13 dB at slow with 0.2 V per side (failure note "cml_buf: three stages
* short of limiting at slow"); four tapered stages limit by 23.8 dB or more at every corner down
* to 0.2 V per side.
*
* Ports (in order):
*   inp, inn   in   tank outputs (osc_core outp, outn), common mode vdd, about 0.2 to 0.3 V peak
*                   per side, sine, 3.2 GHz
*   outp, outn out  differential CML clock into 100 fF between outp and outn (the ADC's
*                   sampling-clock input with its route); outp is in phase with inp
*   ibias      in   reference current from bias_beta's ib_buf (100 uA typical, 92 to 110 uA over
*                   the corners) into the diode xmd
*   vdd, vss        supply
*
* Figures used below (schematic, hand runs of 2026-12-21):
*   AM deck: two copies of a candidate, each driven by a differential sine at vdd common mode
*     through 250 ohm per side (the tank's differential 503 ohm at resonance, halved), ideal
*     100 uA bias, 100 fF load, one at amp and one at 1.05 amp; AM gain = d ln(output
*     fundamental) / d ln(input fundamental) over 16 cycles after 2 ns (its inverse in dB is the
*     AM suppression); per-stage AM gains from the same runs at the stage outputs.
*   Block deck "cml_buf characterisation": the real oscillator at the loop's band, bias_beta.
*   Spur runs: the pull deck's circuit (bias_beta, coil_pi, osc_core, inj_pulse_edge, cml_buf
*     into 100 fF, the divider's first stages, the loop's wire loads) with injection on, at the
*     loop's band and a vtune that gives the loop's free-running period (312.482 ps at slow,
*     312.478 ps at tt and fast: the loop's period_err in the clean-clone CI run at 751567e),
*     162.6 ns;
*     the FFT of v(outp)-v(outn) over the last 8 reference periods, as the loop's spur_dbc
*     (the larger 100 MHz sideband against the carrier); its AM and phase parts from the
*     analytic signal about the carrier (envelope and phase, each one sideband's worth).
*
* Sizes:
*   xmd 12u/0.3u (4 fingers), as before: 100 uA at 0.44 V gate (tt); the tails are 3u/0.3u
*     fingers of the same kind, so each tail's ratio is its finger count over 4.
*   Stage 1, xm1, xm2 3u/0.13u (3 fingers), tail xmt1 24u/0.3u (x2, 0.2 mA nominal), loads xr1,
*     xr2 rppd 1u x 10u (about 2.66 kohm at tt: 260 ohm a square and the end resistance that
*     the 1u x 2.4u's 687 ohm implies): the input pair keeps the old pair's size, so the tank
*     sees what it saw (cin below); its tail is a quarter of the old pair's 0.8 mA, so it steers at
*     a lower overdrive. AM gain of this stage alone 0.56 at slow, 0.2 V (0.50 at tt): it does
*     not limit at that swing, and wider it loads the tank: 4u/0.13u gave AM 0.049 against 0.065
*     for the chain at slow, 0.2 V, but 9.2 fF against 7.6 fF per side. In a three-stage chain
*     (this stage, a 12u/0.13u pair with a x10 tail and 1u x 3u loads, the output stage) the
*     tail at the same I*R: x1.5 (0.15 mA, 1u x 13u) gave 0.101 (tt, 0.23 V), x2.5 (1u x 8u)
*     0.097, x2 (1u x 10u) 0.095, x4 (0.4 mA, 1u x 5u) 0.106 with 7.8 fF: x2 kept.
*   Stage 2, xm3, xm4 6u/0.13u (3 fingers), tail xmt2 48u/0.3u (x4, 0.4 mA), loads xr3, xr4
*     rppd 1u x 5u (about 1.36 kohm): twice stage 1, about the same I*R (0.54 V step) and current
*     density, so that stage 1's load (about 10 fF a side, an estimate) keeps its RC near 25 ps.
*   Stage 3, xm5, xm6 12u/0.13u (6 fingers), tail xmt3 96u/0.3u (x8, 0.8 mA), loads xr5, xr6
*     rppd 1u x 2.4u (687 ohm tt): the old buffer's first stage, now behind two; it drives the
*     output pair's gates (about 40 fF a side with route, an estimate). x7 with 1u x 2.8u:
*     AM 0.061 against 0.065 (slow, 0.2 V) and 7 mV less output swing; x8 kept.
*   Stage 4, xm7, xm8 28u/0.13u (14 fingers), tail xmt4 360u/0.3u (x30, 3.0 mA nominal, 2.7 mA
*     at tt), loads xr7, xr8 rppd 6u x 5.4u (245 ohm tt): the old output stage, sized for the
*     swing into 100 fF (its sweeps: a 2.67 mA square into 245 ohm and about 225 fF a side, wRC
*     about 1.1; at slow and 0.5 V per side a 16u pair gave 0.390 V against 0.441 V for 24u
*     with a x36 tail, 32u 5 mV more than 28u, 48u 5 mV less than 32u; 6u x 3.2u loads were
*     short of swing, failure note "cml_buf: first cut short of swing"). Its tail's drain sits
*     at 0.19 V at slow, 0.27 V at tt, 0.35 V at fast (AM deck, average): wider (40u) it limited
*     no better at slow (AM gain 0.216 against 0.220 in a three-stage chain) and loads stage 3
*     more.
* Estimated wire loads (0.15 fF/um): inp, inn from the tank 15 um each (2.25 fF); an, ap and bp,
*   bn between the small stages 5 um (0.75 fF); cn, cp to the output pair's gates 10 um (1.5 fF);
*   outp, outn from the drains to the output port 20 um (3 fF). The route beyond the port
*   belongs to the 100 fF load.
*
* Measured:
*   AM suppression (AM deck), dB, at 0.20 / 0.23 / 0.30 V peak per side:
*     tt    28.7 / 32.6 / 41.3     output swing 0.544 / 0.548 / 0.552 V    cin 7.89 / 7.76 / 7.47 fF
*     slow  23.8 / 27.5 / 35.7     output swing 0.505 / 0.511 / 0.517 V    cin 7.60 / 7.50 / 7.25 fF
*     fast  31.2 / 35.2 / 44.3     output swing 0.559 / 0.562 / 0.566 V    cin 8.22 / 8.07 / 7.74 fF
*     the two-stage buffer before it: 5.4 dB at tt, 0.23 V (swing 0.428 V, cin 7.69 fF).
*     AM to PM: the delay moves by 3.6 to 5.8 ps per unit relative change of the input
*     amplitude; with the tank's AM (about 1.4 % at 100 MHz) that is about 0.07 ps, a phase
*     sideband near -63 dBc.
*   Block deck (the real tank at the loop's band, bias_beta; swing = differential peak, cin per
*   side at the tank's frequency):
*     corner  vin V/side  swing V  delay ps  edge ps  out cm V  idd mA  cin fF  rin kohm
*     tt      0.235       0.551    117.9     65.2     0.869     4.04    7.75    57.3
*     slow    0.247       0.565    125.1     67.0     0.780     4.01    7.60    55.1
*     fast    0.234       0.535    112.5     63.6     0.954     4.15    7.97    60.1
*     the two-stage buffer before it: swing 0.434, 0.410, 0.440 V; cin 7.69, 7.45, 7.94 fF;
*     idd 3.39, 3.31, 3.50 mA (tt, slow, fast). Duty cycle 50.0 % by symmetry.
*   Power: idd is the vdd pin, 4.85 mW at tt (4.57 slow, 5.23 fast), 0.78 mW more than the
*     two-stage buffer at tt; the 0.1 mA reference comes from bias_beta on top.
*   Reference spur at the output (spur runs), dBc: total (AM part, phase part)
*     corner  free period  this buffer               the two-stage buffer      the tank's AM part
*     tt      312.478 ps   -52.8 (-74.3, -53.4)      -44.4 (-48.0, -53.3)      -43.1
*     slow    312.482 ps   -52.3 (-68.9, -53.0)      -42.0 (-44.1, -52.3)      -40.8
*     fast    312.477 ps   -53.3 (-76.4, -53.9)      -45.8 (-50.2, -53.7)      -44.5
*     Over 16 periods from 32 ns, with the start's drift in them: -52.9, -45.2, -52.4 (this
*     buffer), -45.8, -38.4, -43.6 (the two-stage). The phase part is the tank's and moves with
*     its tuning: at the DAC's code alone (free period 312.493, 312.513, 312.495 ps) this buffer
*     read -55.7, -48.6, -58.8 dBc with amplitude parts -72.7, -66.9, -74.1.
* Device voltages: the input pair's gates ride on the tank; at 0.3 V peak per side (AM deck,
*   every corner) its |Vgs| is at most 0.97 V, |Vgd| 0.83 V, |Vds| 0.69 V (slow); the other
*   stages stay between the rails, within vdd (every device within the 1.65 V rating; the
*   loop's device_voltage takes them over its locked periods). Mismatch was not simulated.
*
* Transistors: 13 MOSFETs (1 diode, 4 tails, 8 in the four pairs), 8 rppd.
.subckt cml_buf inp inn outp outn ibias vdd vss
* bias diode and the four tails (x2, x4, x8, x30)
xmd ibias ibias vss vss sg13_lv_nmos w=12u l=0.3u ng=4
xmt1 t1 ibias vss vss sg13_lv_nmos w=24u l=0.3u ng=8
xmt2 t2 ibias vss vss sg13_lv_nmos w=48u l=0.3u ng=16
xmt3 t3 ibias vss vss sg13_lv_nmos w=96u l=0.3u ng=32
xmt4 t4 ibias vss vss sg13_lv_nmos w=360u l=0.3u ng=120
* stage 1: small input pair on the tank
xm1 an inp t1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xm2 ap inn t1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xr1 vdd an vss rppd w=1u l=10u b=0
xr2 vdd ap vss rppd w=1u l=10u b=0
* stage 2
xm3 bp an t2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xm4 bn ap t2 vss sg13_lv_nmos w=6u l=0.13u ng=3
xr3 vdd bp vss rppd w=1u l=5u b=0
xr4 vdd bn vss rppd w=1u l=5u b=0
* stage 3
xm5 cn bp t3 vss sg13_lv_nmos w=12u l=0.13u ng=6
xm6 cp bn t3 vss sg13_lv_nmos w=12u l=0.13u ng=6
xr5 vdd cn vss rppd w=1u l=2.4u b=0
xr6 vdd cp vss rppd w=1u l=2.4u b=0
* stage 4: output pair into the 100 fF differential load
xm7 outn cp t4 vss sg13_lv_nmos w=28u l=0.13u ng=14
xm8 outp cn t4 vss sg13_lv_nmos w=28u l=0.13u ng=14
xr7 vdd outp vss rppd w=6u l=5.4u b=0
xr8 vdd outn vss rppd w=6u l=5.4u b=0
* estimated wire loads
cw_inp inp vss 2.25f
cw_inn inn vss 2.25f
cw_an an vss 0.75f
cw_ap ap vss 0.75f
cw_bp bp vss 0.75f
cw_bn bn vss 0.75f
cw_cn cn vss 1.5f
cw_cp cp vss 1.5f
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends cml_buf
