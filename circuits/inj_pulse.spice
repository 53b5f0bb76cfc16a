* inj_pulse -- injection pulse generator: one narrow pulse on the switch gate d_inj after each rising ref edge
*
* Topology
*   ref --rppd 21.4 kohm--> rc --cap_cmim 122 fF--> vss   (RC delay, rises with ref; RC = 2.6 ns)
*   rc -> i1 -> s1 -> i2 -> s2 -> i3 -> s3 -> i4 -> s4 -> i5 -> a     restoring chain, 5 inverters,
*         (s1 falls, s2 rises, s3 falls, s4 rises, a falls at each rising ref edge)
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
*
* Ports (in order)
*   ref    in   100 MHz reference, rail to rail; loads the source with the RC (21 kohm in
*               series with 122 fF, at most 57 uA) and no gate
*   en     in   injection enable from the logic (standard-cell edges); one 0.5u/1u inverter
*   pulse  out  osc_core's inj: the injection switch gate (sg13_lv_nmos 240u/0.13u ng=120,
*               about 290 fF at tt, 270 slow, 313 fast, as osc_core's deck measures it) plus
*               its route
*   vdd, vss    supply
*
* Sizes and why (all l = 0.13u unless given; fingers about 4 um)
*   xr rppd w=1u l=83u (21.4 kohm tt, 23.9 slow, 19.1 fast, by an operating-point check of
*     the kit's model) and xc cap_cmim 9u x 9u (about 122 fF at 1.5 fF/um2): tau = 2.6 ns.
*     The delay is mostly the RC, so it moves with R and C (rppd +-10 %, MIM +-10 %) and less
*     with the MOS corner; rc does not settle in the 5 ns half period, which compresses the
*     spread (a larger RC starts from further away and crosses sooner). l set at tt with this
*     deck: 88u 1.99 ns, 81u 1.915 ns, 83u the chosen (figures below).
*   i1 xnb/xpb 1u/2u, l=0.26u: trip point near vdd/2 (the delay depends on it through the RC
*     slope, about 0.2 V/ns: 10 mV of trip is 50 ps); the longer channel raises the gain on
*     the slow RC edge and limits the shoot-through current. Its gate is a few % of C.
*   i2 1.5u/4u, i3 32u/12u, i4 24u/128u, i5 192u/64u: a taper from the slow edge to node a,
*     which drives P(a) (512u) and, through s4, the NOR2: each stage strong on the edge that
*     fires the pulse (i2 PMOS, i3 NMOS, i4 PMOS, i5 NMOS), weak on the other. i3 to i5 are
*     four times the sizes that drove the 80u switch.
*   xrg rppd 3u x 0.3u (49 ohm tt, 50.5 slow, 47.9 fast): with the 96u NMOS gate (about
*     100 fF) an RC of about 5 ps, spread over the slow gate edge; it adds about 10 ps to the
*     width that moves with R only. Without it (NOR2 NMOS 55u) the width was 44.1 / 61.6 /
*     33.0 ps (tt / slow / fast, x1.40 / x0.75); with 2u x 1u (520 ohm) and 2u x 0.6u it was
*     116 ps and 58 ps at tt (too wide); 3u x 0.3u with 80u gave 46.0 / 59.8 / 36.6 ps.
*   NOR2 (s4r, enb): PMOS 4u + 4u in series (x1 rises only at the falling ref edge), NMOS on
*     s4r 96u (x1 falls, which starts b; at tt with 3u x 0.3u: 80u gave 46.0 ps, 95u 43.9 ps:
*     the width knob), NMOS on enb 0.5u (holds x1 low with en low; no edge to make).
*   i6 xnh/xph 32u/320u: b must rise sharply (it ends the pulse) into 512u + 128u of gate.
*   Output: xpo1 (gate b) and xpo2 (gate a) 512u each, in series, about 256u of PMOS: the
*     pulse must rise within a 44 ps pulse into about 300 fF plus the output drains; with
*     256u (every size from i3 on twice the first) the peak was 0.83 vdd at 39 ps, with
*     384u 0.90 vdd at 43.5 ps (tt). P(b) is on the vdd side so that o1 is already charged
*     when a falls. xnob 128u pulls the pulse down when b rises; xnoa 1u only holds pulse low
*     at rest and with en low.
* Estimated wire loads (0.15 fF/um): rc 10 um (1.5 fF); a 40 um and b 40 um (6 fF each, the
*   nets spread over the 128-finger output devices). The route from pulse to the switch gate,
*   cw_pulse, belongs to the level above (the block's deck: 60 um, 9 fF).
*
* Transistors: 22 MOSFETs (en inverter 2, restoring chain 10, NOR2 4, b inverter 2, output 4),
*   2 rppd, 1 cap_cmim.
*
* Measured (schematic; the block's deck through benches/ngrun.py: ref 100 MHz from 50 ohm with
*   40 ps edges, en from 1 kohm with 30 ps edges; load the real osc_core at band 16, vtune 0.6 V
*   through 40 kohm with 20 pF, ibias 100 uA, coil_pi with its centre tap at vdd, 35 fF of
*   tank wire a side, the tank kicked as in osc_core's deck, plus 9 fF on pulse; rc started at
*   0.29 V, second period measured):
*   corner  delay ns  width ps  peak V (/vdd)   fall peak V  off peak V  idd uA  resid %
*   tt      1.933     44.0      1.119 (0.933)   0.013        0.038       656     19.5
*   slow    2.296     56.1      1.030 (0.903)   0.013        0.028       576     30.3
*   fast    1.637     35.5      1.212 (0.962)   0.017        0.040       749     16.6
*   Margins to the contract: delay 1.7 % over 1.9 ns and 3.4 % under 2.0 ns at tt, 4.3 % under
*   2.4 ns (slow), 9 % over 1.5 ns (fast); width 10 % over 40 ps and 6.4 % under 47 ps at tt,
*   6.4 % under 60 ps (slow), 27 % over 28 ps (fast); peak 6 % over 0.85 vdd (slow).
*   delay: ref 50 % rise to pulse 50 % rise; width at vdd/2; peak the largest pulse voltage;
*   fall peak the largest after the falling ref edge (coupling, no pulse); off peak the
*   largest over a whole period with en low (both ref edges); idd the mean vdd current over a
*   period with en high (the gates of the wide output stage and its drivers dominate it: the
*   switch's own gate charge is about 35 uA of it); resid |v(outp)-v(outn)| at the pulse's
*   falling half-swing crossing over the tank's differential peak before it. resid depends on
*   where the pulse lands in the tank's cycle (the tank runs free here, at 3.16 GHz tt), so
*   it is a sample, not a corner figure.
*   The first rising ref edge after a start from 0 V on rc is later by up to 0.2 ns (rc begins
*   below its periodic low, 0.21 V at tt); the RC settles within about 3 periods.
*   No initial condition or .nodeset is needed: the operating point with ref low is the rest
*   state (a high, b low, pulse low).
.subckt inj_pulse ref en pulse vdd vss
* en input inverter
xne enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpe enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* RC delay
xr ref rc vss rppd w=1u l=83u b=0
xc rc vss cap_cmim w=9u l=9u
* restoring chain
xnb s1 rc vss vss sg13_lv_nmos w=1u l=0.26u
xpb s1 rc vdd vdd sg13_lv_pmos w=2u l=0.26u
xnc s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xpc s2 s1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xnd s3 s2 vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xpd s3 s2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xne4 s4 s3 vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xpe4 s4 s3 vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16
xnf a s4 vss vss sg13_lv_nmos w=192u l=0.13u ng=24
xpf a s4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=12
* NOR2(s4 through xrg, enb) -> x1, then b = not x1
xrg s4 s4r vss rppd w=3u l=0.3u b=0
xpg1 g1 enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpg2 x1 s4 g1 vdd sg13_lv_pmos w=4u l=0.13u
xng1 x1 s4r vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xng2 x1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnh b x1 vss vss sg13_lv_nmos w=32u l=0.13u ng=4
xph b x1 vdd vdd sg13_lv_pmos w=320u l=0.13u ng=80
* output NOR2(a, b)
xpo1 o1 b vdd vdd sg13_lv_pmos w=512u l=0.13u ng=128
xpo2 pulse a o1 vdd sg13_lv_pmos w=512u l=0.13u ng=128
xnoa pulse a vss vss sg13_lv_nmos w=1u l=0.13u
xnob pulse b vss vss sg13_lv_nmos w=128u l=0.13u ng=32
* estimated wire loads
cw_rc rc vss 1.5f
cw_a a vss 6f
cw_b b vss 6f
.ends inj_pulse
