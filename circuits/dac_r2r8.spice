* dac_r2r8 -- 8-bit rppd R-2R DAC with its own CMOS drivers and an RC filter to vtune
*
* Topology
*   d[k] -> input inverter (xa/xb) -> d[k]b -> ladder driver (xn/xp) -> g[k] = d[k] from the rails,
*   so that code 0 is the lowest output and code 255 the highest (two inversions per bit).
*   g[k] --R--l[k]--R-- n[k]   each 2R leg is two unit resistors in series (l[k] their mid-point)
*   n0 --R'-- n1 --R'-- ... --R'-- n7   series resistors R' = R + Ron/2
*   n0 --2R+Ron-- vss           termination (stands for an always-low driver)
*   n7 (ladder output, Thevenin 10 kohm) --rf 30 kohm-- vtune, cf 20 pF from vtune to vss.
*   cx4..cx7: small MIMs at the mid-points of legs 4..7 (delay equalisation, see below).
*
* Ports (in order)
*   d0..d7  in   code bits from the logic's bridges (standard-cell edges), d7 the MSB;
*                11 fF each (dac_r2r8_cin_ff), no static current
*   vtune   out  filtered DAC output, 0 to vdd*255/256, Thevenin 40 kohm behind 20 pF; drives
*                only the MOS varactors' source/drain nodes in osc_core (capacitive, no DC load)
*   vdd, vss     supply; static current through the ladder 0 to 120 uA at tt, code dependent
*                (largest at code 85; 102 uA slow, 141 uA fast)
*
* Sizes and why
*   Unit resistor: rppd w=1.4u l=54u, 9.99 kohm (schematic, tt). R sets four things:
*     - matching: the kit's rppd mismatch (1.5 %um on rsh, 0.01 um^1.5 on w) gives about
*       0.2 % per unit at 1.4u x 54u, for which the ladder's equations predict a median
*       largest |DNL| of 0.18 LSB (0.6 LSB at 99 %); the kit's mismatch models gave 0.18 LSB
*       median, 0.61 LSB worst in 30 seeds (Measured, below). Smaller units settle faster
*       but match worse.
*     - settling: at fixed matching (fixed area) a unit's RC grows with its resistance;
*       10 kohm keeps the slowest bit's Elmore delay to the output at 1.7 ns, well inside
*       the 10 ns update.
*     - current: at most 120 uA from vdd at tt (code 85), 0.14 mW.
*     - driver error: a driver's on-resistance is 0.4 % of 2R (below).
*   Ladder drivers: nmos 8u/0.13u (ng=4) and pmos 24u/0.13u (ng=8), on-resistance 83 ohm
*     each at tt (both measured at 3 mV across: 82.8 and 83.1 ohm), so a leg reads the same
*     resistance high or low. The ladder absorbs the common part: each series resistor is
*     lengthened by Ron/2 (54.23u) and the termination by Ron (54.45u), so that every leg and
*     every series step keep the exact 2:1 ratio at tt; what is left at the corners is the
*     drift of Ron against rppd (+32 % slow, -16 % fast) and the nmos/pmos difference at the
*     fast corner (69 against 58 ohm), which give the few hundredths of an LSB of DNL below.
*   Input inverters: nmos 2.2u, pmos 6u (ng=2), l=0.13u. They drive the 32 um of driver gate
*     with 90 to 95 ps edges (10 to 90 %, tt). The ratio 2.2:6 sets the balance of rising
*     and falling bits at a carry: with 2u the rising (pmos-driven) bits lag and a 127/128
*     toggle reads 0.05 LSB low, with 3u it reads 0.16 LSB high; 2.2u puts it near zero at
*     tt (dac_r2r8_toggle_err_lsb).
*   Delay equalisation, cx4..cx7 = 25.5, 57.1, 98.4, 152.4 fF (cap_cmim 4.07u, 6.12u, 8.05u,
*     10.03u square) at l4..l7: the ladder's own capacitance (rppd to substrate, about 9.5 fF a
*     unit, plus the wires) makes a bit's contribution reach n7 later the further the bit is
*     from the output (Elmore delays 0.22 ns for d7 to 1.08 ns for d0 without cx; with them
*     1.33 ns for d4..d7 and 1.68 ns for d0). At a carry (127 to 128) the MSB then arrives
*     first and the ladder puts out a glitch whose area (about 100 mV ns at n7) passes the
*     filter as a jump of vtune: 206 uV pp of ripple for the 127/128 toggle instead of 29 uV.
*     The cx were solved from the ladder's first moments (Elmore delays, with the kit's rppd
*     capacitance formula and the wire loads below) so that every carry into bits 4 to 7 has
*     a glitch of zero area; bits 1 to 3 keep glitches of 5 mV ns or less uncorrected.
*     Measured ripple of each carry toggle (2^k-1 <-> 2^k, tt, schematic, a hand run):
*     28.8 to 29.9 uV for k = 3 to 7, against 33 to 206 uV without cx.
*   Filter: rf rppd w=1u l=116.5u (30 kohm) and cf 4 x cap_cmim 58u x 58u (20.2 pF), with the
*     ladder's 10 kohm: pole 1/(2 pi 40k 20.4p) = 195 kHz. Why there:
*     - a code toggling between adjacent codes every 10 ns is a 1 LSB (4.7 mV) square wave of
*       20 ns period; the filter leaves a triangle of LSB*T/(4 tau) = 29 uV pp at 195 kHz
*       (tau = 0.82 us), about 0.9 kHz pp of oscillator frequency, under 2 fs of phase over a
*       reference period; the largest pattern of the second-order MASH, +-2 codes
*       alternating, leaves four times that at most, 118 uV pp (3.5 kHz);
*     - it is 40 times the 5 kHz tuning loop's bandwidth (1.5 degree of phase at 5 kHz);
*     - 20 pF keeps the kT/C noise at 14 uV rms and shunts what the varactors couple from
*       the tank (about 0.2 pF against 20 pF);
*     - area: 13,500 um2 (0.0135 mm2) of MIM at 1.5 fF/um2, plus 220 um2 for cx4..cx7.
*   Resistor area (bodies): 25 units x 75.6 um2 + rf 116.5 um2 = 2,000 um2.
*
* Estimated wire loads (0.15 fF/um): each input d[k] 10 um (1.5 fF); each input inverter
*   output d[k]b 5 um (0.75 fF); each driver output g[k] 10 um (1.5 fF); each leg mid-point
*   l[k] 10 um (1.5 fF); each ladder node n[k] 10 um (1.5 fF), n7 to rf 20 um in all (3 fF);
*   vtune across the capacitor array and to the port 100 um (15 fF).
*
* Measured (schematic, benches/blocks/dac_r2r8.sp, 200 fF at vtune, 1 kohm / 30 ps inputs):
*                          tt        slow      fast
*   vmin (code 0)        0.09 uV   0.40 uV   0.06 uV
*   vmax (code 255)      1.19531   1.13554   1.25509 V    (vdd*255/256 within 1 uV)
*   LSB                  4.6875    4.4531    4.9219 mV
*   INL, largest |.|     0.004     0.032     0.053 LSB    (27 codes: every carry 2^k-1 -> 2^k,
*   DNL, largest |.|     0.007     0.058     0.053 LSB     ends, 85, 170, 95/96, 159/160, ...)
*   DNL 127 -> 128      +0.007    -0.058    +0.053 LSB
*   supply current, max  120       102       141 uA      (code 85; 30 uA at 128, 0 at 0)
*   filter pole          194       158       242 kHz
*   vtune noise, 10 kHz  25.7      30.5      21.4 nV/rtHz (4kT x 40 kohm)
*   input capacitance    11.2      10.9      11.6 fF     (d0, 1 GHz)
*   ripple 127/128       29.1      24.0      59.7 uV pp  (toggling every 10 ns)
*   toggle error 127/128 -0.0001   -0.027    -0.021 LSB
*   ripple 126/130       87        49        141 uV pp   (+-2 codes alternating)
*   Ladder output settles to 0.05 LSB 6.7 ns after a 127/128 carry (tt).
*   The short-window ripple method of the deck was checked against a 6 us run (tt): 29.04 uV
*   pp after 6 us against 29.09 uV, settled mean within 0.0003 LSB of the deck's v_eff.
*   Mismatch (the kit's mos_tt_mismatch and res_typ_mismatch, 30 fixed seeds, all 256 codes
*   by .op, tt, schematic; a hand run, not part of the deck): largest |DNL| median 0.18 LSB,
*   worst 0.61 LSB (no missing code); DNL 127 -> 128 rms 0.28 LSB; largest |INL| median
*   0.12 LSB, worst 0.31 LSB.
*
* Transistors: 32 MOSFETs (8 input inverters, 8 ladder drivers); 26 rppd; 8 cap_cmim.
.subckt dac_r2r8 d0 d1 d2 d3 d4 d5 d6 d7 vtune vdd vss
* bit 0 (LSB): input inverter, ladder driver, 2R leg
xa0 d0b d0 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb0 d0b d0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn0 g0 d0b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp0 g0 d0b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl0a g0 l0 vss rppd w=1.4u l=54u b=0
xl0b l0 n0 vss rppd w=1.4u l=54u b=0
* bit 1: input inverter, ladder driver, 2R leg
xa1 d1b d1 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb1 d1b d1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn1 g1 d1b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp1 g1 d1b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl1a g1 l1 vss rppd w=1.4u l=54u b=0
xl1b l1 n1 vss rppd w=1.4u l=54u b=0
* bit 2: input inverter, ladder driver, 2R leg
xa2 d2b d2 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb2 d2b d2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn2 g2 d2b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp2 g2 d2b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl2a g2 l2 vss rppd w=1.4u l=54u b=0
xl2b l2 n2 vss rppd w=1.4u l=54u b=0
* bit 3: input inverter, ladder driver, 2R leg
xa3 d3b d3 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb3 d3b d3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn3 g3 d3b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp3 g3 d3b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl3a g3 l3 vss rppd w=1.4u l=54u b=0
xl3b l3 n3 vss rppd w=1.4u l=54u b=0
* bit 4: input inverter, ladder driver, 2R leg
xa4 d4b d4 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb4 d4b d4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn4 g4 d4b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp4 g4 d4b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl4a g4 l4 vss rppd w=1.4u l=54u b=0
xl4b l4 n4 vss rppd w=1.4u l=54u b=0
* bit 5: input inverter, ladder driver, 2R leg
xa5 d5b d5 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb5 d5b d5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn5 g5 d5b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp5 g5 d5b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl5a g5 l5 vss rppd w=1.4u l=54u b=0
xl5b l5 n5 vss rppd w=1.4u l=54u b=0
* bit 6: input inverter, ladder driver, 2R leg
xa6 d6b d6 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb6 d6b d6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn6 g6 d6b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp6 g6 d6b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl6a g6 l6 vss rppd w=1.4u l=54u b=0
xl6b l6 n6 vss rppd w=1.4u l=54u b=0
* bit 7 (MSB): input inverter, ladder driver, 2R leg
xa7 d7b d7 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1
xb7 d7b d7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn7 g7 d7b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp7 g7 d7b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xl7a g7 l7 vss rppd w=1.4u l=54u b=0
xl7b l7 n7 vss rppd w=1.4u l=54u b=0
* termination 2R + Ron to vss
xt0a vss t0 vss rppd w=1.4u l=54u b=0
xt0b t0 n0 vss rppd w=1.4u l=54.45u b=0
* series resistors R + Ron/2
xs01 n0 n1 vss rppd w=1.4u l=54.23u b=0
xs12 n1 n2 vss rppd w=1.4u l=54.23u b=0
xs23 n2 n3 vss rppd w=1.4u l=54.23u b=0
xs34 n3 n4 vss rppd w=1.4u l=54.23u b=0
xs45 n4 n5 vss rppd w=1.4u l=54.23u b=0
xs56 n5 n6 vss rppd w=1.4u l=54.23u b=0
xs67 n6 n7 vss rppd w=1.4u l=54.23u b=0
* delay equalisation at the mid-points of legs 4..7
xcx4 l4 vss cap_cmim w=4.07u l=4.07u
xcx5 l5 vss cap_cmim w=6.12u l=6.12u
xcx6 l6 vss cap_cmim w=8.05u l=8.05u
xcx7 l7 vss cap_cmim w=10.03u l=10.03u
* RC filter to vtune
xrf n7 vtune vss rppd w=1u l=116.5u b=0
xcf1 vtune vss cap_cmim w=58u l=58u
xcf2 vtune vss cap_cmim w=58u l=58u
xcf3 vtune vss cap_cmim w=58u l=58u
xcf4 vtune vss cap_cmim w=58u l=58u
* estimated wire loads
cw_d0 d0 vss 1.5f
cw_d1 d1 vss 1.5f
cw_d2 d2 vss 1.5f
cw_d3 d3 vss 1.5f
cw_d4 d4 vss 1.5f
cw_d5 d5 vss 1.5f
cw_d6 d6 vss 1.5f
cw_d7 d7 vss 1.5f
cw_d0b d0b vss 0.75f
cw_d1b d1b vss 0.75f
cw_d2b d2b vss 0.75f
cw_d3b d3b vss 0.75f
cw_d4b d4b vss 0.75f
cw_d5b d5b vss 0.75f
cw_d6b d6b vss 0.75f
cw_d7b d7b vss 0.75f
cw_g0 g0 vss 1.5f
cw_g1 g1 vss 1.5f
cw_g2 g2 vss 1.5f
cw_g3 g3 vss 1.5f
cw_g4 g4 vss 1.5f
cw_g5 g5 vss 1.5f
cw_g6 g6 vss 1.5f
cw_g7 g7 vss 1.5f
cw_l0 l0 vss 1.5f
cw_l1 l1 vss 1.5f
cw_l2 l2 vss 1.5f
cw_l3 l3 vss 1.5f
cw_l4 l4 vss 1.5f
cw_l5 l5 vss 1.5f
cw_l6 l6 vss 1.5f
cw_l7 l7 vss 1.5f
cw_n0 n0 vss 1.5f
cw_n1 n1 vss 1.5f
cw_n2 n2 vss 1.5f
cw_n3 n3 vss 1.5f
cw_n4 n4 vss 1.5f
cw_n5 n5 vss 1.5f
cw_n6 n6 vss 1.5f
cw_n7 n7 vss 3f
cw_vtune vtune vss 15f
.ends dac_r2r8
