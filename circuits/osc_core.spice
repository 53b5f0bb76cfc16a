* osc_core -- NMOS cross-coupled LC oscillator core of Nepilo: 5-bit MIM band bank, MOS varactors,
* AC-coupled NMOS injection switch (the coil coil_pi stays outside)
*
* Topology
*   outp, outn: the tank nodes (coil_pi across them, its centre tap at vdd in the level above).
*   xm1, xm2     cross-coupled NMOS pair, sources at tail; xmt NMOS tail (36 x the diode xmd at
*                ibias, which bias_beta's ib_osc feeds with 100 uA); xcib decouples ibias.
*   xcfix        fixed MIM across outp-outn (sets the band centre; reserve for extraction).
*   xv1, xv2     MOS varactors: gate on the tank node, source and drain on vtune, bulk vss.
*                vtune up lowers the gate-to-channel voltage and the capacitance: frequency up.
*   band bit k   outp --Cp(k)-- ap(k) --[NMOS switch xs(k), gate g(k)]-- an(k) --Cn(k)-- outn,
*                each cap m = 2^k units of 4u x 4.4u; ap(k), an(k) biased through 46 kohm rhigh
*                to nb(k) = not b(k). bk = 1: nodes at 0 V, gate at vdd: capacitor in.
*                bk = 0: nodes at vdd, gate at 0 V (Vgs -1.2 V, junctions reverse biased): out.
*                b(k) -> inverter xn1k/xp1k -> nb(k) -> inverter xn2k/xp2k (m = 2^k) -> g(k).
*   injection    outp --xcip (18.2 pF)-- pi --[xmi, gate inj]-- ni --xcin (18.2 pF)-- outn;
*                pi, ni biased at vbi = 0.25 vdd through 3.5 kohm rhigh each (divider xrbt/xrbb),
*                so that inj at vdd gives the switch 0.9 V of gate drive although the tank sits
*                at vdd. A pulse on inj shorts the tank.
*
* Ports (in order)
*   outp, outn  inout  tank nodes; to coil_pi la, lb; loaded by cml_buf and div_cml2
*   vtune       in     fine tuning, 0 V to vdd from dac_r2r8 (draws no DC current); up = faster
*   inj         in     injection switch gate, driven rail to rail by inj_pulse_edge (38 to 56 ps pulses over corners);
*                      about 290 fF of gate charge-equivalent load (tt; 270 slow, 313 fast)
*   b0..b4      in     band code, logic levels, b4 the MSB, 1 = capacitor in (code 0 highest band);
*                      each enters through the block's own inverter pair
*   ibias       in     100 uA (typical) sourced by bias_beta into the diode xmd (0.68 V at tt)
*   vdd, vss           supply; the pair's current comes through the coil's centre tap
*
* Sizes and why
*   xm1, xm2 60u/0.13u ng=30: at balance (tt, .op) 1.73 mA each with gm 15.2 mS (13.5 slow,
*     16.6 fast): the pair's -gm/2 = -7.6 mS against a tank of about 450 ohm differential
*     (2.2 mS with its loads) gives a start-up margin of 3 or more at every corner; minimum L
*     for the least capacitance per gm.
*   xmd 2u/0.5u, xmt the same with m=36: 36 x 100 uA; at balance 3.46 mA (tail drain 0.51 V,
*     diode 0.68 V). 3.6 mA into the 2.5 nH, Q 10 coil gives 0.93 to 1.26 V differential peak
*     over the bands (tt), enough for div_cml2 (needs 88 mV a side at most) and cml_buf, well
*     under the 6 mA allowed. L 0.5u for the tail's output resistance and mirror matching.
*     Note: tank peaks reach vdd + 0.65 V (fast, top band), so the pair's gates see up to about
*     1.9 V to vss and 1.3 V gate to drain, as for any gate on this tank.
*   xcib cap_cmim 15u x 15u (0.34 pF): keeps the tank's second harmonic, coupled through the
*     tail's drain-gate capacitance, off the mirror gate.
*   xv1, xv2 20u/0.25u ng=10 (2 um fingers), the kit's plain card (rfmode=0, see Device cards):
*     varactor range 1.90 band steps at the top band at tt (1.61 slow, 2.24 fast; table below).
*     Sized on the RF card (rfmode=1), where it gave 2.1 (1.8 slow, 2.5 fast) and 16u gave 1.75
*     at tt and 1.5 at slow; with the plain card's smaller range the least overlap is still
*     54 % at slow against the 20 % row, so the width stays. L 0.25u: a short channel for Q
*     with little overlap share.
*   xcfix cap_cmim 18.8u x 18.8u (0.53 pF differential): places the bands at 2.92 to 3.48 GHz
*     (tt) so that the MIM +-10 % corners keep both end rows with 85 to 100 MHz margin.
*   band unit: cap_cmim 4u x 4.4u (26.4 fF a side, 13.2 fF differential in series) with switch
*     12u/0.13u ng=4 (71 ohm at Vgs 1.1 V, 0.1 V across: DC test), unit branch Q = 2/(w C Ron)
*     about 53 at 3.2 GHz. Bit k uses m = 2^k of the same unit (cap, switch, driving
*     inverter), so that the bank stays binary with its parasitics. Band step 21.0 MHz at the
*     top band, 13.2 MHz at the bottom (tt); 31 steps span 0.5 GHz.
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
*     current (23 mA at the top band) that flows on through the short. 80u and 160u were tried
*     (injection sweep below): 80u left 60 to 80 % of the voltage, 160u gave a phase step that
*     was not monotonic near the voltage peak.
*   xrip, xrin rhigh 0.5u x 1.3u (3.5 kohm): pi, ni bias; 7 kohm differential across the tank
*     through the coupling caps (7 % of its conductance). The bias is also the memory of the
*     injection: each pulse leaves a charge on the coupling caps that depends on the tank's
*     phase at the pulse, and it leaks away with the caps' time constant. With 20 kohm (360 ns)
*     the closed loop's phase was still drifting 15 ps over the 20 periods after a reference
*     step; 3.5 kohm (about 64 ns) costs about 3 % of the amplitude (runs of the trim deck with
*     0.95u, 1.9u, 3.75u and 7.5u: 1.031, 1.061, 1.078 and 1.088 V differential peak at tt).
*   xrbt, xrbb rhigh 0.5u x 20u and 0.5u x 6.7u (72 kohm in all, 16 uA): vbi = 0.25 vdd
*     (0.303 V tt). pi, ni swing vbi +- 0.65 V: the low side goes to about -0.35 V, short of
*     junction conduction, and the high side stays below the gate drive's reach when inj is low.
* Estimated wire loads: none inside (the level above keeps cw_outp, cw_outn).
*
* Device cards (rfmode): every MOSFET here is on the kit's plain sg13_lv card (rfmode=0, the
*   default). The varactors were on the RF card (rfmode=1) until 2026-12-21; no other device
*   was. The RF card adds a non-quasi-static channel (swnqs 5: internal nodes), gate, bulk and
*   junction resistances, and other charge-model width and fringe terms (sg13g2_moslv_parm.lib:
*   dwq, cfrw, rshg, rgo, rbulko, rjunso). What the plain card changes here (schematic, hand
*   runs of the tuning sweep at 3 ps, bands 0, 7, 14, 31 at the DAC's ends and middle, every
*   corner; the failure note "osc_core: the varactors' RF card and the tank decks' time step"):
*   the frequency 1.9 to 7.9 MHz higher (most at the DAC's bottom), the amplitude 0.4 to 2.9 %
*   higher (the RF card's resistances' loss gone) and the varactor range 8.6 to 11.1 % smaller;
*   every tuning row is met with either card (least overlap at slow 71.8 % with the RF card,
*   53.6 % with the plain one). What the RF card cost: its stiff internal nodes rang at 5 ps
*   steps and stopped the oscillator and trim decks ("timestep too small"; the failure notes on
*   the oscillator deck's stop at fast, band 7, and on the loop's "timestep too small" at the
*   varactor's gate node), which held every tank deck at 3 ps; and signoff's extraction puts
*   every finger gated by an RF-card gate net on the RF card as well, the pair's 2 x 30 with the
*   varactors' 2 x 10 (hand runs at tt, 2026-12-21, one each: the deck's 4 ns sweep run on
*   the extracted core took 12.3 times the schematic's CPU with the RF card at 3 ps, 5.7
*   times with the plain card at 5 ps; 67 s against 20 s). Neither card is measured silicon;
*   the overlap's margin covers the range between them, so the plain card is taken for its cost.
*   The pair xm1/xm2 was never on the RF card in the schematic: only the extraction gave it the
*   card, through the varactors' gate nets outp/outn, and with the varactors plain no net here
*   carries an RF-card device (signoff's extraction of the drawing: 80 RF-card fingers before,
*   none now). The card would move the pair's figures without a row asking for it: on the
*   schematic (pre_layout=1, ng=30, whose RF terms add charge-width and fringe capacitance) the
*   pair on the RF card reads the tank 1.1 % slower and 6 % smaller (band 0 at the DAC's top,
*   tt, 3 ps: 3.4506 against 3.4896 GHz, 1.156 against 1.228 V; hand runs), while on the
*   extracted core (one finger a device, pre_layout=0, the wiring extracted) the RF-card pair
*   read faster: at core_fmax's point (band 0, the DAC's top, tt, 3 ps) the extraction with the
*   plain card throughout reads 3.1325 GHz against 3.1472 with the varactors and the pair on
*   the RF card, 0.47 % lower, where the schematic reads 3.1 MHz higher. The drawing's tank is set from its extraction, so the fixed MIM's
*   re-centring for the drawing (core_fmax, open on this drawing) has to take that 0.47 % in.
*   The band switches, the tail and the inverters sit at DC. The injection switch was sized and
*   its figures (shift, residual, gate charge) measured on the plain card, which leaves out its
*   gate resistance; it was not run on the RF card.
*   The instances give no rfmode (the default, 0), as the kit's schematic devices do.
*
* Transistors: 32 MOSFET instances (pair 2, diode and tail 2, varactors 2, injection switch 1,
*   band switches 5, band inverters 20); with m the inverters and switches are 62 and 31
*   devices. Passives: 14 cap_cmim instances, 14 rhigh.
*
* Start-up (the level above copies it; X is this instance):
*   .ic v(outp)={vdd+0.05} v(outn)={vdd-0.05} v(X.pi)={0.25*vdd+0.05} v(X.ni)={0.25*vdd-0.05}
*   The tank then starts near full amplitude (the coil carries about 20 mA at the kicked
*   operating point). Kicking outp/outn alone leaves 0.1 V on the coupling caps for about 64 ns.
*
* Simulated (schematic; benches/blocks/osc_core.sp: coil_pi, the real cml_buf into 100 fF and
* div_cml2 with cml2cmos as they stood, 35 fF wire load a side, vtune through 40 kohm with 20 pF,
* bias_beta's ib_osc; hand runs of the work tree, 2026-12-21, plain-card varactors, the deck's
* 5 ps steps unless a column says otherwise):
*   the deck as it stands (band 16, vtune 0.6 V, one pulse):
*   corner  freq GHz  amp V (diff peak)  idd mA  inj shift ps  pulse at ps  residual %  cgate fF
*   tt      3.1620    1.039              3.580   +49.7         42.0         14.3        290
*   slow    3.0550    1.015              3.775   +63.6         230.6        17.7        271
*   fast    3.2742    1.082              3.509   +38.3         177.9        11.7        317
*   (at 1.5 ps: 3.1644, 3.0571, 3.2768 GHz, amplitude the same to 0.1 mV; the shift moves with
*   where the pulse falls, 45.0, 233.3 and 180.9 ps there: +52.0, +63.2, +40.6 ps. With the RF
*   card at 3 ps: 3.1589, 3.0525, 3.2704 GHz, 1.025, 1.003, 1.063 V.)
*   idd is the vdd pin of core and coil (pair, inverters, vbi divider); ibias's 0.1 mA on top.
*   Tuning, every band at the DAC's bottom, middle and top (dac_r2r8's deck's vmin, their mean
*   and vmax at the corner, 0 V to 1.195 V at tt), the deck's runs as the blocks bench's tuning
*   sweep makes them:
*   corner  fmin (code 31, bottom)  fmax (code 0, top)  least overlap (pair)  steps top/bottom
*   tt      2.9291 GHz             3.4873 GHz          82.0 % (15/16)        1.90 / 1.96
*   slow    2.8207 GHz             3.3780 GHz          53.6 % (15/16)        1.61 / 1.66
*   fast    3.0452 GHz             3.6005 GHz          115.0 % (15/16)       2.24 / 2.34
*   (rows: <= 3.12, >= 3.28, >= 20 %). At 5 ps the frequency reads 1.7 to 3.4 MHz below runs
*   at 1.5 ps (fmin about 1.9 MHz low at tt, fmax about 3.2 MHz). The RF card at 3 ps (the
*   same runs): 2.9250 / 3.4865 GHz / 102.4 % (7/8) at tt, 2.8172 / 3.3773 / 71.8 % (15/16)
*   slow, 3.0408 / 3.5993 / 137.0 % (7/8) fast, range 2.10, 1.79, 2.47 steps at the top.
*   Least overlap at the pair 15/16 (the MSB's change) at every corner, the pair 7/8 within 1.1
*   points. "steps": the varactor's range in band steps at the top and bottom bands. Band step
*   (mid vtune) at the top 21.0 MHz (tt), 21.4 (slow), 20.5 (fast), at the MSB 17.6 (tt);
*   differential peak 0.91 to 1.23 V (tt), 0.88 to 1.22 V (slow), 0.96 to 1.26 V (fast). Diode
*   xmd at 100 uA (earlier runs): 0.68 V (tt), 0.77 V (slow), 0.61 V (fast).
*   Injection (earlier runs, RF-card varactors, 3 ps steps; one 50 ps pulse, 30 ps edges, 0 to
*   vdd on inj; band 16, mid vtune, eight pulse positions over a period): the phase step is a
*   sawtooth of period T/2 (the switch acts on both half cycles alike), about -30 to +66 ps; its
*   zero with rising slope, the lock point, puts the pulse centre 17 ps (tt), 14 ps (slow), 18
*   ps (fast) before a zero crossing of v(outp)-v(outn); slope there 0.83, 0.88, 0.90 (1 is a
*   full phase reset). Residual voltage at the end of the pulse's top 1 to 19 % of the
*   amplitude. tt table (pulse after the rising crossing, ps: shift, ps): 34: +43, 73: +65, 112:
*   -24, 151: +8, 190: +41, 229: +66, 268: -25, 307: +6.
.subckt osc_core outp outn vtune inj b0 b1 b2 b3 b4 ibias vdd vss
xm1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xm2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmt tail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=36
xcib ibias vss cap_cmim w=15u l=15u
xv1 vtune outp vtune vss sg13_lv_nmos w=20u l=0.25u ng=10
xv2 vtune outn vtune vss sg13_lv_nmos w=20u l=0.25u ng=10
xcfix outp outn cap_cmim w=18.8u l=18.8u
xcip outp pi cap_cmim w=55u l=55u m=4
xcin outn ni cap_cmim w=55u l=55u m=4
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
