* cml_buf -- two-stage CML buffer from the 3.2 GHz tank to the ADC's sampling clock
*
* Topology: a small input pair (xm1, xm2) with rppd loads drives a wide output pair (xm3, xm4)
* with rppd loads; both tails mirror the ibias diode (x8 and x30). The gates of the input pair
* hang directly on the LC tank (common mode vdd, no coupling capacitor): its source node t1
* sits 0.2 to 0.5 V above vss, so the pair steers nearly all its tail with any tank swing
* of 0.4 V peak per side or more; the small pair keeps the tank's load to about 7 fF per side.
* No loop, no latch: the block has a single operating point and needs no start condition.
*
*        vdd --xr1--an   vdd --xr2--ap          vdd --xr4--outp  vdd --xr3--outn
*   inp -> xm1 (drain an)   inn -> xm2 (drain ap)   an -> xm4 (drain outp)  ap -> xm3 (drain outn)
*   sources of xm1, xm2: t1 = drain of tail xmt1;   sources of xm3, xm4: t2 = drain of tail xmt2
*   ibias -> diode xmd, gate of xmt1 and xmt2
*   an = inverted inp (stage 1); outp = non-inverted inp (two inversions).
*
* Ports (in order):
*   inp, inn   in   tank outputs (osc_core outp, outn), common mode vdd, 0.5 to 0.7 V peak per
*                   side, sine, 3.2 GHz
*   outp, outn out  differential CML clock into 100 fF between outp and outn (the ADC's
*                   sampling-clock input with its route); outp is in phase with inp
*   ibias      in   reference current from bias_beta (100 uA typical) into the diode xmd
*   vdd, vss        supply
*
* Sizes (sweeps: development runs of the deck "cml_buf characterisation", 0.5 V peak per side
* at 3.2 GHz, slow corner unless noted):
*   xmd 12u/0.3u (4 fingers): 100 uA at 0.44 V gate (tt; 0.45 V slow, 0.41 V fast), leaving
*     about 0.7 V for the bias source's PMOS. Twice the 6u diode of div_cml2 so that the tails
*     (same 3u fingers) have a lower Vdsat: their drains sit at only 0.2 to 0.37 V on average
*     (the stage-2 pair's Vgs eats the rest); +11 mV output swing at slow against a 6u diode.
*   xmt1 96u/0.3u (32 fingers): ratio 8, 0.8 mA nominal; it gives 0.77 mA (tt), 0.71 mA
*     (slow), 0.82 mA (fast), its drain averaging 0.37 V at tt.
*   xmt2 360u/0.3u (120 fingers): ratio 30, 3.0 mA nominal; it gives 2.67 mA (tt), 2.45 mA
*     (slow, drain averaging 0.19 V), 2.88 mA (fast). Currents from the output common-mode
*     drop and the load resistance below.
*   xm1, xm2 3u/0.13u (3 fingers): the tank's 1 V differential peak switches the 0.8 mA
*     completely; small, for the input capacitance (7.0 to 7.5 fF per side with the 2.25 fF
*     route). 2u pairs gave 5.6 fF but 0.04 V less output swing at slow (0.467 V against
*     0.508 V with a 32u stage 2).
*   xr1, xr2 rppd w 1u l 2.4u (687 ohm tt, 754 slow, 624 fast): 0.77 mA x 687 ohm = 0.53 V
*     step at the stage-2 gates; at 3.2 GHz ap, an swing 0.69 to 1.17 V (tt), 0.62 to 1.10 V
*     (slow), with about 40 fF (estimate) of stage-2 gate and route on each.
*   xm3, xm4 28u/0.13u (14 fingers): about 100 uA/um when on with the whole tail. 16u needs
*     a large vgs, which left the tail drain at 0.23 V at balance (first cut); with a x36 tail
*     and 6u x 4.0u loads 16u gave 0.390 V at slow against 0.441 V for 24u. Against 28u, 32u
*     gave only +5 mV (x36, 6u x 4.6u), and 48u lost 5 mV against 32u (its gate load slows
*     stage 1).
*   xr3, xr4 rppd w 6u l 5.4u (245 ohm tt, 272 slow, 221 fast): full steering gives a
*     differential square of 2.67 mA x 245 ohm = 0.65 V peak; with about 225 fF per side (the
*     100 fF differential load counts 200 fF per side, plus drains and route) wRC is about 1.1
*     and the fundamental about 1.27 x 0.65 / 1.49 = 0.56 V, as measured (0.55 V). The first
*     cut, 6u x 3.2u with 3 mA, gave 0.32 V (failure note "cml_buf: first cut short of
*     swing"). Larger R at less current is cheaper than the reverse: x30 with 6u x 5.4u
*     gave 0.513 V at 3.16 mA, x36 with 6u x 4.6u and a 32u pair 0.537 V at 3.61 mA (slow).
* Estimated wire loads (0.15 fF/um): inp, inn from the tank 15 um each (2.25 fF); ap, an to the
*   stage-2 gates 10 um (1.5 fF); outp, outn from the drains to the output port 20 um (3 fF).
*   The route beyond the port belongs to the 100 fF load.
*
* Measured (schematic, deck "cml_buf characterisation": 3.2 GHz, 0.5 V peak per side at vdd
* common mode through 100 ohm per side, 100 fF between outp and outn; swing = differential
* peak, gain = output over input differential fundamental, edge = 20-80 % rise, cin and rin
* per side at 3.2 GHz):
*   corner  swing V  gain   duty %  delay ps  edge ps  out cm V  idd mA  cin fF  rin
*   tt      0.550        0.546  50.0   61.7      63.1     0.872     3.44    7.22     136 kohm
*   slow    0.513        0.506  50.0   66.3      64.7     0.807     3.16    7.04     139 kohm
*   fast    0.564        0.565  50.0   58.3      61.1     0.943     3.70    7.46     130 kohm
*   idd is the vdd pin (4.1 mW at tt, 3.6 mW slow, 4.7 mW fast); the 0.1 mA reference comes
*   from bias_beta on top. The gain is below 1 because the input is the large tank swing and
*   the buffer limits.
* Over 0.4 to 0.7 V peak per side and 2.9 to 3.5 GHz the swing stays between 0.456 V (slow,
*   0.4 V, 3.5 GHz) and 0.603 V (fast, 0.7 V, 2.9 GHz): table in the header of that deck.
* Duty cycle: 50.0 % by symmetry in these runs; a 20 mV differential offset of the input (common
*   modes vdd +- 10 mV) moves it to 50.8 % (tt). Mismatch was not simulated.
* Gate stress: the input pair sees vgs up to 1.28 V (tt, 0.5 V peak) and 1.48 V (slow, 0.7 V
*   peak), vgd up to 1.24 V, as for any gate on this tank; the output pair stays below 0.9 V.
*
* Transistors: 7 MOSFETs (1 diode, 2 tails, 2 input pair, 2 output pair), 4 rppd.
.subckt cml_buf inp inn outp outn ibias vdd vss
* bias diode and the two tails (x8, x30)
xmd ibias ibias vss vss sg13_lv_nmos w=12u l=0.3u ng=4
xmt1 t1 ibias vss vss sg13_lv_nmos w=96u l=0.3u ng=32
xmt2 t2 ibias vss vss sg13_lv_nmos w=360u l=0.3u ng=120
* stage 1: small input pair on the tank
xm1 an inp t1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xm2 ap inn t1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xr1 vdd an vss rppd w=1u l=2.4u b=0
xr2 vdd ap vss rppd w=1u l=2.4u b=0
* stage 2: output pair into the 100 fF differential load
xm3 outn ap t2 vss sg13_lv_nmos w=28u l=0.13u ng=14
xm4 outp an t2 vss sg13_lv_nmos w=28u l=0.13u ng=14
xr3 vdd outp vss rppd w=6u l=5.4u b=0
xr4 vdd outn vss rppd w=6u l=5.4u b=0
* estimated wire loads
cw_inp inp vss 2.25f
cw_inn inn vss 2.25f
cw_ap ap vss 1.5f
cw_an an vss 1.5f
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends cml_buf
