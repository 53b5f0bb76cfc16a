# Trim deck with edge_gen_div: the detector's zero is not the tank's, and it moves with the lock state

Symptom: with the divider-framed edge generator (circuits/edge_gen_div.spice) in the loop's
circuit, the DAC code at which the two windows are equal (P - F = 0 at the gro_tdc input) is
not the code at which the tank runs at 312.5 ps between injections. With the framing code that
the logic's framing mode would take (the middle one of the codes whose post window holds the
framing sample), the zero at tt lies at codes 151.3 to 160.2 over the four lock states, and the
tank's period error there goes from -0.050 to +0.136 ps a cycle (-1.6 to +4.4 ps over the 32
cycles of a reference period). At fast (three lock states) the period error at the zero is
-0.046 to +0.013 ps, at slow -0.027 ps in one state, about +0.13 ps (extrapolated) in a second,
and in a third (slow s2) P - F moves by only 0.12 ps a code and was still -0.86 ps at code 181,
where the tank already runs 0.34 ps a cycle fast: no zero within the codes run.

Four-cycle windows with the second-latest framing code (last section, 2026-12-20, schematic):
within +-0.05 ps a cycle at tt (four states) and fast (s1, s2), at slow in s1 and s4, not in
slow s2 and s3 (+0.060, +0.070 ps), where the closing clk1.6 edge still comes on a displaced
edge 1.0 to 1.2 ns after the pulse.

Cause: the clk1.6 edges that the divider chain makes in the first nanosecond after the pulse
are displaced by -12.0 to +9.7 ps (div_cml2's delay while the tank recovers), and the middle
framing code's post window closes on one of them (its closing clk1.6 edge comes 381 to 917 ps
after the pulse in every state run but fast s2, where it comes 991 ps after and is not
displaced). With the latest of the codes that hold the sample (middle + 1) the post window
closes past that transient: at tt the zero's period error was then +0.032 ps (s1) and +0.013
ps (s2), the two states run with it. Taking the displacement out, the tank's own part of P - F has its zero at
the same code in every lock state of a corner (tt 156.3 to 156.9, slow 160.7 to 161.3, fast
151.2 to 151.4), where the tank runs within +0.009 to +0.031 ps of 312.5 ps.

## What was run

- circuits/top/nepilo_div.spice: circuits/top/nepilo.spice with edge_gen_div in edge_gen's
  place (clk = clk1.6, c8 c4 c2 div from the TSPC chain, pls = the injection switch's gate
  injg, win into gro_tdc, fs out), the frame codes fp, ff as ports, the routes of the block
  deck (clk1.6 30 um, each stage output 10 um), a 30 um tap of injg and fs's route.
- benches/trim_div.sp: benches/trim.sp on that circuit: band, DAC and frame codes static
  (fp from `.param fp`, ff = fp + 10 mod 16), inj_en and sel as trim.sp drives them, and
  `.param tsh` shifting the reference and the logic's sources together to reach the other
  lock states. With a sel that toggles at each falling reference edge, edge_gen_div puts both
  windows of a pair in one reference period: P 0.6 to 1.8 ns after the rising edge of an odd
  period (sel = 1), F 6.8 to 8.0 ns after it (sel = 0); the even periods have none. The deck
  measures the pair of period 9 and, as trim_e_prev_ps, that of period 7, the tank figures of
  trim.sp (trim_tfree_ps: 22 cycles from 4 ns after the edge), the windows' edges against the
  pulse and the reference edge, the framing sample fs, and writes the waveforms.
- Each run: schematic, by `benches/trim_div_run.py NAME CORNER band= code= fp= [tsh=]` (a few
  lines around nepilo_bench.set_params and benches/ngrun.py; vt = code x vdd / 256, about the
  DAC's voltage at the code), run folder build/run/NAME of the work tree, KLU and trap as
  trim.sp, 9 to 12 minutes a run on one core, 2026-12-20. period_err below is
  measure.period_err on the tank's rising crossings over periods 7 to 9 of the run (5 ns after
  each reference edge to the next), beside the deck's trim_tfree_ps. Every figure below was
  read from the run's waveform as well (tank crossings, clk1.6 edges, windows, m, sel, fs).

## sel timing

