* inj_pulse -- injection pulse generator: one narrow pulse on the switch gate d_inj after each rising ref edge
*
* Topology
*   Delay: four equal stages, each a small RC that a restoring pair reads and drives on:
*     ref --rhigh 1.09 kohm--> r1 (PMOS capacitor, 345 fF) -> sense inverter -> q1 -> driver -> d1
*     d1  --rhigh--> r2 (PMOS capacitor) -> sense -> q2 -> driver -> d2
*     d2  --rhigh--> r3 (PMOS capacitor) -> sense -> q3 -> driver -> d3
*     d3  --rhigh--> r4 (PMOS capacitor) -> sense -> s1 -> i2 -> s2
*     s2 -> i3 -> s3 -> i4 -> s4 -> i5 -> a                      (the taper, as before)
*   At each rising ref edge r1..r4 and d1..d3 rise, q1..q3 and s1 fall, s2 rises, s3 falls,
*   s4 rises, a falls. Each RC node is driven from a rail-to-rail edge, so it crosses vdd/2 at
*   vdd/(2 tau), about 1.25 V/ns at tt (tau about 0.5 ns), six times the single 2.6 ns RC's
*   0.21 V/ns that this block had; every sense output crosses at 7 to 9 V/ns and every driver
*   output at 16 V/ns (no node that decides the instant moves slower than 1.2 V/ns). The
*   timing noise of a stage is its RC node's kT/C-like noise over that slope plus the sense
*   inverter's channel noise while its input crosses, both falling with the slope, and the
*   stages add in rms. Every node settles to a rail within the half period: the last, r4,
*   is within 0.1 % of vdd 1.0 ns after its rising crossing and within 0.1 % of 0 V 2.9 ns
*   after its falling one, 4.1 ns after the falling ref edge at tt (4.3 ns at slow); what is
*   left at the next edge decays further before r4's own edge and moves the delay by far less
*   than 0.01 ps. No state is carried from one edge to the next and no initial condition is
*   needed.
*   s4 --rppd 49 ohm--> s4r;  NOR2(s4r on the NMOS, s4 on the PMOS, enb) -> x1 -> i6 -> b
*                                                                   the delayed, gated edge
*   output NOR2(a, b): pulse = not a and not b
*        vdd --P(b)--o1--P(a)-- pulse --N(a)||N(b)-- vss
*   At rest (ref low) a = 1, b = 0: N(a) holds pulse low. At the rising ref edge a falls and P(a)
*   pulls pulse up through P(b); one NOR2 + inverter later b rises, P(b) opens and N(b) pulls
*   pulse down. The pulse is formed at the output stage itself from two edges, so no narrow
*   pulse has to travel through a chain of gates (the failure note on pulse swallowing).
*   The small resistor into the NOR2's NMOS gate puts an RC (resistor and gate oxide, not MOS
*   drive) into the a-to-b delay, which narrows the width's spread over the corners (the
*   failure note on width spread).
*   At the falling ref edge a rises first (N(a) holds pulse low), then b falls: no pulse.
*   en enters through its own inverter (enb). With en low x1 is held low, so b stays high:
*   P(b) is open and N(b) holds pulse low whatever a does. Both states that en forces are rest
*   states of x1 and b, so en may change at any time except during the 45 ps of a pulse; the
*   deck drops it 40 ps after a ref edge (no pulse in that period).
*   The pulse former (from s2 on: i3 to i6, both NOR2s, the 49 ohm width resistor) is the
*   previous block's, with four sizes changed (below) so that x1 settles within a half period
*   and en's edge does not lift the pulse.
*
* Why this delay spreads little over the corners
*   A delay of MOS stages alone moves x1.4 at slow and x0.75 at fast; an RC of rppd and MIM
*   x1.23 and x0.80. Here each stage's RC is a rhigh into a MOS gate capacitor: rhigh's
*   negative temperature coefficient nearly cancels its wcs sheet at 105 C (+3.4 % at slow
*   against rppd's +11.5 %; -11.7 % at fast), and the gate capacitor moves against the MIM's
*   corners (-4 to -9 % at slow over the rising half swing, +4 to +8 % at fast; MIM +-10 %),
*   so each RC product is 1 to 5 % under tt at slow and 5 to 9 % under at fast. About two
*   thirds of the delay is RC (1.27 of 1.95 ns at tt), the rest the sense, driver and taper
*   delays (slow x1.11 and fast x0.86 in all).
*
* Ports (in order)
*   ref    in   100 MHz reference, rail to rail; loads the source with the first stage's RC
*               (1.1 kohm in series with about 380 fF: at most 1.05 mA at the edge, decaying
*               with the stage's 0.5 ns; about 0.46 pC an edge) and no gate
*   en     in   injection enable from the logic (standard-cell edges); one 0.5u/1u inverter
*   pulse  out  osc_core's inj: the injection switch gate (sg13_lv_nmos 240u/0.13u ng=120,
*               about 290 fF at tt, 270 slow, 313 fast, as osc_core's deck measures it) plus
*               its route
*   vdd, vss    supply
*
* Sizes and why (all l = 0.13u unless given; fingers about 4 um)
*   xr1..xr4 rhigh w=4u l=3.02u: 1088 ohm tt, 1125 slow, 961 fast (operating-point check of the
*     kit's model). rhigh rather than rppd for its corner spread (above). l is the delay knob,
*     set at tt with this deck: 3.0u 1.943 ns, 3.05u 1.964 ns, 3.02u the chosen (figures
*     below). w=4u keeps the heads' resistance (2 x 20 ohm) and the width's tolerance small.
*   xc1..xc4 PMOS capacitors 28u x 1u ng=4 (gate on r1..r4; drain, source and bulk at vdd):
*     345 fF at 0 V, 329 fF at vdd/2 (tt): inverted over the whole rising half swing, the part
*     that sets the stage's delay, so nearly linear there; the overlaps of l=1u are a small
*     part of it and its channel, in series with the gate, is short. The size is the noise
*     knob: each stage's kT/C-like noise over the slope falls with C at a fixed tau; with half
*     the capacitor (14u, R twice) the part's white noise was 0.374 ps rms per pulse, with this
*     one 0.287 ps (both estimates, budget/sims.py at tt), for 68 uA more supply current
*     (each RC charged from vdd through a driver once a period).
*   xns/xps1..4 sense 6u/12u: trip point near vdd/2 (0.52 vdd); wide, for gm while its input
*     crosses: its channel noise over the slope is as large as the RC's (the NMOS's: 0.09 to
*     0.11 ps a stage for 4u/8u with the 14u capacitor, 0.08 to 0.09 ps for 6u/12u with this
*     one). Its gate (about 30 fF) is part of the stage's capacitance.
*   xndr/xpdr1..3 driver 5u/12u: drive the next 1.1 kohm from a rail; on resistance of the
*     PMOS, which drives every rising edge, 176 ohm tt (236 slow, 123 fast), of the NMOS
*     130 ohm: its channel noise adds like that of a resistor in series with R, and its spread
*     is a small part of the RC. Its 17u of gate is the sense's load (q1..q3 at 7 V/ns).
*   xnc/xpc (i2) 1.5u/4u: the last stage's driver, as before: s2 into i3's 44u.
*   i3 32u/12u, i4 24u/128u, i5 192u/64u: a taper from s2 to node a, which drives P(a) (512u)
*     and, through s4, the NOR2: each stage strong on the edge that fires the pulse (i3 NMOS,
*     i4 PMOS, i5 NMOS), weak on the other (unchanged).
*   xrg rppd 3u x 0.3u (49 ohm tt, 50.5 slow, 47.9 fast): with the NOR2's 104u NMOS gate an
*     RC of a few ps, spread over the slow gate edge; it adds about 10 ps to the width that
*     moves with R only (the failure note on width spread; unchanged).
*   NOR2 (s4r, enb): PMOS xpg1/xpg2 12u + 12u in series (x1 rises only at the falling ref
*     edge, into about 0.8 pF of i6's gates, an estimate; the previous 4u + 4u took more than
*     the 5 ns half period at slow, x1 at 0.67 V at the next rising edge; 12u + 12u bring it
*     within 2 % of vdd 2.7 ns (tt) and 3.4 ns (slow) after the falling edge). NMOS on s4r
*     xng1 104u (x1 falls, which starts b: the width knob; 96u gave 44.2 / 57.3 / 35.7 ps
*     tt / slow / fast, 104u 43.4 / 55.7 / 35.3). NMOS on enb xng2 2u (was 0.5u): holds x1
*     low with en low and takes it under 0.1 vdd 1.2 ns (tt) and 1.6 ns (slow) after en falls;
*     with 0.5u x1 was still at 0.6 V 2 ns after en fell, and b, half risen when a fell,
*     lifted the pulse by 0.066 V at slow (a prototype with the 4u NOR2 PMOS).
*   i6 xnh/xph 32u/320u: b must rise sharply (it ends the pulse) into 512u + 128u of gate.
*   Output: xpo1 (gate b) and xpo2 (gate a) 512u each, in series, about 256u of PMOS: the
*     pulse must rise within a 44 ps pulse into about 300 fF plus the output drains (the
*     failure note on the switch load). xnob 128u pulls the pulse down when b rises. xnoa 4u
*     (was 1u) holds pulse low at rest and with en low: b's rise after en falls couples into
*     pulse through xnob's gate-drain overlap before xnob turns on (1u: 0.053 V off peak at
*     tt, 4u 0.033 V).
* Estimated wire loads (0.15 fF/um): r1..r4 10 um each (1.5 fF: resistor head to capacitor and
*   sense gate), d1..d3 10 um each (1.5 fF: driver to the next resistor), a 40 um and b 40 um
*   (6 fF each, the nets spread over the 128-finger output devices); q1..q3 (5 um, under
*   1 fF beside 17u of driver gate) left out. The route from pulse to the switch gate,
*   cw_pulse, belongs to the level above (the block's deck: 60 um, 9 fF).
*
* Transistors: 38 MOSFETs (en inverter 2; four delay stages of a PMOS capacitor, a sense
*   inverter and a driver inverter, 20; taper i3..i5 6; NOR2 4; b inverter 2; output 4),
*   of which 4 are capacitors; 4 rhigh, 1 rppd; no MIM.
*
* Measured (schematic; the block's deck through benches/ngrun.py, run folders
*   build/run/inj_pulse.tt, .slow, .fast: ref 100 MHz from 50 ohm with 40 ps edges, en from
*   1 kohm with 30 ps edges; load the real osc_core at band 16, vtune 0.6 V through 40 kohm
*   with 20 pF, ibias 100 uA, coil_pi with its centre tap at vdd, 35 fF of tank wire a side,
*   the tank kicked as in osc_core's deck, plus 9 fF on pulse; inj_pulse from its operating
*   point, second period measured):
*   corner  delay ns  width ps  peak V (/vdd)   fall peak V  off peak V  idd uA  resid %
*   tt      1.952     43.4      1.121 (0.934)   0.016        0.033       738     16.0
*   slow    2.165     55.7      1.026 (0.900)   0.014        0.031       660     38.2
*   fast    1.684     35.3      1.217 (0.966)   0.018        0.035       836      9.2
*   The previous block (one 2.6 ns RC of rppd and MIM into a long-channel inverter), same deck
*   with its rc preset: 1.933 / 2.296 / 1.637 ns, 44.0 / 56.2 / 35.6 ps, off peak 0.041 /
*   0.028 / 0.040 V, 656 / 576 / 750 uA (tt / slow / fast).
*   Margins to the contract: delay 2.7 % over 1.9 ns and 2.4 % under 2.0 ns at tt, 9.8 % under
*   2.4 ns (slow), 12 % over 1.5 ns (fast); width 8.5 % over 40 ps and 7.6 % under 47 ps at tt,
*   7.1 % under 60 ps (slow), 26 % over 28 ps (fast); peak 5.9 % over 0.85 vdd (slow). The
*   supply current is 82 uA (0.10 mW) above the previous block's at tt: three of the four RCs
*   charged from vdd (the first from ref) and the sense inverters' crossing currents.
*   delay: ref 50 % rise to pulse 50 % rise; width at vdd/2; peak the largest pulse voltage;
*   fall peak the largest after the falling ref edge (coupling, no pulse); off peak the
*   largest over a whole period with en low (both ref edges); idd the mean vdd current over a
*   period with en high (the gates of the wide output stage and its drivers dominate it: the
*   switch's own gate charge is about 35 uA of it); resid |v(outp)-v(outn)| at the pulse's
*   falling half-swing crossing over the tank's differential peak before it. resid depends on
*   where the pulse lands in the tank's cycle (the tank runs free here, at 3.16 GHz tt), so
*   it is a sample, not a corner figure.
*   The first period's delay is the second's within 0.3 ps at every corner (the tank's phase
*   under the pulse makes the difference). No initial condition or .nodeset is needed: the
*   operating point with ref low is the rest state (r1..r4 low, a high, b low, pulse low).
*   The injection instant's timing noise (estimates, schematic, tt; budget/sims.py part 4,
*   run folder build/injx/tt): 0.298 ps rms white per pulse and 0.080 ps of flicker, against
*   1.296 and 0.320 ps for the previous block (docs/failures/inj_pulse-slow-edge.md).
.subckt inj_pulse ref en pulse vdd vss
* en input inverter
xne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpe enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* delay stage 1: ref --rhigh--> r1 (PMOS capacitor), sense q1, driver d1
xr1 ref r1 vss rhigh w=4u l=3.02u b=0
xc1 vdd r1 vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xns1 q1 r1 vss vss sg13_lv_nmos w=6u l=0.13u
xps1 q1 r1 vdd vdd sg13_lv_pmos w=12u l=0.13u
xndr1 d1 q1 vss vss sg13_lv_nmos w=5u l=0.13u
xpdr1 d1 q1 vdd vdd sg13_lv_pmos w=12u l=0.13u
* delay stage 2
xr2 d1 r2 vss rhigh w=4u l=3.02u b=0
xc2 vdd r2 vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xns2 q2 r2 vss vss sg13_lv_nmos w=6u l=0.13u
xps2 q2 r2 vdd vdd sg13_lv_pmos w=12u l=0.13u
xndr2 d2 q2 vss vss sg13_lv_nmos w=5u l=0.13u
xpdr2 d2 q2 vdd vdd sg13_lv_pmos w=12u l=0.13u
* delay stage 3
xr3 d2 r3 vss rhigh w=4u l=3.02u b=0
xc3 vdd r3 vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xns3 q3 r3 vss vss sg13_lv_nmos w=6u l=0.13u
xps3 q3 r3 vdd vdd sg13_lv_pmos w=12u l=0.13u
xndr3 d3 q3 vss vss sg13_lv_nmos w=5u l=0.13u
xpdr3 d3 q3 vdd vdd sg13_lv_pmos w=12u l=0.13u
* delay stage 4: its sense s1 and driver s2 start the taper
xr4 d3 r4 vss rhigh w=4u l=3.02u b=0
xc4 vdd r4 vdd vdd sg13_lv_pmos w=28u l=1u ng=4
xns4 s1 r4 vss vss sg13_lv_nmos w=6u l=0.13u
xps4 s1 r4 vdd vdd sg13_lv_pmos w=12u l=0.13u
xnc s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpc s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u
* taper to a
xnd s3 s2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xpd s3 s2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xne4 s4 s3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xpe4 s4 s3 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16
xnf a s4 vss vss sg13_lv_nmos w=192u l=0.13u ng=24
xpf a s4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=12
* NOR2(s4 through xrg, enb) -> x1, then b = not x1
xrg s4 s4r vss rppd w=3u l=0.3u b=0
xpg1 g1 enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xpg2 x1 s4 g1 vdd sg13_lv_pmos w=12u l=0.13u ng=3
xng1 x1 s4r vss vss sg13_lv_nmos w=104u l=0.13u ng=24
xng2 x1 enb vss vss sg13_lv_nmos w=2u l=0.13u
xnh b x1 vss vss sg13_lv_nmos w=32u l=0.13u ng=4
xph b x1 vdd vdd sg13_lv_pmos w=320u l=0.13u ng=80
* output NOR2(a, b)
xpo1 o1 b vdd vdd sg13_lv_pmos w=512u l=0.13u ng=128
xpo2 pulse a o1 vdd sg13_lv_pmos w=512u l=0.13u ng=128
xnoa pulse a vss vss sg13_lv_nmos w=4u l=0.13u
xnob pulse b vss vss sg13_lv_nmos w=128u l=0.13u ng=32
* estimated wire loads
cw_r1 r1 vss 1.5f
cw_r2 r2 vss 1.5f
cw_r3 r3 vss 1.5f
cw_r4 r4 vss 1.5f
cw_d1 d1 vss 1.5f
cw_d2 d2 vss 1.5f
cw_d3 d3 vss 1.5f
cw_a a vss 6f
cw_b b vss 6f
.ends inj_pulse
