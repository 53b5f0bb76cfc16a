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
