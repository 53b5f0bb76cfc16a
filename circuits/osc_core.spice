* osc_core -- NMOS cross-coupled LC oscillator core of Nepilo: 5-bit MIM band bank, MOS varactors,
* AC-coupled NMOS injection switch (the coil coil_pi stays outside)
*
* Topology
*   outp, outn: the tank nodes (coil_pi across them, its centre tap at vdd in the level above).
*   xm1, xm2     cross-coupled NMOS pair, sources at tail; xmt NMOS tail, 36 x the diode xmd at
*                ibias, which bias_beta's ib_osc feeds with 42 uA (tt).
*   tail filter  xmd's gate (ibias) --xrf (1 Mohm)-- tg, xcib (1.2 pF) from tg to vss, tg on the
*                36 tail units' gates: the diode's and bias_beta's noise reach the tail through a
*                pole near 0.14 MHz. The tail gate draws no DC, so tg sits at ibias.
*   xcfixa/b     fixed MIM, one from each tank node to vss (sets the band centre; reserve for
*                extraction): 0.53 pF differential as two single-ended halves of 1.07 pF.
*   xv1, xv2     MOS varactors: gate on the tank node, source and drain on vtune, bulk vss.
*                vtune up lowers the gate-to-channel voltage and the capacitance: frequency up.
*   band bit k   outp --Cp(k)-- ap(k) --[NMOS switch xs(k), gate g(k)]-- an(k) --Cn(k)-- outn,
*                each cap m = 2^k units of 4u x 4.4u; ap(k), an(k) biased through 46 kohm rhigh
*                to nb(k) = not b(k). bk = 1: nodes at 0 V, gate at vdd: capacitor in.
*                bk = 0: nodes at vdd, gate at 0 V (Vgs -vdd, junctions reverse biased): out.
*                b(k) -> inverter xn1k/xp1k -> nb(k) -> inverter xn2k/xp2k (m = 2^k) -> g(k).
*   injection    outp --xcip (18.2 pF)-- pi --[xmi, gate inj]-- ni --xcin (18.2 pF)-- outn;
*                pi, ni biased at vbi = 0.25 vdd through 3.5 kohm rhigh each (divider xrbt/xrbb),
*                so that inj at vdd gives the switch 0.9 V of gate drive although the tank sits
*                at vdd. A pulse on inj shorts the tank.
*
* Ports (in order)
*   outp, outn  inout  tank nodes; to coil_pi la, lb; loaded by cml_buf and div_cml2
*   vtune       in     fine tuning, 0 V to vdd from dac_r2r8 (draws no DC current); up = faster
*   inj         in     injection switch gate, driven rail to rail by inj_pulse_edge; about 290 fF
*                      of gate charge-equivalent load (earlier runs of the deck; xmi unchanged)
*   b0..b4      in     band code, logic levels, b4 the MSB, 1 = capacitor in (code 0 highest band);
*                      each enters through the block's own inverter pair
*   ibias       in     42 uA (tt; 47 slow, 40 fast) sourced by bias_beta into the diode xmd
*                      (0.54 V at tt, 0.61 slow, 0.49 fast); no capacitor on it (xcib is on tg)
*   vdd, vss           supply; the pair's current comes through the coil's centre tap
*
* Device voltages. The thin-oxide MOS (sg13_lv) are rated at 1.65 V on |Vgs|, |Vgd| and |Vds|
*   (SG13G2 Process Specification, sections 2.1 and 2.2). The tank is centred at vdd, so every
*   gate on it sees vdd plus half the differential amplitude: the varactors' gate to channel at
*   vtune = 0 and the off band switches (gate 0, nodes at vdd plus most of the swing) are the
*   highest. The tank is current-limited, so its swing is set by the tail current: 1.52 mA (tt),
*   1.69 (slow), 1.44 (fast) at balance (.op), from bias_beta's 42 uA output. With the earlier
*   100 uA (3.5 mA of tail) the tank's single-ended peak reached 1.89 V at fast
*   (docs/failures/osc_core-device-voltage.md).
*
* Sizes and why
*   xm1, xm2 60u/0.13u ng=30: at balance (.op) 0.76 mA each with gm 8.7 mS (tt), 8.4 (slow),
*     9.2 (fast). Start-up margin, the pair's gm/2 over the tank's loss (the real part of the
*     tank's admittance across outp-outn at its resonance, AC at the operating point, plus gm/2):
*     band 31 (lowest): 1.52 (tt), 1.36 (slow, 3.10 mS: 323 ohm), 1.74 (fast); band 0: 1.87
*     (slow), 2.28 (fast). The oscillator starts at every corner and band, but the margin is below
*     2 at slow in the low bands: the margin falls as about I^0.6 while the amplitude falls as I,
*     so the 2 kept at the earlier 3.5 mA (gm 13.5 mS at slow) can't be kept with this pair at a
*     current that holds the device voltages. Minimum L for the least capacitance per gm.
*   xmd 2u/0.5u, xmt the same with m=36: 36 x 42 uA. L 0.5u for the tail's output resistance and
*     mirror matching. The tail current (and so the swing) is set by bias_beta's ib_osc
*     (xmo1 20u/1u, 5/12 of its other outputs) rather than by the mirror, so that the drawn
*     mirror's common centroid stays as it is.
*   xrf rhigh 0.5u x 20u, 16 stripes (b=15: 337.7 um of centre line, about 0.98 Mohm at typical
*     sheet resistance) and xcib cap_cmim 36u x 22u (about 1.2 pF): pole about 0.14 MHz, time
*     constant about 1.2 us. Tail current noise (tt, .noise of the tail's drain current with
*     bias_beta, the diode and the tail alone, the tail's drain held at 0.5 V; hand runs
*     2026-12-21), nA/sqrt(Hz), before (xcib 15u x 15u on the diode's gate, no resistor) and now:
*     100 kHz 0.92 / 1.26 (the resistor's own noise under its pole), 1 MHz 0.41 / 0.16,
*     3 MHz 0.34 / 0.057, 10 MHz 0.28 / 0.022, 50 MHz 0.11 / 0.013: above the pole the tail's
*     own 36 units are what is left. 1 pF with 1 Mohm read 0.164 nA at 1 MHz, 2 pF 0.10: the cap
*     was taken as large as the place above the left coupling column holds. xcib also keeps the
*     tank's second harmonic, coupled through the tail's drain-gate capacitance, off the tail
*     gate: 5 mV peak to peak on tg (fast, band 0). After a supply step the tail current takes
*     about 5 time constants (6 us) to settle; the benches start from the operating point
*     (.ic, no uic), where tg = ibias.
*   xv1, xv2 20u/0.25u ng=10 (2 um fingers), the kit's plain card (rfmode=0, see Device cards):
*     varactor range at the overlap's pair 15/16 enough for 79.5 % (tt), 52.2 % (slow), 114 %
*     (fast) of a band step (table below) against the 20 % row. L 0.25u: a short channel for Q
*     with little overlap share.
*   xcfixa, xcfixb cap_cmim 26.61u x 26.61u each, xcfixa from outp to vss, xcfixb from outn
*     to vss (0.53 pF differential in all): places the bands at about 2.94 to 3.53 GHz (tt) so
*     that the MIM +-10 % corners keep both end rows with margin. Single-ended rather than one
*     cap across the tank, for the tank's common mode: the injection switch's channel charge
*     (drawn from pi/ni as inj rises, given back as it falls) reaches the tank's common mode
*     through the coupling caps, and with only the devices' and loads' capacitance there, held
*     by the coil's centre tap alone, the common mode dipped about 0.3 V and rang back up to
*     about 0.3 V over vdd after each pulse. The two halves add 1.07 pF a side to the common
*     mode and nothing to the differential mode. One pulse on the free-running tank at fast,
*     band 0, vtune 0 (the deck's 50 ps pulse; schematic, hand runs of a copy of the block deck
*     that writes every MOSFET terminal, 2026-12-21, build/run/cm): the largest device voltage
*     after the pulse 1.608 and 1.649 V at two pulse positions against 1.825 and 1.849 V with
*     the cap across the tank (two anti-parallel halves then); free running 1.566 against
*     1.578 V. Each bottom plate is on vss, so neither tank node carries a bottom plate's
*     parasitic (one 18.8u x 18.8u cap across the tank put it all on outn). Sized by the kit's
*     model (capacitors_mod.lib: cmim_core, C = CJ w l + CJSW 2 (w + l), CJ = cap_carea = 1.5
*     fF/um2 at typical, CJSW = 0.04 fF/um; w, l in um) to half the earlier 18.8u x 18.8u
*     across the tank, each twice its value:
*       18.8 x 18.8 across: 1.5 x 353.44 + 0.04 x 75.2 = 530.160 + 3.008 = 533.168 fF
*       26.61 x 26.61 to vss: 1.5 x 708.09 + 0.04 x 106.44 = 1062.14 + 4.26 = 1066.40 fF,
*       differential 533.20 fF (+0.006 %).
*   band unit: cap_cmim 4u x 4.4u (26.4 fF a side, 13.2 fF differential in series) with switch
*     12u/0.13u ng=4 (71 ohm at Vgs 1.1 V, 0.1 V across: DC test), unit branch Q = 2/(w C Ron)
*     about 53 at 3.2 GHz. Bit k uses m = 2^k of the same unit (cap, switch, driving
*     inverter), so that the bank stays binary with its parasitics.
*   xrp(k), xrn(k) rhigh 0.5u x 17u (46 kohm): bias of the switch nodes; they load each tank
*     side with about 46 kohm per bit (about 3 % of the tank's conductance for all five). Time
*     constant after a band change: about 1.5 ns per unit times m for ap/an: up to about 25 ns
*     for b4 (band changes are rare and far from the measured windows).
*   inverters: first 0.5u/1u (n/p), second 0.5u/1u with m = 2^k (drives 2^k switch gates);
*     static inputs, minimum size.
*   xcip, xcin cap_cmim 4 x 55u x 55u each (18.2 pF): in series 9.1 pF, about 9 times the
*     tank's differential capacitance (0.84 to 1.2 pF), so that a closed switch leaves about
*     10 % of the tank voltage by charge sharing (6 pF a side left 25 %).
*   xmi 240u/0.13u ng=120 (2 um fingers): 3.7 ohm on (from 11 ohm measured for 80u at Vgs
*     1.1 V, 0.1 V across) and about 60 mA of saturation current, more than the inductor's peak
*     current that flows on through the short. 80u and 160u were tried (earlier injection
*     sweeps): 80u left 60 to 80 % of the voltage, 160u gave a phase step that was not monotonic
*     near the voltage peak.
*   xrip, xrin rhigh 0.5u x 1.3u (3.5 kohm): pi, ni bias; 7 kohm differential across the tank
*     through the coupling caps (7 % of its conductance). The bias is also the memory of the
*     injection: each pulse leaves a charge on the coupling caps that depends on the tank's
*     phase at the pulse, and it leaks away with the caps' time constant (about 64 ns); 20 kohm
*     (360 ns) left the closed loop's phase drifting 15 ps over 20 periods after a reference step.
*   xrbt, xrbb rhigh 0.5u x 20u and 0.5u x 6.7u (72 kohm in all, 16 uA): vbi = 0.25 vdd
*     (0.30 V tt). pi and ni swing vbi +- half the differential amplitude: free running their
*     lowest is -0.03 V (slow) to -0.02 V (tt, fast), so the switch's junctions are not forward
*     biased; around an injection pulse (the single-ended fixed MIM holding the common mode)
*     no lower than -0.02 V (with the MIM across the tank they dipped to -0.21 V). Their highest, 0.67 V free running and 0.91 V around a pulse, stays
*     below the gate drive's reach when inj is low.
* Estimated wire loads: none inside (the level above keeps cw_outp, cw_outn).
*
* Device cards (rfmode): every MOSFET here is on the kit's plain sg13_lv card (rfmode=0, the
*   default); the instances give no rfmode, as the kit's schematic devices do. The varactors
*   were on the RF card (rfmode=1) until 2026-12-21: its stiff internal nodes rang at 5 ps
*   steps and stopped the tank decks ("timestep too small"), and signoff's extraction put every
*   finger gated by an RF-card gate net on the RF card as well (the pair's and the varactors'
*   80 fingers; the extracted core's sweep run took 12.3 times the schematic's CPU at 3 ps
*   against 5.7 times with the plain card at 5 ps). The plain card read the frequency 1.9 to
*   7.9 MHz higher and the varactor range 8.6 to 11.1 % smaller than the RF card; every tuning
*   row is met with either (the failure note "osc_core: the varactors' RF card and the tank
*   decks' time step"). Neither card is measured silicon.
*
* Transistors: 32 MOSFET instances (pair 2, diode and tail 2, varactors 2, injection switch 1,
*   band switches 5, band inverters 20); with m the inverters and switches are 62 and 31
*   devices. Passives: 15 cap_cmim instances, 15 rhigh.
*
* Start-up (the level above copies it; X is this instance, k the kick):
*   .ic v(outp)={vdd+k} v(outn)={vdd-k} v(X.pi)={0.25*vdd+k} v(X.ni)={0.25*vdd-k}
*   The block decks (benches/blocks/osc_core.sp, benches/core.sp), which measure from 1.2 ns,
*   take k = 20 mV: the kick's operating point then puts about the tank's steady peak current in
*   the coil, and the tank starts near its steady amplitude (k = 50 mV, the kick of the earlier
*   3.5 mA tail, put about 20 mA in the coil against about 11 mA steady at fast, band 0: the
*   single-ended peak 1.81 V in the first cycles, about 1.67 V from 1.2 to 4 ns and 1.576 V from
*   8.5 to 10 ns; at vtune 1.25 V the differential peak at 1.2 ns 0.757 V against 0.642 V with
*   25 mV and 0.623 V with 15 mV, hand runs, build/run/kick). The loop-level decks (loop, pull,
*   trim) keep 50 mV: their first judged period comes tens of ns later.
*
* Simulated (schematic; benches/blocks/osc_core.sp: coil_pi, the real cml_buf into 100 fF and
* div_cml2 with cml2cmos, 35 fF wire load a side, vtune through 40 kohm with 20 pF, bias_beta's
* ib_osc; hand runs of the work tree, 2026-12-21, the deck's 5 ps steps; device voltages from a
* copy of the deck that writes every MOSFET terminal, run to 10 ns, the steady window 8.5 to 10 ns):
*   Device voltages, free running, bands 0, 1, 2, 4, 7, 8, 14, 15, 16, 21, 24, 31 at vtune 0 and
*   at the DAC's top (1.195 V tt, 1.136 slow, 1.255 fast); largest |Vgs|, |Vgd|, |Vds| (V):
*   corner  band 0, vtune 0     band 0, top          loop band (vtune 0 / top)     tank peak
*   tt      1.497 xv2 gate      1.471 xs4 (off) gs   14: 1.434 xv2 / 1.421 xs4     1.506
*   slow    1.432 xv2 gate      1.409 xs4 gs          8: 1.387 xv2 / 1.375 xs4     1.438
*   fast    1.576 xv2 gate      1.541 xs4 gs         21: 1.494 xv1 / 1.467 xs3     1.588
*   Worst margin 74 mV (fast, band 0, vtune 0, the varactor's gate to channel). Other devices,
*   all cases: pair at most 0.78 V, tail and diode 0.83, xmi 0.69, inverters vdd plus 0.07,
*   cml_buf's and div_cml2's input pairs 1.25 V (slow, div_cml2's xmc pair, gate to source).
*   Differential peak (steady) 0.35 to 0.60 V (tt), 0.33 to 0.59 (slow), 0.41 to 0.65 (fast)
*   from band 31 to band 0; at least 165 mV a side, over div_cml2's 88 mV.
*   Around one injection pulse (the deck's 50 ps pulse, 30 ps edges, at 8 positions over a
*   period from 8.0 ns, on the free-running tank, so most positions are far from the lock point
*   and give the tank a large phase step; window from 0.1 ns before the pulse to 2 ns after;
*   build/run/oscv, SE_batch): the switch's channel charge, drawn from pi/ni as inj rises and
*   given back as it falls, reaches the tank's common mode through the coupling caps; the
*   single-ended fixed MIM (xcfixa, xcfixb) holds it. Largest over the 8 positions (V):
*   fast 1.648 (band 0, vtune 0, xv1), 1.554 (band 0, top, xs4), 1.581 (band 22, vtune 0);
*   tt 1.546 (band 0, vtune 0), 1.499 (band 15, vtune 0); slow 1.463 (band 0, vtune 0). Every
*   device stays within 1.65 V; the least margin, 2 mV, at fast's top band at the DAC's bottom
*   with a pulse far from the lock point (a start, not the locked state, which the loop bench
*   measures: worst_vmargin_v). With the fixed MIM across the tank instead, the common mode dipped
*   about 0.3 V and rang back up to about 0.3 V over vdd: 1.849 V at fast (band 0, vtune 0),
*   1.729 at tt (docs/failures/osc_core-device-voltage.md). pi and ni go no lower than -0.02 V
*   around these pulses.
*   Tuning (the deck as the blocks bench's sweep runs it: 4 ns, no injection; the points that
*   set the rows; DAC bottom about 0 V, top as above):
*   corner  fmin (31, bottom)  fmax (0, top)  overlap 15/16  overlap 7/8   (rows <= 3.12 GHz, >= 3.28 GHz, >= 20 %)
*   tt      2.9384 GHz         3.5346 GHz     79.5 %         84.8 %
*   slow    2.8274 GHz         3.4180 GHz     52.2 %         56.3 %
*   fast    3.0619 GHz         3.6566 GHz     114.1 %        120.7 %
*   These points were read with the deck's earlier 50 mV kick, 1.2 ns after it, while the tank
*   was still above its steady amplitude (band 0, vtune 0 at fast: 0.739 V differential read,
*   about 0.62 V steady); the deck now kicks 20 mV (Start-up above), and the blocks bench's
*   sweep gives the rows' figures.
.subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss
xm1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xm2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmt tail tg vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=32
xrf ibias tg vss rhigh w=0.5u l=20u b=15
xcib tg vss cap_cmim w=36u l=22u
xv1 vtune outp vtune vss sg13_lv_nmos w=20u l=0.25u ng=10
xv2 vtune outn vtune vss sg13_lv_nmos w=20u l=0.25u ng=10
xcfixa outp vss cap_cmim w=22.5u l=22.5u
xcfixb outn vss cap_cmim w=22.5u l=22.5u
xcip outp pi cap_cmim w=41.25u l=55u m=4
xcin outn ni cap_cmim w=41.25u l=55u m=4
xmi pi inj ni vss sg13_lv_nmos w=240u l=0.13u ng=120
xrip pi vbi vss rhigh w=0.5u l=1.3u b=0
xrin ni vbi vss rhigh w=0.5u l=1.3u b=0
xrbt vdd vbi vss rhigh w=0.5u l=20u b=0
xrbb vbi vss vss rhigh w=0.5u l=6.7u b=0
xn10 nb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp10 nb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn20 g0 nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
xp20 g0 nb0 vdd vdd sg13_lv_pmos w=1u l=0.13u m=1
xcp0 outp ap0 cap_cmim w=4u l=4.4u m=1
xcn0 outn an0 cap_cmim w=4u l=4.4u m=1
xs0 ap0 g0 an0 vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
xrp0 ap0 nb0 vss rhigh w=0.5u l=17u b=0
xrn0 an0 nb0 vss rhigh w=0.5u l=17u b=0
xn11 nb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp11 nb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn21 g1 nb1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xp21 g1 nb1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=2
xcp1 outp ap1 cap_cmim w=4u l=4.4u m=2
xcn1 outn an1 cap_cmim w=4u l=4.4u m=2
xs1 ap1 g1 an1 vss sg13_lv_nmos w=12u l=0.13u ng=4 m=2
xrp1 ap1 nb1 vss rhigh w=0.5u l=17u b=0
xrn1 an1 nb1 vss rhigh w=0.5u l=17u b=0
xn12 nb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp12 nb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn22 g2 nb2 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xp22 g2 nb2 vdd vdd sg13_lv_pmos w=1u l=0.13u m=4
xcp2 outp ap2 cap_cmim w=4u l=4.4u m=4
xcn2 outn an2 cap_cmim w=4u l=4.4u m=4
xs2 ap2 g2 an2 vss sg13_lv_nmos w=12u l=0.13u ng=4 m=4
xrp2 ap2 nb2 vss rhigh w=0.5u l=17u b=0
xrn2 an2 nb2 vss rhigh w=0.5u l=17u b=0
xn13 nb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp13 nb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn23 g3 nb3 vss vss sg13_lv_nmos w=0.5u l=0.13u m=8
xp23 g3 nb3 vdd vdd sg13_lv_pmos w=1u l=0.13u m=8
xcp3 outp ap3 cap_cmim w=4u l=4.4u m=8
xcn3 outn an3 cap_cmim w=4u l=4.4u m=8
xs3 ap3 g3 an3 vss sg13_lv_nmos w=12u l=0.13u ng=4 m=8
xrp3 ap3 nb3 vss rhigh w=0.5u l=17u b=0
xrn3 an3 nb3 vss rhigh w=0.5u l=17u b=0
xn14 nb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp14 nb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn24 g4 nb4 vss vss sg13_lv_nmos w=0.5u l=0.13u m=16
xp24 g4 nb4 vdd vdd sg13_lv_pmos w=1u l=0.13u m=16
xcp4 outp ap4 cap_cmim w=4u l=4.4u m=16
xcn4 outn an4 cap_cmim w=4u l=4.4u m=16
xs4 ap4 g4 an4 vss sg13_lv_nmos w=12u l=0.13u ng=4 m=16
xrp4 ap4 nb4 vss rhigh w=0.5u l=17u b=0
xrn4 an4 nb4 vss rhigh w=0.5u l=17u b=0
.ends osc_core