edge_gen_div takes sel directly (no latch), so sel must change while neither selected match is
under way. Its header allows about 5.1 ns after the reference edge ("At 5.1 ns neither
selected match is under way": m_p has fallen by 1.5 ns, m_f's pair register loads after 5.34
ns, m_f rises after 5.96 ns, for a pulse at 1.95 ns). The trim deck's sel changes 5.039 ns
after the reference edge (40 ps after the falling edge), inside that interval. In every run
the nearest transition of m, m_p or m_f came at least 2.5 ns before a sel change and at least
1.18 ns after it (m_f's rise at 6.22 ns, fast s3), m, m_p and m_f were at most 16 mV at every
sel change, m was high at exactly one sampling edge (ckr) per window and below 60 mV at every
other one, and every transition of m (the short glitch at the pair's first edge included) kept
at least 121 ps after and 233 ps before a sampling edge. This held with the pulse at 1.64 ns
(fast) and 2.29 ns (slow) as well as at 1.94 ns (tt). So sel at 5.04 ns is fine.

## Framing by hand

ts is the framing sampler's clock (sck rising; pulse + 124 ps at tt). Code fp + k opens 625k ps
after fp's window, so the codes whose window holds ts are those with
-(P close - ts) <= 625k <= ts - P open. In every state three consecutive codes held it; the
middle one was taken, and fs was vdd after every P pulse and below 1 uV after the others:

| corner, state (tsh, ps) | tank / clk1.6 phase, period 9 (ps) | codes holding ts | middle |
|---|---|---|---|
| tt s1 (0) | 91-98 / 193-200 | 0, 1, 2 | 1 |
| tt s2 (312.5: the divider's other phase) | 88-91 / 503-505 | 1, 2, 3 | 2 |
| tt s3 (156.25: the tank's other lock point) | 247-251 / 37-40 | 1, 2, 3 | 2 |
| tt s4 (468.75) | 245-248 / 346-350 | 1, 2, 3 | 2 |
| slow s1 (0) | 299-303 / 184-188 | 1, 2, 3 | 2 |
| slow s2 (312.5) | 296-301 / 493-498 | 1, 2, 3 | 2 |
| slow s3 (156.25) | 145-155 / 29-40 | 1, 2, 3 | 2 |
| fast s1 (0) | 98-104 / 129-135 | 0, 1, 2 | 1 |
| fast s2 (312.5) | 103-108 / 447-451 | 1, 2, 3 | 2 |
| fast s3 (156.25) | 256-261 / 600-604 | 0, 1, 2 | 1 |

(tank phase: the tank's first rising crossing after the reference edge, trim_tank_ph_ps;
clk1.6 phase: the first falling clk1.6 crossing after it, trim_clk_ph_ps.) The middle code's P
opens 560 to 1070 ps before the pulse and closes 833 to 1348 ps after it. At slow the pulse
comes 2.29 ns after the reference edge, so P opens up to 1.69 ns after it, later than the
0.76 to 1.50 ns of edge_gen_div's header, which assumed the pulse at 1.95 ns at every corner;
F still closes by 9.87 ns.

## Runs (period 9; E = trim_e_ps = P - F; ps unless a code)

| run folder | corner | tsh | band | code | fp / ff | E | E prev | P | F | tfree | period_err | Tinj | drift | tank ph | clk ph | P open / close - pulse | F open / close - ref | ts - P open / P close - ts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_c151_fp1 | tt | 0 | 14 | 151 | 1 / 11 | -0.070 | -0.182 | 1910.78 | 1910.85 | 312.635 | +0.141 | 299.56 | 0.34 | 98.4 | 199.8 | -1026 / 885 | 7158 / 9068 | 1149 / 762 |
| tt_c155_fp1 | tt | 0 | 14 | 155 | 1 / 11 | +1.048 | +0.965 | 1911.40 | 1910.35 | 312.554 | +0.059 | 300.96 | 0.31 | 94.9 | 196.4 | -1030 / 882 | 7155 / 9065 | 1152 / 759 |
| tt_c158_fp1 | tt | 0 | 14 | 158 | 1 / 11 | +1.923 | +1.867 | 1911.90 | 1909.98 | 312.493 | -0.004 | 302.48 | 0.18 | 92.2 | 193.8 | -1032 / 880 | 7153 / 9063 | 1155 / 757 |
| tt_c155_fp2 | tt | 0 | 14 | 155 | 2 / 12 | -0.783 | -0.734 | 1908.71 | 1909.49 | 312.554 | +0.059 | 300.96 | 0.31 | 94.9 | 196.4 | -404 / 1504 | 7781 / 9690 | 527 / 1382 |
| tt_c158_fp2 | tt | 0 | 14 | 158 | 2 / 12 | +1.085 | +1.117 | 1910.19 | 1909.10 | 312.493 | -0.004 | 302.48 | 0.18 | 92.2 | 193.8 | -407 / 1503 | 7778 / 9688 | 530 / 1381 |
| tt_s2_c158_fp1 | tt | 312.5 | 14 | 158 | 1 / 11 | -0.630 | -0.567 | 1909.36 | 1909.99 | 312.493 | -0.004 | 302.48 | 0.18 | 92.2 | 506.5 | -1345 / 565 | 6841 / 8750 | 1467 / 442 |
| tt_s2_c158_fp2 | tt | 312.5 | 14 | 158 | 2 / 12 | -1.695 | -1.615 | 1907.43 | 1909.13 | 312.493 | -0.004 | 302.48 | 0.18 | 92.2 | 506.5 | -719 / 1188 | 7466 / 9375 | 842 / 1066 |
| tt_s2_c161_fp2 | tt | 312.5 | 14 | 161 | 2 / 12 | +0.674 | +0.737 | 1909.41 | 1908.73 | 312.427 | -0.068 | 303.91 | 0.19 | 89.4 | 503.6 | -722 / 1187 | 7464 / 9372 | 845 / 1065 |
| tt_s3_c158_fp1 | tt | 156.25 | 14 | 158 | 1 / 11 | -2.838 | -2.858 | 1907.15 | 1909.99 | 312.491 | -0.005 | 313.93 | 0.24 | 248.5 | 37.6 | -1189 / 719 | 6997 / 8907 | 1311 / 596 |
| tt_s3_c155_fp2 | tt | 156.25 | 14 | 155 | 2 / 12 | -0.574 | -0.504 | 1908.92 | 1909.49 | 312.551 | +0.058 | 312.13 | 0.25 | 251.2 | 40.2 | -560 / 1348 | 7624 / 9534 | 683 / 1226 |
| tt_s3_c158_fp2 | tt | 156.25 | 14 | 158 | 2 / 12 | +1.502 | +1.547 | 1910.61 | 1909.11 | 312.491 | -0.005 | 313.93 | 0.24 | 248.5 | 37.6 | -563 / 1347 | 7622 / 9531 | 686 / 1225 |
| tt_s4_c158_fp2 | tt | 468.75 | 14 | 158 | 2 / 12 | -0.742 | -0.709 | 1908.39 | 1909.13 | 312.491 | -0.005 | 313.93 | 0.24 | 248.5 | 350.3 | -876 / 1033 | 7310 / 9219 | 998 / 910 |
| tt_s4_c161_fp2 | tt | 468.75 | 14 | 161 | 2 / 12 | +1.045 | +1.073 | 1909.78 | 1908.74 | 312.427 | -0.068 | 315.80 | 0.19 | 245.7 | 347.5 | -879 / 1031 | 7308 / 9216 | 1001 / 909 |
| tt_s2_c158_fp3 | tt | 312.5 | 14 | 158 | 3 / 13 | +0.51 (waveform) | - | 1910.44 | 1909.93 | 312.493 | -0.004 | 302.48 | 0.18 | 92.2 | 506.5 | -95 / 1815 | 8090 / 9999 | 226 / 1690 |
| tt_s2_c161_fp3 | tt | 312.5 | 14 | 161 | 3 / 13 | +2.439 | +2.459 | 1911.99 | 1909.55 | 312.427 | -0.068 | 303.91 | 0.19 | 89.4 | 503.6 | -98 / 1814 | 8088 / 9998 | 224 / 1688 |
| slow_c161_fp2 | slow | 0 | 8 | 161 | 2 / 12 | -1.097 | -1.036 | 1922.06 | 1923.16 | 312.503 | +0.012 | 313.09 | -0.32 | 303.1 | 187.5 | -600 / 1322 | 7943 / 9866 | 787 / 1135 |
| slow_c165_fp2 | slow | 0 | 8 | 165 | 2 / 12 | +0.771 | +0.777 | 1923.52 | 1922.75 | 312.436 | -0.054 | 315.04 | -0.39 | 300.2 | 184.7 | -603 / 1320 | 7941 / 9863 | 791 / 1133 |
| slow_s2_c163_fp2 | slow | 312.5 | 8 | 163 | 2 / 12 | -2.903 | -2.773 | 1920.04 | 1922.94 | 312.472 | -0.021 | 314.06 | -0.35 | 301.6 | 498.9 | -914 / 1006 | 7629 / 9552 | 1101 / 819 |
| slow_s2_c169_fp2 | slow | 312.5 | 8 | 169 | 2 / 12 | -2.250 | -2.149 | 1920.06 | 1922.31 | 312.369 | -0.123 | 317.06 | -0.46 | 297.3 | 494.5 | -919 / 1001 | 7626 / 9548 | 1106 / 814 |
| slow_s2_c181_fp2 | slow | 312.5 | 8 | 181 | 2 / 12 | -0.859 | -0.827 | 1920.10 | 1920.95 | 312.149 | -0.340 | 323.58 | -0.75 | 288.1 | 485.5 | -928 / 992 | 7619 / 9540 | 1116 / 804 |
| slow_s3_c148_fp2 | slow | 156.25 | 8 | 148 | 2 / 12 | -7.249 | -6.669 | 1917.30 | 1924.55 | 312.732 | +0.238 | 307.71 | 1.10 | 303.8 | 187.8 | -600 / 1318 | 7942 / 9867 | 786 / 1131 |
| slow_s3_c152_fp2 | slow | 156.25 | 8 | 152 | 2 / 12 | +0.337 | +0.107 | 1924.23 | 1923.89 | 312.626 | +0.114 | 306.39 | -0.85 | 155.7 | 39.9 | -748 / 1176 | 7794 / 9717 | 934 / 990 |
| slow_s3_c158_fp2 | slow | 156.25 | 8 | 158 | 2 / 12 | +1.448 | +1.510 | 1924.89 | 1923.44 | 312.555 | +0.060 | 302.09 | -0.33 | 149.1 | 33.4 | -754 / 1171 | 7788 / 9712 | 941 / 984 |
| slow_s3_c163_fp2 | slow | 156.25 | 8 | 163 | 2 / 12 | +2.681 | +2.719 | 1925.63 | 1922.95 | 312.470 | -0.021 | 302.55 | -0.35 | 145.4 | 29.9 | -758 / 1168 | 7785 / 9708 | 945 / 980 |
| fast_c152_fp1 | fast | 0 | 21 | 152 | 1 / 11 | -1.670 | -1.550 | 1899.57 | 1901.24 | 312.502 | +0.002 | 303.44 | 0.32 | 104.5 | 135.3 | -910 / 990 | 6980 / 8881 | 997 / 903 |
| fast_c157_fp1 | fast | 0 | 21 | 157 | 1 / 11 | +2.491 | +2.598 | 1903.01 | 1900.52 | 312.382 | -0.117 | 306.47 | 0.25 | 99.0 | 129.9 | -916 / 987 | 6975 / 8876 | 1002 / 901 |
| fast_c152_fp2 | fast | 0 | 21 | 152 | 2 / 12 | +0.424 | +0.501 | 1900.89 | 1900.47 | 312.502 | +0.002 | 303.44 | 0.32 | 104.5 | 135.3 | -285 / 1616 | 7605 / 9506 | 371 / 1530 |
| fast_s2_c149_fp2 | fast | 312.5 | 21 | 149 | 2 / 12 | -1.822 | -1.711 | 1899.14 | 1900.96 | 312.569 | +0.072 | 301.90 | 0.32 | 107.6 | 451.1 | -594 / 1305 | 7295 / 9196 | 681 / 1219 |
| fast_s2_c152_fp2 | fast | 312.5 | 21 | 152 | 2 / 12 | +0.364 | +0.456 | 1900.89 | 1900.53 | 312.502 | +0.002 | 303.44 | 0.32 | 104.5 | 447.9 | -597 / 1304 | 7293 / 9193 | 684 / 1217 |
| fast_s3_c152_fp1 | fast | 156.25 | 21 | 152 | 1 / 11 | -0.580 | -0.481 | 1900.66 | 1901.24 | 312.501 | +0.002 | 313.47 | 0.30 | 260.8 | 604.2 | -1066 / 834 | 6823 / 8725 | 1153 / 748 |
| fast_s3_c155_fp1 | fast | 156.25 | 21 | 155 | 1 / 11 | +1.525 | +1.615 | 1902.34 | 1900.81 | 312.429 | -0.069 | 315.58 | 0.27 | 257.5 | 600.9 | -1070 / 833 | 6821 / 8722 | 1156 / 746 |

(tfree = trim_tfree_ps; Tinj = trim_tinj_ps, the rising-to-rising cycle in which the pulse
starts; trim_inj_ns was 1.935 at tt, 2.294 at slow, 1.639 at fast.) tt_s2_c158_fp3 printed no
figure: its F closed 9999.4 ps after the reference edge, 0.6 ps after the deck's check allowed
then (edge n + 10 ns as the deck places it); its P and F are read from its waveform (the same
reading gives tt_s2_c161_fp3's to 0.01 ps), and the check now allows 0.5 ns more.
slow_s3_c148_fp2 landed in slow s1's lock state (tank 304, clk1.6 188 ps), not in s3. Runs of the same corner,
code and tsh have the same tank to 0.3 fs (fp changes only the window path). The tank's phase
still crept by 0.2 to 0.5 ps a period at period 9 (drift), as in trim.sp with edge_gen; E moved
by at most 0.13 ps from period 7 to 9, except slow_s3_c152_fp2 (+0.23 ps), whose tank was
still pulling in (its phase moved from 208 to 155 ps over periods 2 to 9, drift -0.85 ps at
period 9): its figures and the slow s3 zero taken from it are the least settled here. At slow
the tank slipped one cycle in period 2 or 3 of the s1 and s2 runs (33 cycles) before settling;
periods 4 to 9 held 32 each.

## The zero against the tank (linear between the two codes of each line)

| corner, state, framing | codes | dE/dcode | ideal -32 dT/dcode | zero (code) | tfree there | period_err there | x 32 |
|---|---|---|---|---|---|---|---|
| tt s1, fp 1 (middle) | 151, 155 | 0.280 | 0.648 | 151.25 | 312.630 | +0.136 | +4.35 |
| tt s1, fp 2 (middle + 1) | 155, 158 | 0.623 | 0.651 | 156.26 | 312.528 | +0.032 | +1.03 |
| tt s2, fp 2 (middle) | 158, 161 | 0.790 | 0.704 | 160.15 | 312.446 | -0.050 | -1.59 |
| tt s3, fp 2 (middle) | 155, 158 | 0.692 | 0.640 | 155.83 | 312.534 | +0.041 | +1.30 |
| tt s4, fp 2 (middle) | 158, 161 | 0.596 | 0.683 | 159.25 | 312.464 | -0.031 | -0.99 |
| tt s2, fp 3 (middle + 1) | 158, 161 | 0.643 | 0.704 | 157.21 | 312.510 | +0.013 | +0.40 |
| slow s1, fp 2 (middle) | 161, 165 | 0.467 | 0.536 | 163.35 | 312.464 | -0.027 | -0.87 |
| slow s2, fp 2 (middle) | 169, 181 | 0.116 | 0.587 | not reached (linear: 188) | - | - | - |
| slow s3, fp 2 (middle) | 152, 158 | 0.185 | 0.379 | 150.18 (extrapolated) | 312.648 | +0.130 | +4.17 |
| fast s1, fp 1 (middle) | 152, 157 | 0.832 | 0.768 | 154.01 | 312.454 | -0.046 | -1.47 |
| fast s2, fp 2 (middle) | 149, 152 | 0.729 | 0.715 | 151.50 | 312.513 | +0.013 | +0.43 |
| fast s3, fp 1 (middle) | 152, 155 | 0.702 | 0.768 | 152.83 | 312.481 | -0.018 | -0.57 |

tt s1 with fp 1 between codes 155 and 158 gives the same zero (151.41, tfree 312.627). For
scale: the clean-clone CI's trim runs with edge_gen at tt (build/signoff/nepilo/spec/loop/tt/
params/trim_pull and trim_free, codes 158 and 170; not rerun here) put its zero at code 158.8
with trim_tfree 312.474 ps (-0.026 ps).

## Cause, from the waveforms

With the windows made of clk1.6 edges, E splits into the tank's part (the differences of the
tank crossings that set the four edges making P and F), the divider's part (those edges'
delays after their tank crossing: div_cml2 and cml2cmos) and a rest (edge_gen_div's own path).
For the middle framing codes (a short script of the work tree on each run's waveform, not kept):

| run | P's closing clk1.6 edge after the pulse (ps) | E | tank | divider | rest |
|---|---|---|---|---|---|
| tt_c151_fp1 | +453 | -0.070 | -3.263 | +3.249 | -0.056 |
| tt_c155_fp1 | +450 | +1.048 | -0.831 | +1.935 | -0.055 |
| tt_c158_fp1 | +448 | +1.923 | +1.055 | +0.928 | -0.060 |
| tt_s2_c158_fp2 | +756 | -1.695 | +0.813 | -2.372 | -0.136 |
| tt_s2_c161_fp2 | +755 | +0.674 | +2.768 | -1.992 | -0.102 |
| tt_s3_c155_fp2 | +917 | -0.574 | -1.179 | +0.624 | -0.019 |
| tt_s3_c158_fp2 | +916 | +1.502 | +0.722 | +0.790 | -0.010 |
| tt_s4_c158_fp2 | +601 | -0.742 | +0.909 | -1.541 | -0.110 |
| tt_s4_c161_fp2 | +600 | +1.045 | +2.856 | -1.722 | -0.089 |
| slow_c161_fp2 | +711 | -1.097 | -0.087 | -0.980 | -0.030 |
| slow_c165_fp2 | +709 | +0.771 | +1.972 | -1.200 | -0.001 |
| slow_s2_c163_fp2 | +395 | -2.903 | +1.209 | -4.173 | +0.061 |
| slow_s2_c169_fp2 | +390 | -2.250 | +4.349 | -6.637 | +0.039 |
| slow_s2_c181_fp2 | +381 | -0.859 | +11.141 | -12.008 | +0.008 |
| slow_s3_c152_fp2 | +566 | +0.337 | -4.142 | +4.431 | +0.048 |
| slow_s3_c158_fp2 | +560 | +1.448 | -1.476 | +2.887 | +0.037 |
| slow_s3_c163_fp2 | +557 | +2.681 | +1.037 | +1.610 | +0.034 |
| fast_c152_fp1 | +677 | -1.670 | +0.509 | -2.118 | -0.061 |
| fast_c157_fp1 | +675 | +2.491 | +4.212 | -1.686 | -0.035 |
| fast_s2_c149_fp2 | +993 | -1.822 | -1.700 | -0.095 | -0.027 |
| fast_s2_c152_fp2 | +991 | +0.364 | +0.460 | -0.071 | -0.026 |
| fast_s3_c152_fp1 | +522 | -0.580 | +0.566 | -1.096 | -0.051 |
| fast_s3_c155_fp1 | +520 | +1.525 | +2.753 | -1.197 | -0.031 |

- The divider's part is the displacement of the closing edge. The clk1.6 edges in the first
  nanosecond after the pulse are displaced against the 100.8 to 101.0 ps (tt) that the others
  take after their tank crossing: +9.7 ps when the edge comes 133 ps after the pulse (tt s2),
  -4.0 at 287 ps (tt s3), +0.9 to +3.2 at 450 ps (tt s1, growing with the correction the pulse
  makes: +0.9 at code 158, +1.9 at 155, +3.2 at 151), -1.5 at 600 ps (tt s4), -2.1 at 677 ps
  (fast s1), -2.4 at 756 ps (tt s2), +0.8 at 916 ps (tt s3), -4.2 to -12.0 at 381 to 395 ps
  (slow s2, codes 163 to 181), +1.6 to +4.4 at 557 to 566 ps (slow s3, codes 163 to 152),
  -1.1 to -1.2 at 520 ps (fast s3); from about 1 ns after the pulse
  the edges are within 0.5 ps (fast s2 at 991 ps: -0.1; tt s1 with fp 2 at 1071 ps: +0.5;
  fast s1 with fp 2 at 1304 ps: +0.03). The middle code's closing clk1.6 edge comes 381 to
  993 ps after the pulse (the window closes about 430 ps after its closing edge at tt, 610 at
  slow, 310 at fast), so it is one of the displaced edges in every state here but fast s2.
  Where the displacement grows with the correction (tt s1, slow s2, slow s3), the detector's
  gain falls (0.28, 0.12 and 0.19 to 0.25 ps a code, against 0.44 to 0.65 for the tank's
  part).
- The tank's part alone has its zero at codes 156.3, 156.8, 156.9, 156.6 (tt s1 to s4), 161.2,
  160.7 (161.3 from codes 169 and 181), 160.9 (161.3 from codes 152 and 158; slow s1 to s3)
  and 151.3, 151.4, 151.2 (fast s1 to s3), where trim_tfree is 312.500 to 312.527 ps and
  period_err +0.009 to +0.031 ps (tt, slow s1 and s2, fast s1 and s2; linear between each
  line's two codes). What remains there is the tank's own uneven period: after the pulse it
  runs short and recovers over about 4 ns (tt s1, code 158: 312.24, 312.33, 312.38, 312.42,
  312.45 ps ... 312.50 at 6 ns), and it runs about 0.05 ps short for a cycle near 9.5 ns (tt)
  or 8.5 ns (fast) in every framing, so that a post window of six tank cycles does not hold
  the whole disturbance of the pulse.
- The rest (edge_gen_div's own path) is -0.14 to +0.06 ps.

Which lock state the loop takes depends on the start and the code
(docs/failures/loop-detector-lock-state.md), so with the middle framing code the loop's
equilibrium would move by about 9 codes at tt (0.19 ps of tank period) between states.

## Stops

None: every run went through. The operating point took source stepping (gmin stepping
failed, with "singular matrix" at xnep.xeg.sck and xnep.xtdc.g1; edge_gen_div's block deck
also takes source stepping); no other solver was needed.

## Not run

The fourth lock state at slow and fast; slow s2 above code 181 (its zero, if any, lies beyond);
the middle + 1 framing in other states than tt s1, tt s2 and fast s1 (one code there); slow s3
below code 152 in that state (code 148 took s1's); other frame offsets
than M = 10; the loop deck (benches/loop.sp) and the detector deck with edge_gen_div; the
logic's framing mode (codes were framed by hand from the waveforms); mismatch; the extracted
core. The loop bench and signoff still use nepilo with edge_gen.

## What would remove it (not tried)

The post window must close on a clk1.6 edge about 1 ns or more after the pulse, while its
opening clk1.6 edge comes before the pulse (the runs here had it 571 to 1742 ps before; an
edge 23 ps before the pulse, tt s4, was not displaced). Two ways, neither tried as a rule:
- A framing rule that takes the latest of the codes whose window holds the framing sample
  (middle + 1) instead of the middle one: by edge_gen_div's header its window opens e - D_s to
  625 + e - D_s before the pulse (at tt up to 88 ps after it), so its opening clk1.6 edge comes
  about 290 to 920 ps before the pulse and its closing edge about 960 to 1580 ps after it. In
  the runs here with it (tt s1 and fast s1 with fp 2, tt s2 with fp 3; closing edges 1071,
  1304 and 1382 ps after the pulse) the divider's part was +0.46, +0.03 and -0.08 ps, and the
  zero's period error +0.032 ps (tt s1) and +0.013 ps (tt s2) against +0.136 and -0.050 with
  the middle code. Its margin for the framing sample (its window
  opens as little as e, 36 ps at tt, before the sample) would need checking in every state.
- Windows of four clk1.6 cycles for both P and F: the pulse could then sit 1.0 ns or more
  before the closing edge and after the opening edge with the middle code.
The tank's own uneven period (+0.009 to +0.031 ps here) stays with any framing.

## Four-cycle windows and the second-latest code

2026-12-20, schematic. edge_gen_div's windows were made four clk1.6 cycles long (P and F, the
same flip-flops making both edges: r1..r4 extended by r5, win = r1 and not r5; commit 99af732),
and the framing code taken is the second latest of the holding set: with four-cycle windows
the codes whose window holds the framing sample t_s are four consecutive codes a..a+3 (five,
a..a+4, when t_s falls within e of an opening); the one before the latest-opening one is taken
(a+2 of four, a+3 of five). By the geometry its window opens 625 - D_s to 1250 - D_s before
the pulse and closes 1250 + e + D_s to 1875 + e + D_s after it. M = 10 (ff = fp + 10), today's
inj_pulse.

### What was run

- The block deck benches/edge_gen_div.sp at tt, slow and fast (build/run/egd4.tt, egd4.slow,
  egd4.fast), its run end moved to tr0 + 61.5 ns for the longer F3. At slow it failed the
  0.5 ps limit with codes 3/13 (diff_c3 -0.567 ps; diff -0.135, codes 2/12). A waveform run
  (build/run/egd4_wave.slow) put it in the opening edge: r1's first stage still settling at
  its sampling edge when m came 240 to 254 ps before it (m's arrival differs by 8 ps between
  codes 3 and 13), through r1's load on ckr and its own delay. Two inverters between m and r1
  made it worse (diff_c3 -1.154 ps, setup 103 ps; build/run/egdm_wave.slow); r1's PMOS stack
  reordered with the clocked PMOS at vdd mended it: diff -0.133, -0.239, -0.103 ps, diff_c3
  -0.204, -0.340, -0.115 ps at tt, slow, fast (build/run/egd4m.tt, .slow, .fast: the block
  deck on the mended file at f5e8e74; build/run/egdm2_wave.* with a copy of the cell and its
  nodes written out gave the same figures to the last digit).
  The mended cell's openings moved by 0.5 ps or less (open1_clk 388.20, 548.58, 280.12 ps
  against 387.05, 548.13, 279.40). edge_gen_div.spice's header has both tables.
- The trim deck benches/trim_div.sp (its F check now: F closes before the next pulse, taken as
  this pulse + 10 ns; trim_f_close_next_pulse_ps printed) through benches/trim_div_run.py on
  circuits/top/nepilo_div.spice with edge_gen_div as committed at 99af732 (four-cycle windows,
  r1's stack NOT yet reordered; the reorder moves the openings by 0.5 ps or less and is not
  in these runs), run folders build/run/w4_CORNER_sSTATE_cCODE_fpFP, one core each, 12 to 20
  minutes a run. tsh = 0, 312.5p, 156.25p, 468.75p (s1..s4; the runner takes tsh with its
  unit: a bare 312.5 is 312.5 s). Each run was read from its waveform by
  benches/trim_div_wave.py (clk1.6 edges against the tank's crossings, the windows and the
  clk1.6 edges that make them, the holding set, the tank's phase at each reference edge and
  its cycles per period, period_err as measure.period_err over periods 7 to 9, m, m_p and m_f
  at the sel changes).
- Displacement of a clk1.6 edge: its delay after the tank's last rising crossing less the
  median of that delay over the clk1.6 edges 4 to 9 ns after the pulse (the period-2
  alternation, +-0.15 ps at slow, is in it; both edges of a window have the same parity).
  Divider's part of P - F: P's closing less P's opening displacement, less F's.

### Framing by hand

ts = the framing sampler's clock (sck rising), D_s = ts - pulse: 122 ps at tt, 187 at slow,
87 at fast in the loop (inj_pulse's own pulse; the block deck's ideal pulse gives 124, 228,
91). Code fp + k opens 625k ps after fp's window, each window as wide as the run's P
(W = 2534 to 2537 ps at tt, 2547 to 2553 at slow, 2525 to 2527 at fast: e = 34 to 37, 47 to
53, 25 to 27),
so the codes holding ts are those with 0 <= ts - (P open + 625k) <= W. Every state held four
codes but slow s4, which sits at the boundary of five: code fp + 2 = 4 opened 1.2 ps after ts at code
161 and 3.7 ps before it at code 167 (inside e), so that the rule takes fp 2 at code 161 and
fp 3 at code 167; both were run. fs was vdd after every P pulse and below 1.2 uV after the
others in every run.

| corner, state (tsh) | tank / clk1.6 phase, period 9 (ps) | ts - P open, fp (ps) | codes holding ts | chosen fp | P open / close - pulse (ps) | closing clk1.6 edge after the pulse (ps) / displacement (ps) |
|---|---|---|---|---|---|---|
| slow s1 (0) | 302-305 / 186-189 | 778-782 | 0, 1, 2, 3 | 2 | -592 to -595 / 1955 to 1957 | 1336-1337 / +0.04, -0.13 |
| slow s2 (312.5) | 302-305 / 499-502 | 1091-1094 | 0, 1, 2, 3 | 2 | -904 to -907 / 1646 to 1647 | 1026-1027 / +1.85, +2.13 |
| slow s3 (156.25) | 145-148 / 30-33 | 935-938 | 0, 1, 2, 3 | 2 | -748 to -751 / 1801 to 1803 | 1182-1183 / +2.05, +1.81 |
| slow s4 (468.75), code 161 | 147 / 344 | 1249 (fp 2) | 0, 1, 2, 3 | 2 | -1062 / 1485 | 866 / -2.15 |
| slow s4, code 167 | 143 / 340 | 1254 (fp 2) | 0, 1, 2, 3, 4 | 3 | fp 3: -437 / 2112 (code 161) | fp 3: 1492 / -0.30 (code 161) |
| tt s1 (0) | 92-95 / 194-196 | 1147-1149 (fp 1) | 15, 0, 1, 2 | 1 | -1024 to -1027 / 1510 to 1511 | 1071-1073 / +0.40, +0.36 |
| tt s2 (312.5) | 92-95 / 506-509 | 834-837 | 0, 1, 2, 3 | 2 | -711 to -714 / 1822 to 1823 | 1384-1385 / +0.10, +0.08 |
| tt s3 (156.25) | 249-251 / 38-40 | 677-680 | 0, 1, 2, 3 | 2 | -555 to -558 / 1978 to 1979 | 1540-1541 / -0.25, -0.22 |
| tt s4 (468.75) | 249-251 / 350-353 | 990-993 | 0, 1, 2, 3 | 2 | -868 to -870 / 1666 to 1667 | 1227-1229 / -0.03, -0.06 |
| fast s1 (0) | 103-107 / 134-137 | 991-994 (fp 1) | 15, 0, 1, 2 | 1 | -904 to -907 / 1620 to 1622 | 1304-1305 / +0.00, -0.04 |
| fast s2 (312.5) | 103-107 / 447-450 | 678-681 | 0, 1, 2, 3 | 2 | -591 to -594 / 1933 to 1934 | 1616-1617 / -0.18, -0.15 |

Every state met the placement: the chosen window opened 437 to 1066 ps before the pulse (at
least 0.3 ns) and closed 1485 to 2112 ps after it (at least 0.7 ns). The free window closed
9.5 to 10.7 ns after the reference edge, 1.64 to 2.27 ns before the next pulse (taken as this
pulse + 10 ns) and long before the TDC read at the next falling edge, and held no pulse in any
run. sel (5.04 ns after the reference edge): over every run, m, m_p and m_f were at most 18 mV
at every sel change, their last transition came at least 2.55 ns before one and their next at
least 1.35 ns after it; m was high at exactly one ckr edge per window (four from period 7 on)
and at most 46 mV at every other, and no transition of m came within 119 ps of a ckr edge.
The tank held 32 cycles in every reference period from period 4 on (slow s1 and s2 slipped one
cycle in period 3, 33 cycles, while pulling in), and its phase at the reference edges crept by
0.3 to 0.5 ps a period at period 9 (drift), as before.

### Runs (period 9; E = trim_e_ps = P - F; ps unless a code)

| run folder | corner | tsh | code | fp / ff | E | E prev | P | F | tfree | period_err | drift | tank ph | clk ph | P open / close - pulse | P closing clk1.6 edge - pulse / displacement | divider's part | ts - P open / P close - ts | F open / close - ref | next pulse - F close | pulses in F |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| w4_slow_s1_c159_fp2 | slow | 0 | 159 | 2 / 12 | -1.683 | -1.682 | 2548.68 | 2550.37 | 312.537 | +0.0437 | -0.31 | 304.61 | 188.98 | -591.64 / 1957.05 | 1337.4 / +0.04 | -0.113 | 778.48 / 1770.21 | 7951.03 / 10501.4 | 1792.28 | 0 |
| w4_slow_s1_c163_fp2 | slow | 0 | 163 | 2 / 12 | 0.166 | 0.114 | 2550 | 2549.84 | 312.472 | -0.0210 | -0.35 | 301.65 | 186.12 | -594.62 / 1955.38 | 1335.8 / -0.13 | -0.287 | 781.8 / 1768.2 | 7948.76 / 10498.6 | 1795.03 | 0 |
| w4_slow_s2_c159_fp2 | slow | 312.5 | 159 | 2 / 12 | 0.588 | 0.475 | 2550.94 | 2550.35 | 312.537 | +0.0437 | -0.31 | 304.61 | 501.79 | -904.14 / 1646.8 | 1026.9 / +1.85 | +1.694 | 1090.92 / 1460.02 | 7638.49 / 10188.8 | 2104.88 | 0 |
| w4_slow_s2_c163_fp2 | slow | 312.5 | 163 | 2 / 12 | 2.93 | 2.769 | 2552.76 | 2549.83 | 312.472 | -0.0210 | -0.35 | 301.65 | 498.86 | -907.06 / 1645.7 | 1025.7 / +2.13 | +1.986 | 1094.18 / 1458.58 | 7636.29 / 10186.1 | 2107.53 | 0 |
| w4_slow_s3_c159_fp2 | slow | 156.25 | 159 | 2 / 12 | 0.699 | 0.646 | 2551.06 | 2550.36 | 312.539 | +0.0440 | -0.38 | 148.33 | 32.68 | -747.87 / 1803.19 | 1183.2 / +2.05 | +1.890 | 934.72 / 1616.34 | 7794.75 / 10345.2 | 1948.52 | 0 |
| w4_slow_s3_c163_fp2 | slow | 156.25 | 163 | 2 / 12 | 2.463 | 2.376 | 2552.3 | 2549.84 | 312.47 | -0.0210 | -0.35 | 145.4 | 29.86 | -750.82 / 1801.48 | 1181.6 / +1.81 | +1.653 | 938.03 / 1614.27 | 7792.51 / 10342.3 | 1951.27 | 0 |
| w4_slow_s4_c161_fp2 | slow | 468.75 | 161 | 2 / 12 | -2.774 | -2.834 | 2547.34 | 2550.11 | 312.505 | +0.0116 | -0.41 | 146.86 | 344.02 | -1061.87 / 1485.47 | 866.0 / -2.15 | -2.311 | 1248.85 / 1298.49 | 7481.08 / 10031.1 | 2262.5 | 0 |
| w4_slow_s4_c167_fp2 | slow | 468.75 | 167 | 2 / 12 | 1.493 | 1.291 | 2550.79 | 2549.29 | 312.405 | -0.0888 | -0.46 | 142.51 | 339.73 | -1066.16 / 1484.62 | 865.0 / -1.14 | -1.302 | 1253.7 / 1297.08 | 7477.88 / 10027.1 | 2266.43 | 0 |
| w4_slow_s4_c161_fp3 | slow | 468.75 | 161 | 3 / 13 | -1.246 | -1.303 | 2548.79 | 2550.03 | 312.505 | +0.0116 | -0.41 | 146.86 | 344.02 | -436.97 / 2111.82 | 1492.5 / -0.30 | -0.184 | 624.09 / 1924.7 | 8105.65 / 10655.6 | 1638 | 0 |
| w4_slow_s4_c165_fp3 | slow | 468.75 | 165 | 3 / 13 | 0.809 | 0.687 | 2550.3 | 2549.49 | 312.44 | -0.0546 | -0.41 | 143.96 | 341.16 | -439.96 / 2110.34 | 1491.0 / -0.33 | -0.218 | 627.45 / 1922.85 | 8103.35 / 10652.8 | 1640.75 | 0 |
| w4_tt_s1_c155_fp1 | tt | 0 | 155 | 1 / 11 | -0.953 | -0.879 | 2535.18 | 2536.13 | 312.554 | +0.0587 | 0.31 | 94.89 | 196.44 | -1024.31 / 1510.87 | 1072.7 / +0.40 | +0.506 | 1146.67 / 1388.51 | 7160.31 / 9696.4 | 2238.82 | 0 |
| w4_tt_s1_c158_fp1 | tt | 0 | 158 | 1 / 11 | 0.912 | 0.977 | 2536.54 | 2535.63 | 312.493 | -0.0043 | 0.18 | 92.22 | 193.82 | -1026.97 / 1509.56 | 1071.4 / +0.36 | +0.459 | 1149.38 / 1387.15 | 7158.32 / 9693.9 | 2241.3 | 0 |
| w4_tt_s2_c155_fp2 | tt | 312.5 | 155 | 2 / 12 | -1.558 | -1.488 | 2534.59 | 2536.15 | 312.554 | +0.0587 | 0.31 | 94.89 | 509.17 | -711.38 / 1823.21 | 1384.9 / +0.10 | -0.004 | 833.76 / 1700.83 | 7473.29 / 10009.4 | 1925.82 | 0 |
| w4_tt_s2_c158_fp2 | tt | 312.5 | 158 | 2 / 12 | 0.318 | 0.386 | 2535.97 | 2535.65 | 312.493 | -0.0042 | 0.18 | 92.22 | 506.48 | -714.11 / 1821.86 | 1383.5 / +0.08 | -0.046 | 836.55 / 1699.42 | 7471.22 / 10006.9 | 1928.3 | 0 |
| w4_tt_s3_c155_fp2 | tt | 156.25 | 155 | 2 / 12 | -1.959 | -1.878 | 2534.18 | 2536.14 | 312.551 | +0.0581 | 0.25 | 251.2 | 40.22 | -555.07 / 1979.11 | 1540.8 / -0.25 | -0.388 | 677.49 / 1856.69 | 7629.61 / 10165.7 | 1769.47 | 0 |
| w4_tt_s3_c158_fp2 | tt | 156.25 | 158 | 2 / 12 | -0.021 | 0.051 | 2535.62 | 2535.64 | 312.491 | -0.0047 | 0.24 | 248.51 | 37.63 | -557.82 / 1977.8 | 1539.5 / -0.22 | -0.365 | 680.29 / 1855.33 | 7627.52 / 10163.1 | 1772.05 | 0 |
| w4_tt_s4_c155_fp2 | tt | 468.75 | 155 | 2 / 12 | -1.648 | -1.579 | 2534.5 | 2536.15 | 312.551 | +0.0580 | 0.25 | 251.2 | 352.93 | -867.62 / 1666.89 | 1228.6 / -0.03 | -0.115 | 990 / 1544.51 | 7317.05 / 9853.15 | 2082.07 | 0 |
| w4_tt_s4_c158_fp2 | tt | 468.75 | 158 | 2 / 12 | 0.221 | 0.292 | 2535.88 | 2535.65 | 312.491 | -0.0047 | 0.24 | 248.51 | 350.28 | -870.3 / 1665.57 | 1227.2 / -0.06 | -0.155 | 992.73 / 1543.14 | 7315.02 / 9850.65 | 2084.55 | 0 |
| w4_fast_s1_c150_fp1 | fast | 0 | 150 | 1 / 11 | -1.112 | -1.001 | 2525.84 | 2526.95 | 312.546 | +0.0490 | 0.35 | 106.55 | 137.34 | -904.13 / 1621.7 | 1305.0 / +0.00 | +0.074 | 990.62 / 1535.21 | 6985.03 / 9512 | 2127.47 | 0 |
| w4_fast_s1_c153_fp1 | fast | 0 | 153 | 1 / 11 | 1.028 | 1.126 | 2527.42 | 2526.39 | 312.476 | -0.0218 | 0.28 | 103.42 | 134.26 | -907.28 / 1620.14 | 1303.5 / -0.04 | +0.027 | 993.77 / 1533.65 | 6982.66 / 9509.1 | 2130.36 | 0 |
| w4_fast_s2_c150_fp2 | fast | 312.5 | 150 | 2 / 12 | -1.471 | -1.363 | 2525.45 | 2526.92 | 312.546 | +0.0490 | 0.35 | 106.55 | 450.04 | -591.24 / 1934.2 | 1617.3 / -0.18 | -0.242 | 677.75 / 1847.69 | 7297.93 / 9824.9 | 1814.57 | 0 |
| w4_fast_s2_c153_fp2 | fast | 312.5 | 153 | 2 / 12 | 0.754 | 0.846 | 2527.11 | 2526.35 | 312.476 | -0.0217 | 0.29 | 103.41 | 446.89 | -594.46 / 1932.65 | 1615.8 / -0.15 | -0.216 | 680.97 / 1846.14 | 7295.49 / 9821.8 | 1817.66 | 0 |

(tfree = trim_tfree_ps; period_err from the waveform; tank ph / clk ph = trim_tank_ph_ps,
trim_clk_ph_ps; the closing clk1.6 edge is P's; "next pulse - F close" = trim_f_close_next_pulse_ps.)
Runs of the same corner and code have the same tank in every state (tfree and period_err
agree to 0.3 fs between s1 and s2, and to 0.6 fs between s1 and s3), so period_err against
the code is one line per corner.

### The zero against the tank (linear between the two codes of each line)

| corner, state, fp | codes | dE/dcode | zero (code) | tfree there | period_err there | x 32 | tank-only zero |
|---|---|---|---|---|---|---|---|
| slow s1 fp2 | 159, 163 | 0.462 | 162.64 | 312.478 | -0.015 | -0.49 | 162.10 |
| slow s2 fp2 | 159, 163 | 0.586 | 158.00 (extrapolated) | 312.553 | +0.060 | +1.92 | 161.16 |
| slow s3 fp2 | 159, 163 | 0.441 | 157.41 (extrapolated) | 312.566 | +0.070 | +2.23 | 161.38 |
| slow s4 fp2 | 161, 167 | 0.711 | 164.90 | 312.440 | -0.054 | -1.72 | 161.85 |
| slow s4 fp3 | 161, 165 | 0.514 | 163.43 | 312.466 | -0.029 | -0.91 | 163.03 |
| tt s1 fp1 | 155, 158 | 0.622 | 156.53 | 312.523 | +0.027 | +0.85 | 157.29 |
| tt s2 fp2 | 155, 158 | 0.625 | 157.49 | 312.503 | +0.006 | +0.21 | 157.43 |
| tt s3 fp2 | 155, 158 | 0.646 | 158.03 (extrapolated) | 312.490 | -0.005 | -0.17 | 157.46 |
| tt s4 fp2 | 155, 158 | 0.623 | 157.65 | 312.498 | +0.003 | +0.09 | 157.41 |
| fast s1 fp1 | 150, 153 | 0.713 | 151.56 | 312.510 | +0.012 | +0.39 | 151.63 |
| fast s2 fp2 | 150, 153 | 0.742 | 151.98 | 312.500 | +0.002 | +0.07 | 151.68 |

(tank-only zero: the zero of E less the divider's part.) slow s4 with fp 2 is the rule's choice
at code 161 and fp 3 at codes 165 and 167 (the zero, 163.4 with fp 3, lies where the set holds
five codes, code 4 opening about 1.5 ps before ts), so slow s4's zero under the rule is fp 3's.

### Result

- tt: all four states within the aim: period_err at the zero +0.027, +0.006, -0.005, +0.003 ps
  a cycle (s1..s4; middle code before: +0.136, -0.050, +0.041, -0.031), the zeros at codes
  156.5 to 158.0, within 1.5 codes of each other. The closing clk1.6 edges came 1071 to 1541 ps
  after the pulse, displaced by +0.40 ps at most (tt s1 at 1071 ps); the divider's part of
  P - F was -0.39 to +0.51 ps.
- fast: s1 +0.012, s2 +0.002 ps (closing edges at 1304 and 1617 ps, displaced by 0.18 ps at
  most). s3 and s4 were not run.
- slow: s1 -0.015 ps and s4 -0.029 ps (fp 3, the rule's choice there; fp 2 would give -0.054)
  are within the aim; s2 +0.060 and s3 +0.070 ps are not (both zeros extrapolated by 1.0 and
  1.6 codes below code 159). Cause, from the waveforms: at slow the clk1.6 edges that the
  CML divider makes while the tank recovers stay displaced longer than at tt and fast. After
  the pulse (edge time after the pulse: displacement, ps; code 159 unless named):
  - slow s1: 89: +0.13, 712: -1.11, 1337: +0.04, 1962: -0.02
  - slow s2: 398: -2.97, 1027: +1.85, 1649: -0.67, 2274: -0.40, 2899: -0.30
  - slow s3: 559: +2.36, 1183: +2.05, 1805: -0.89, 2430: -0.53 (code 163: 1182: +1.81)
  - slow s4 (code 161): 242: +9.18, 866: -2.15, 1493: -0.30, 2118: +0.51
  - tt s1 (code 155): 450: +2.04, 1073: +0.40, 1697: -0.38; tt s3: 289: -2.53, 917: +0.52,
    1541: -0.25; fast s1: 678: -2.20, 1305: 0.00, 1930: +0.17
  The second-latest code's closing edge comes 1250 + D_s - D or more after the pulse, 866 ps at
  slow in the loop (D_s 187, D 570), and in slow s2, s3 and s4 (fp 2) it came at 866 to 1183 ps,
  displaced by -2.15 to +2.13 ps: the divider's part of P - F was +1.65 to +1.99 ps in s2 and
  s3 and -1.30 to -2.31 ps in s4 (fp 2), which moves the zero by 3 to 4 codes (0.05 to 0.065 ps
  of tank period) from the tank-only zero (161.2 to 161.9 in those states). Where the closing edge came 1.34 ns
  or more after the pulse (slow s1, s4 with fp 3) the divider's part was -0.29 to -0.11 ps and
  the zero within the aim. At slow the displaced edges reach to about 1.2 ns after the pulse
  (-0.9 ps still at 1.8 ns in s3), not the 1 ns seen at tt and fast.
- Set sizes: four codes in every state; five in slow s4 at codes 165 and 167 (code 4 opening 2.4
  and 3.7 ps before ts, against e = 47 to 53 ps), four at code 161 (code 4 opening
  1.2 ps after ts): the rule's choice there flips with the code within the loop's tuning range.
- What is left at the zero besides the divider: the tank-only zeros lie at tt 157.3 to 157.5
  (period_err about +0.01), slow 161.2 to 163.0, fast 151.6 to 151.7 (+0.01): the tank's own
  uneven period after the pulse.

Figures the logic's framing and the model need (loop runs, schematic): W = 2500 + e with
e = 34 to 37 ps (tt), 47 to 53 (slow), 25 to 27 (fast) in the loop (block deck: 38, 53, 28);
D_s = 122, 187, 87 ps (tt, slow, fast; block deck 124, 228, 91); the window opens D = 403,
570, 290 ps after its clk1.6 edge (block deck 388, 549, 280) and closes 438, 619, 317 ps after
its closing clk1.6 edge four cycles later; the set held four codes in every state run, five in
slow s4 near its zero.

With r1's stack reordered (the file at f5e8e74), two runs repeated (build/run/w4m_slow_s2_c159_fp2,
w4m_tt_s1_c155_fp1): E = +0.489 and -0.867 ps against +0.588 and -0.953 at 99af732, tfree
unchanged (312.537, 312.554): the zero moves by about 0.15 code (slow s2 to about 158.2,
period_err +0.057; tt s1 to about 156.4, +0.030), 0.003 ps a cycle or less.

### Not run

fast s3 and s4; a second bracket below code 159 for slow s2 and s3 (their zeros are
extrapolated); the other trim runs with r1's reordered stack (f5e8e74; they were made at 99af732);
the latest code (a+3 of four) at slow, whose closing edge would come about 1.5 to 1.8 ns after
the pulse (displacements -0.3 to -0.9 ps in the runs above); a window of five cycles; the loop
deck and the logic's framing mode with this block; mismatch with four-cycle windows.
