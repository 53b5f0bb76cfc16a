* div_cml2 -- CML master-slave divide-by-2, 3.2 GHz tank in, 1.6 GHz differential out
*
* Topology: two CML latches in a loop (master, slave), each a clock pair (mc*) switching the
* latch's tail current between a track pair (tracks its data input) and a cross-coupled latch
* pair (holds), with rppd loads. The master tracks the slave's inverted output while inp is
* high; the slave tracks the master while inn is high. Both tails mirror the ibias diode (x4).
* The clock gates hang directly on the LC tank (common mode vdd, no coupling capacitor): the
* clock transistors are deep in triode when on, so the stack above them sees a near-ideal switch.
*
* Ports (in order):
*   inp, inn   in   tank outputs, common mode vdd, 0.4 to 0.6 V peak per side, sine
*   outp, outn out  1.6 GHz differential CML output (slave latch), drives cml2cmos
*   ibias      in   reference current from bias_beta (100 uA typical) into the diode xmd
*   vdd, vss        supply
*
* Sizes:
*   xmd 6u/0.3u (2 fingers): 100 uA at 0.50 V gate (tt; 0.53 V slow, 0.47 V fast), leaving
*     about 0.6 V for the bias source's PMOS; L 0.3u, above minimum, for the tails' output
*     resistance.
*   xmt1, xmt2 24u/0.3u (8 fingers): ratio 4 to xmd, 400 uA per latch nominal; their drains sit
*     0.2 to 0.3 V below the diode's, so they give about 0.36 mA each (0.72 mA both, tt).
*     Vdsat 0.19 V at tt; wide so that the tail keeps the stack's headroom.
*   xmc1..xmc4 2u/0.13u (2 fingers): on with vgs near 1 V, they switch 0.36 mA with about 0.1 V
*     drop; each input drives two of them, which with the input route gives about 9 fF per
*     side (budget 15 fF).
*   xm1..xm8 16u/0.13u (8 fingers): about 5.5 uA/um at balance, gm/Id near 15, so the latch
*     pair's gm*R is about 1.7 at half current and near 3 with the whole tail: the latch holds
*     statically (it divides down to 0.3 GHz). Their capacitance also sets the self-oscillation
*     (inputs held at vdd) near 1.9 GHz, so that 2.9 to 3.5 GHz lies near the bottom of the
*     sensitivity curve (least input 2 x f_self): 8u pairs self-oscillated at 3.1 GHz and
*     needed 0.25 V at 2.9 GHz (docs/failures/div_cml2-self-oscillation.md).
*   xr1..xr4 rppd w 1u l 4.8u (1.3 kohm): 0.36 mA x 1.3 kohm = 0.47 V full steering; at
*     1.6 GHz the differential peak is about 0.4 V around a common mode near 0.96 V, and the
*     low level (0.70 V at slow) keeps the on-side pair devices (source near 0.45 V) out of
*     deep triode. 1 kohm-class loads keep the block tolerant of the next stage's load (with
*     30 fF per output the self-oscillation moves only from 1.86 to 1.67 GHz at tt).
* Estimated wire loads (0.15 fF/um): inp, inn 15 um each (2.25 fF); master outputs mp, mn to
*   the slave's track gates 15 um (2.25 fF); slave outputs outp, outn to the master's track
*   gates and the output port 20 um (3 fF).
*
* Measured (schematic, benches/blocks/div_cml2.sp: its tank stand-in, a 3.2 GHz sine at the
* drawn oscillator core's swing with bias_beta's temperature-compensated current, 207.7 mV (tt),
* 176.6 mV (slow), 243.1 mV (fast) peak per side, through half the tank's resistance at
* resonance (233.5, 233, 230 ohm); the real bias_beta into ibias; loaded by cml2cmos (its 2u/4u
* first stage), whose clk1.6 carries the first div_tspc2's clk, the routes and edge_gen_div's
* first clock inverter as in the level above; hand runs, 2026-12-22, python3 benches/ngrun.py
* benches/blocks/div_cml2.sp --corner C, build/run/div_C):
*   corner  fout GHz  swing mV (diff peak)  out cm mV  idd mA  cin fF per side
*   tt      1.600     317.1                 966.3      0.712   9.23
*   slow    1.600     279.8                 918.3      0.612   8.88
*   fast    1.600     349.6                 1015.2     0.828   9.61
*   idd is the vdd pin; the 0.1 mA reference comes from bias_beta on top. The deck's header
*   gives the same runs with cml2cmos's earlier first stage and with the earlier stand-in.
* Divide range, least input and self-oscillation: table in the header of
*   benches/blocks/div_cml2.sp (development sweeps of that deck, with the earlier stand-in).
*   In short, with 0.4 V peak per side it divides from 0.3 to 6.5 GHz (tt), 0.4 to 6.0 GHz (slow), 0.3 to 6.5 GHz (fast);
*   it needs at most 88 mV peak per side from 2.9 to 3.5 GHz; it self-oscillates at 1.96 GHz
*   (tt), 1.85 GHz (slow), 2.05 GHz (fast) with both inputs held at vdd.
* From the earlier stand-in only (0.5 V peak per side through 100 ohm, an ideal 100 uA; not
*   rerun with the present one): output crossings follow input crossings by 75 ps (tt), 80 ps
*   (slow), 72 ps (fast); output duty cycle 49.8 %. Clock gates see vgs up to 1.39 V (tt, 0.5 V
*   peak) and 1.50 V (slow, 0.6 V peak): above the 1.2 V supply, as for any gate on this tank.
*
* Transistors: 15 MOSFETs (1 diode, 2 tails, 4 clock, 8 pair), 4 rppd.
.subckt div_cml2 inp inn outp outn ibias vdd vss
* bias diode and the two tails (x4)
xmd ibias ibias vss vss sg13_lv_nmos w=6u l=0.3u ng=2
xmt1 tm ibias vss vss sg13_lv_nmos w=24u l=0.3u ng=8
xmt2 ts ibias vss vss sg13_lv_nmos w=24u l=0.3u ng=8
* master latch: tracks while inp is high, data = slave output inverted
xmc1 am inp tm vss sg13_lv_nmos w=2u l=0.13u ng=2
xmc2 bm inn tm vss sg13_lv_nmos w=2u l=0.13u ng=2
xm1 mp outp am vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 mn outn am vss sg13_lv_nmos w=16u l=0.13u ng=8
xm3 mp mn bm vss sg13_lv_nmos w=16u l=0.13u ng=8
xm4 mn mp bm vss sg13_lv_nmos w=16u l=0.13u ng=8
xr1 vdd mp vss rppd w=1u l=4.8u b=0
xr2 vdd mn vss rppd w=1u l=4.8u b=0
* slave latch: tracks while inn is high, data = master output
xmc3 as inn ts vss sg13_lv_nmos w=2u l=0.13u ng=2
xmc4 bs inp ts vss sg13_lv_nmos w=2u l=0.13u ng=2
xm5 outn mp as vss sg13_lv_nmos w=16u l=0.13u ng=8
xm6 outp mn as vss sg13_lv_nmos w=16u l=0.13u ng=8
xm7 outp outn bs vss sg13_lv_nmos w=16u l=0.13u ng=8
xm8 outn outp bs vss sg13_lv_nmos w=16u l=0.13u ng=8
xr3 vdd outp vss rppd w=1u l=4.8u b=0
xr4 vdd outn vss rppd w=1u l=4.8u b=0
* estimated wire loads
cw_inp inp vss 2.25f
cw_inn inn vss 2.25f
cw_mp mp vss 2.25f
cw_mn mn vss 2.25f
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends div_cml2
