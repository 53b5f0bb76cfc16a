* osc_core -- NMOS cross-coupled LC oscillator core of Nepilo: 5-bit MIM band bank, MOS varactors,
* AC-coupled NMOS injection switch (the coil coil_pi stays outside)
*
* Topology
*   outp, outn: the tank nodes (coil_pi across them, its centre tap at vdd in the level above).
*   xm1, xm2     cross-coupled NMOS pair, sources at tail; xmt NMOS tail, 32 x the diode xmd at
*                ibias, which bias_beta's ib_osc feeds with 41.7 uA (tt).
*   tail filter  xmd's gate (ibias) --xrf (1.07 Mohm)-- tg, xcib (1.19 pF) from tg to vss, tg on
*                the 32 tail units' gates: the diode's and bias_beta's noise reach the tail through
*                a pole near 125 kHz. The tail gate draws no DC, so tg sits at ibias.
*   xcfixa/b     fixed MIM, one from each tank node to vss (sets the band centre on the
*                drawing's extraction): 0.38 pF differential as two single-ended halves of 0.76 pF.
*   xv1, xv2     MOS varactors: gate on the tank node, source and drain on vtune, bulk vss.
*                vtune up lowers the gate-to-channel voltage and the capacitance: frequency up.
*   band bit k   outp --Cp(k)-- ap(k) --[NMOS switch xs(k), gate g(k)]-- an(k) --Cn(k)-- outn,
*                each cap m = 2^k units of 4u x 4.4u; ap(k), an(k) biased through 55.4 kohm
*                rhigh to nb(k) = not b(k). bk = 1: nodes at 0 V, gate at vdd: capacitor in.
*                bk = 0: nodes at vdd, gate at 0 V (Vgs -vdd, junctions reverse biased): out.
*                b(k) -> inverter xn1k/xp1k -> nb(k) -> inverter xn2k/xp2k (m = 2^k) -> g(k).
*   injection    outp --xcip (13.6 pF)-- pi --[xmi, gate inj]-- ni --xcin (13.6 pF)-- outn;
*                pi, ni biased at vbi = 0.253 vdd through 4.53 kohm rhigh each (divider
*                xrbt/xrbb), so that inj at vdd gives the switch 0.9 V of gate drive although the
*                tank sits at vdd. A pulse on inj shorts the tank.
*   Resistor values here are the kit models' (end resistance included), from a .op of each
*   resistor at tt (slow, fast in brackets) with 1 V across: xrip/xrin 4.53 kohm (4.65, 4.05),
*   xrp/xrn 55.4 kohm (57.6, 48.4), xrbt + xrbb 87.1 kohm (90.6, 76.2), xrf 1.07 Mohm (1.11,
*   0.93); capacitances from an .ac of each cap_cmim at 1 MHz, tt (slow +10 %, fast -10 %):
*   xcib 1.193 pF, xcfixa/b 0.763 pF each, xcip/xcin 4 x 3.411 pF = 13.64 pF each
*   (hand runs of the work tree, 2026-12-21).
*
* Ports (in order)
*   outp, outn  inout  tank nodes; to coil_pi la, lb; loaded by cml_buf and div_cml2
*   vtune       in     fine tuning, 0 V to vdd from dac_r2r8 (draws no DC current); up = faster
*   inj         in     injection switch gate, driven rail to rail by inj_pulse_edge; about 320 fF
*                      of gate charge-equivalent load with the extraction's gate wiring
*                      (osc_core_inj_cgate_ff of the blocks bench's runs below: 321.8 fF tt,
*                      308.3 slow, 333.1 fast)
*   b0..b4      in     band code, logic levels, b4 the MSB, 1 = capacitor in (code 0 highest band);
*                      each enters through the block's own inverter pair
*   ibias       in     41.7 uA (tt; 38.3 slow, 46.2 fast; 38.3 to 47.0 over the PVT sweep's
*                      points, bias_beta's header) sourced by bias_beta into the diode xmd (0.54 V
*                      at tt, 0.61 slow, 0.49 fast at the earlier 42.3, 46.8, 40.0 uA); no
*                      capacitor on it (xcib is on tg)
*   vdd, vss           supply; the pair's current comes through the coil's centre tap
*
* Device voltages. The thin-oxide MOS (sg13_lv) are rated at 1.65 V on |Vgs|, |Vgd| and |Vds|
*   (SG13G2 Process Specification, sections 2.1 and 2.2). The tank is centred at vdd, so every
*   gate on it sees vdd plus half the differential amplitude: the varactors' gate to channel at
*   vtune = 0 and the off band switches (gate 0, nodes at vdd plus most of the swing) are the
*   highest. The tank is current-limited, so its swing is set by the tail current: 32 x
*   bias_beta's ib_osc (41.7 uA at tt, 38.3 slow, 46.2 fast; before bias_beta's CTAT share,
*   42.3, 46.8, 40.0, and 26.5 to 69.5 uA over the PVT sweep's points); the core's and coil's supply
*   current while oscillating, osc_core_idd_ma of the block deck at band 16, vtune 0.6 V
*   (extracted, the blocks bench's runs below): 1.421 mA (tt), 1.503 (slow), 1.417 (fast),
*   the tail's current and the 13.8 uA of the vbi divider. With the earlier 100 uA (3.5 mA of tail)
*   the tank's single-ended peak reached 1.89 V at fast (the failure note "osc_core: the tank's
*   device voltages over the thin-oxide rating"); with 36 units of 42 uA one pulse far from the
*   lock point took the re-centred top bands to 1.672 V at fast (its third part), so the tail
*   has 32.
*
* Sizes and why
*   xm1, xm2 60u/0.13u ng=30: minimum L for the least capacitance per gm. Start-up margin: the
*     pair's negative conductance gm/2 (gm of one device at the balanced operating point, .op
*     of the block deck, injection off) times the tank's resistance at resonance Rp (the peak of
*     |Z| across outp-outn, AC with the tail off: osc_core's ibias held at 0 V, so that the
*     pair's conductance is out; the coil, varactors, bank, injection network and the tank's
*     real loads in), at band 31 and vtune 0, the tank's lowest Rp (extracted, 32 tail units,
*     bias_beta with its CTAT share; hand runs of 2026-12-22 with benches/pvt.py's headers):
*       point            tail mA  gm mS  Rp ohm  margin   (beta multiplier alone: tail, margin)
*       ss 1.14 V 105 C  1.212    6.83   365.6   1.25     (1.463, 1.42)
*       ss 1.14 V -40 C  1.237    8.29   373.7   1.55     (0.828, 1.17)
*       tt 1.14 V 105 C  1.320    7.10   387.9   1.38     (1.754, 1.68)
*       sf 1.14 V 105 C  1.378    7.38   387.4   1.43     (1.752, 1.69)
*       tt 1.2 V 27 C    1.357    7.94   394.6   1.57     (1.373, 1.58)
*       fs 1.2 V 27 C    1.303    7.75   394.4   1.53     (1.376, 1.59)
*       fs 1.26 V 105 C  1.369    7.27   390.3   1.42     (1.890, 1.77)
*       ff 1.26 V -40 C  1.547    9.32   422.3   1.97     (1.355, 1.79)
*       ff 1.26 V 105 C  1.585    8.08   412.0   1.66     (2.277, 2.14)
*     (Rp from the new bias's runs; the old margins with the same Rp.) The least margin, 1.25
*     at the slow corner, is where the current and the mobility are both lowest; with the beta
*     multiplier alone the least was 1.17 at ss, 1.14 V, -40 C, where its current fell to 0.83
*     mA. A larger pair or tail would raise it, but the tail's current is bound by the device
*     voltages at the fast, high-supply end (below), and the pair's capacitance by the tuning
*     range. The oscillator starts at every band and corner of the blocks bench's sweeps below.
*     Its steady differential peak at band 31, vtune 0 (the lowest Rp; block deck, inj=0, from
*     8.5 ns): 0.206 V at ss, 1.14 V, 105 C (103 mV a side against div_cml2's 88 mV), 0.280 V
*     at ss, 1.14 V, -40 C, 0.394 V at ff, 1.26 V, 105 C; at the loop's band near 3.2 GHz the
*     slow corner's is 0.353 V (band 7, vtune 0.481 V), the PVT sweep's tank figure.
*   xmd 2u/0.5u, xmt the same with m=32: 32 x 41.7 uA. L 0.5u for the tail's output resistance and
*     mirror matching. 32 rather than 36 units: the re-centred top bands have a higher tank
*     impedance, and one pulse far from the lock point (fast, band 0, vtune 0, extracted) took a
*     varactor's gate to channel to 1.672 V with 36 units, 1.655 with 34 and 1.636 with 32 (the
*     one-pulse checks below). The common centroid keeps its centre: the two outer rows lose
*     their end units.
*   xrf rhigh 0.5u x 20u, 16 stripes (b=15: 337.7 um of centre line, 1.07 Mohm by the kit's
*     model at tt, end resistance included) and xcib cap_cmim 36u x 22u (1.19 pF): pole 125 kHz,
*     time constant 1.28 us. Tail current noise (tt, .noise of the tail's drain current with
*     bias_beta, the diode and the tail alone, the tail's drain held at 0.5 V; schematic, 36
*     units, hand runs 2026-12-21), nA/sqrt(Hz), before (xcib 15u x 15u on the diode's gate, no
*     resistor) and with the filter: 100 kHz 0.92 / 1.26 (the resistor's own noise under its
*     pole), 1 MHz 0.41 / 0.16, 3 MHz 0.34 / 0.057, 10 MHz 0.28 / 0.022, 50 MHz 0.11 / 0.013:
*     above the pole the tail's own units are what is left. 1 pF with 1 Mohm read 0.164 nA at
*     1 MHz, 2 pF 0.10: the cap was taken as large as the place above the left coupling column
*     holds. xcib also keeps the tank's second harmonic, coupled through the tail's drain-gate
*     capacitance, off the tail gate: 5 mV peak to peak on tg (schematic, fast, band 0). After a
*     supply step the tail current takes about 5 time constants (6 us) to settle; the benches
*     start from the operating point (.ic, no uic), where tg = ibias.
*   xv1, xv2 20u/0.25u ng=10 (2 um fingers), the kit's plain card (rfmode=0, see Device cards):
*     the varactor range gives the least band overlap in the tuning table below (extracted)
*     against the 20 % row. L 0.25u: a short channel for Q with little overlap share.
*   xcfixa, xcfixb cap_cmim 22.5u x 22.5u each (0.763 pF by the kit's model at tt), xcfixa
*     from outp to vss, xcfixb from outn to vss (0.38 pF differential in all): sized on the
*     drawing's extraction, which puts about 100 fF of wiring on each tank node and 181 fF on
*     each coupling node: 22.5 um puts fmax at slow and fmin at fast each about 77 MHz inside
*     their rows (hand runs of the extraction with the fixed MIM edited: 26.61 um read fmax
*     3.057 GHz at slow, 22 um 3.368, 18 um 3.654; the failure note "osc_core: the extracted core
*     misses core_fmax at every corner"). The schematic alone, without that wiring, runs about
*     11 % faster and misses tune_low: fmin (band 31, vtune 0) 3.1502 GHz at tt, 3.2769 at fast,
*     fmax (band 0, DAC top) 3.9242 at tt, 3.8073 at slow (hand runs of the block deck's sweep
*     point, 2026-12-21); every bench of both configurations simulates the extraction, and a hand
*     run of a deck on the schematics (benches/ngrun.py outside signoff) reads these high bands.
*     Single-ended rather than one cap across the tank, for
*     the tank's common mode: the injection switch's channel charge (drawn from pi/ni as inj
*     rises, given back as it falls) reaches the tank's common mode through the coupling caps,
*     and with only the devices' and loads' capacitance there, held by the coil's centre tap
*     alone, the common mode dipped about 0.3 V and rang back up to about 0.3 V over vdd after
*     each pulse (schematic, the cap across the tank: 1.849 V at fast, band 0, vtune 0, against
*     1.649 V single-ended, hand runs of 2026-12-21 at the 26.61 um size). The two halves add to
*     the common mode and nothing to the differential mode beyond their series value. Each
*     bottom plate is on vss, so neither tank node carries a bottom plate's parasitic. The
*     kit's model (capacitors_mod.lib: cmim_core, C = CJ w l + CJSW 2 (w + l), CJ = 1.5 fF/um2
*     at typical, CJSW = 0.04 fF/um): 1.5 x 506.25 + 0.04 x 90 = 759.38 + 3.60 = 762.98 fF.
*   band unit: cap_cmim 4u x 4.4u (26.4 fF a side, 13.2 fF differential in series) with switch
*     12u/0.13u ng=4 (71 ohm at Vgs 1.1 V, 0.1 V across: DC test), unit branch Q = 2/(w C Ron)
*     about 53 at 3.2 GHz. Bit k uses m = 2^k of the same unit (cap, switch, driving
*     inverter), so that the bank stays binary with its parasitics.
*   xrp(k), xrn(k) rhigh 0.5u x 17u (55.4 kohm by the kit's model at tt): bias of the switch
*     nodes; they load each tank side with about 55 kohm per bit (about 3 % of the tank's
*     conductance for all five). Time constant after a band change: 55.4 kohm x 26.4 fF =
*     1.5 ns per unit times m for ap/an: up to about 23 ns for b4 (band changes are rare and far
*     from the measured windows).
*   inverters: first 0.5u/1u (n/p), second 0.5u/1u with m = 2^k (drives 2^k switch gates);
*     static inputs, minimum size.
*   xcip, xcin cap_cmim 4 x 41.25u x 55u each (13.64 pF by the kit's model at tt): in series
*     6.8 pF across a tank of about 0.8 to 1.2 pF differential. The coupling cap trades the
*     injection's strength against its memory and the bottom plates' load on the tank. One
*     pulse of the block deck at 8 positions 40 ps apart (band 16, vtune 0.6 V; extracted, 32
*     tail units, the plates' share of pi/ni to vss scaled with the area for the other sizes;
*     hand runs 2026-12-21): residual tank voltage at the pulse's top (osc_core_inj_resid_pct)
*     largest / mean over the positions, and the span of the phase step (ps):
*       a side   slow resid    slow step span   tt resid      tt step span   memory (slow)
*       18.2 pF  23.4 / 15.3   -28.5 .. 41.7    17.2 / 11.4   -26.0 .. 60.4  94.9 ns
*       13.6 pF  25.4 / 16.0   -28.8 .. 50.5    19.8 / 12.7   -25.7 .. 58.4  71.6 ns
*        9.1 pF  29.0 / 18.1   -17.2 .. 42.4    24.6 / 15.0   -12.7 .. 47.9  (48 ns, computed)
*     13.6 pF keeps the phase step's span of 18.2 pF (9.1 pF loses a quarter of it) and the
*     residual within 2 points, takes 23 fF off each coupling node's load to vss (the tank
*     sees it in series with the cap) and 6000 um2 off the drawing, and shortens the memory by
*     a quarter. The memory, the decay of pi - ni from a 0.1 V offset with the tank at rest
*     (tail off; extracted, hand runs 2026-12-21; 1/e time, the 1/e^2 time twice it): 13.6 pF
*     63.5 ns (tt), 71.6 (slow), 51.2 (fast); 18.2 pF 84.2, 94.9, 67.8 ns. It is R C of xrip
*     (xrin) and one coupling cap: 4.65 kohm x 15.0 pF = 70 ns at slow. The closed loop's
*     settling after a reference phase step at slow, which this memory slows, was not rerun.
*   xmi 240u/0.13u ng=120 (2 um fingers): 3.7 ohm on (from 11 ohm measured for 80u at Vgs
*     1.1 V, 0.1 V across) and about 60 mA of saturation current, more than the inductor's peak
*     current that flows on through the short. 80u and 160u were tried (earlier injection
*     sweeps): 80u left 60 to 80 % of the voltage, 160u gave a phase step that was not monotonic
*     near the voltage peak.
*   xrip, xrin rhigh 0.5u x 1.3u (4.53 kohm by the kit's model at tt, end resistance included;
*     about 3.5 kohm by sheet resistance alone): pi, ni bias; 9.1 kohm differential across the
*     tank through the coupling caps. The bias is also the memory of the injection: each pulse
*     leaves a charge on the coupling caps that depends on the tank's phase at the pulse, and it
*     leaks away with the time constant above; 20 kohm (then with 18.2 pF, 360 ns) left the
*     closed loop's phase drifting 15 ps over 20 periods after a reference step.
*   xrbt, xrbb rhigh 0.5u x 20u and 0.5u x 6.7u (87.1 kohm in all by the kit's model at tt,
*     13.8 uA): vbi = 0.253 vdd (0.303 V tt). pi and ni swing vbi +- half the differential
*     amplitude; around one pulse at 8 positions (extracted, hand runs 2026-12-21) their lowest
*     is 0.014 V (fast, band 0, vtune 0), 0.012 V (slow, band 0, vtune 0), 0.045 V (tt, band 16,
*     vtune 0.6 V), so the switch's junctions are not forward biased; pi's highest 0.68 V (fast)
*     stays below the gate drive's reach when inj is low.
* Estimated wire loads: none in the schematic (the level above keeps cw_outp, cw_outn, the
*   routes outside the cell); the drawing's extraction, which every bench simulates as
*   osc_core, carries its own: 100.4 fF on outp and 99.9 fF on outn, 181.2 / 182.6 fF on pi /
*   ni (signoff's extraction of the drawing, capacitance only, 2026-12-21; 105.5 / 105.0 and
*   207.0 / 208.3 fF in the drawing before, with 18.2 pF coupling caps).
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
* Simulated (extracted: the drawing's extraction merged by finger, the other blocks schematic;
* benches/blocks/osc_core.sp: coil_pi, the real cml_buf into 100 fF and div_cml2 with cml2cmos,
* 35 fF wire load a side outside the cell, vtune through 40 kohm with 20 pF, bias_beta's ib_osc
* over 7.5 fF; 5 ps steps):
*   Tuning, the blocks bench's sweep (`signoff sim signoff/nepilo.toml blocks --corner X` of the
*   work tree, 2026-12-21, one run a corner; 4 ns, no injection, the DAC's bottom and top from
*   the DAC deck of the same run); the points that set the rows:
*   corner  fmin (31, bottom)  fmax (0, top)  overlap 15/16  overlap 7/8   (rows <= 3.12 GHz, >= 3.28 GHz, >= 20 %)
*   tt      2.9359 GHz         3.4452 GHz     65.2 %         68.1 %
*   slow    2.8388 GHz         3.3565 GHz     39.5 %         41.7 %
*   fast    3.0422 GHz         3.5387 GHz     97.5 %         101.3 %
*   Margins: fmin 78 MHz (fast), fmax 77 MHz (slow), overlap 19.5 points (slow). Band 16 at
*   vtune 0.6 V (the block deck's own point): 3.1439 / 3.0530 / 3.2417 GHz, differential peak
*   0.400 / 0.385 / 0.432 V, core and coil supply 1.421 / 1.503 / 1.417 mA (tt / slow / fast);
*   the model's preset bands 13 / 7 / 20. The same runs' injection figures at their one pulse
*   (a sample of where the pulse lands): osc_core_inj_resid_pct 16.0 / 25.4 / 4.5 %,
*   inj_pulse_edge_resid_pct 21.4 / 43.0 / 3.3 % (the real pulse, read at its falling edge).
*   core_fmax (bench core of signoff/osc_core.toml: band 0, the real DAC at code 255, 3 ps,
*   from 8 ns; `signoff run signoff/osc_core.toml`, 2026-12-21): 3.4481 (tt), 3.3594 (slow),
*   3.5418 (fast) GHz against >= 3.28.
*   Device voltages (hand runs of a copy of the block deck that measures |Vgs|, |Vgd|, |Vds| of
*   every MOSFET of the extracted osc_core, 2026-12-21): free running over 8.5 to 10 ns, and
*   one pulse of the deck (50 ps, 30 ps edges) at 8 positions 37 ps apart from 8.0 ns on the
*   free-running tank (most positions far from the lock point: a start, not the locked state),
*   window 0.1 ns before to 2 ns after the pulse; largest over the positions (V):
*   corner  band, vtune         free running      one pulse
*   fast    0, 0 V              1.524 (xv2)       1.636 (xv1, gate to channel)
*   fast    8, 0 V              1.498             1.615
*   fast    16, 0 V             1.475             1.595
*   fast    31, 0 V             1.442             1.564
*   fast    0, top 1.255 V      1.449 (xs4 off)   1.496
*   tt      0, 0 V              1.451             1.549
*   tt      16, 0 V             1.397             1.495
*   tt      0, top 1.195 V      1.384 (xs4)       1.412
*   slow    0, 0 V              1.390             1.457
*   slow    31, 0 V             1.288             1.381
*   Every device within 1.65 V; the least margin 14 mV (fast, band 0, vtune 0, after a pulse far
*   from the lock point); the largest are always a varactor's gate to channel (vtune 0) or an
*   off band switch (DAC top). (These runs with the beta multiplier alone, 40.0 uA at fast.)
*   With bias_beta's CTAT share, at the band the loop takes at each 1.26 V point of the PVT
*   sweep and vtune 0, the DAC's bottom (hand runs of the same kind, 2026-12-22: one pulse of
*   the block deck at 8 positions 37 ps apart from 8.0 ns, window 0.05 to 2.15 ns after the
*   reference edge; free running 8.5 to 10 ns; the least margin to 1.65 V, always varactor
*   x38's gate to channel):
*   point             band  ib_osc uA  free running  one pulse   (beta multiplier alone)
*   ff 1.26 V -40 C   20    46.2       0.152 V       0.050 V     (40.0 uA: 0.185, 0.082)
*   ff 1.26 V 105 C   19    47.0       0.167         0.072       (69.5 uA: 0.059, -0.025)
*   tt 1.26 V -40 C   13    43.7       0.165         0.067       (33.5 uA: 0.222, 0.122)
*   fs 1.26 V -40 C   13    41.3       0.176         0.077
*   (fast band 0, vtune 0, not a band the loop takes at fast: 0.086, 0.001.) With the beta
*   multiplier alone, one pulse at ff, 1.26 V, 105 C took the varactor 25 mV over the rating
*   and the free-running tank within 59 mV of it; with the CTAT share every point of the sweep
*   keeps 0.15 V free running and 0.05 V after a pulse far from the lock point. The locked
*   loop's own figure is worst_vmargin_v of the loop bench at each point (docs/pvt.md). The schematic's figures at the earlier sizes (fixed MIM
*   26.61u, coupling caps 18.2 pF, 36 tail units) are in the failure note "osc_core: the tank's
*   device voltages over the thin-oxide rating".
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
