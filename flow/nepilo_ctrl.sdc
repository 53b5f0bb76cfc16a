# nepilo_ctrl: timing constraints of the logic (rtl/nepilo_ctrl.sv) for the stock OpenROAD flow
# (flow/flow.py, flow/config.mk). Times in ns, loads in pF (the sg13g2_stdcell Liberty's units).
#
# What this file assumes (each figure's source is given where it is set):
# - clk is the 100 MHz reference itself, the same edge that inj_pulse_edge fires at and that
#   the analog blocks' timing is given from (docs/architecture.md, "Timing of one reference
#   period": every window, pulse and sample time there counts from the rising reference edge).
#   So every port delay below counts from the clock at the clk port, not from a register's
#   clock pin: the clock tree's latency is part of each port path, as it is on the silicon.
# - div_clk is the divided output (osc / 32, 100 MHz on frequency) and has no phase relation
#   to clk: the two are asynchronous. Every crossing between them goes through a synchroniser
#   in the RTL (two flip-flops, Gray codes for counts; the architecture page's table "Clock
#   domains and crossings"), which benches/crossings.py checks on the synthesised netlist.
# - rst_n is asserted asynchronously and released by a synchroniser of the level above on a
#   rising reference edge (rtl/nepilo_ctrl.sv's header).
# - The register port and the status outputs meet registers of the level above in clk's
#   domain (no analog block); their budgets are a share of the period, written at each.
# - Timing derate 5 % early and late on cells and nets (the specification's flow rows).

set clk_period 10.0

# ---- Clocks ---------------------------------------------------------------------------------
# The 100 MHz reference, 50 % duty (the analog blocks' timing uses both edges: the logic reads
# the TDC at the falling edge and launches inj_en and dith there, sel at the rising edge).
create_clock -name clk -period $clk_period -waveform {0 5} [get_ports clk]
# The divided output: 100 MHz on frequency, but during the band search the tank runs at any
# band and DAC code, and the reference watch is designed for div_clk between 0.5 and 1.5 times
# the reference (architecture page, "Clock domains and crossings"): timed at 1.5 times, 150 MHz.
create_clock -name div_clk -period 6.667 -waveform {0 3.333} [get_ports div_clk]

# The two clocks are asynchronous (no phase relation at all); every path between them is a
# synchronised crossing (above), so no timing between the groups is meaningful.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div_clk]

# Setup 100 ps (the reference's and the divider's edge noise, the tree's variation not
# modelled by the derate), hold 50 ps.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- Derate ---------------------------------------------------------------------------------
# 5 % on every cell and net delay, early and late (the specification: "no negative slack at
# slow and fast corners with a 5% derate").
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Drivers and loads ----------------------------------------------------------------------
# clk arrives from the reference's buffer of the level above (a strong clock driver, drive 8:
# the Liberty's fanout limit of 8 holds on clocks too); div_clk from the TSPC divider's last
# stage through a buffer of the level above (drive 2).
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports div_clk]
# Every data input comes from a small CMOS output stage (gro_tdc's read inverters p_i and its
# TSPC count bits, edge_gen_div's fs inverter, the level above's registers): drive 2.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n tdc_q[*] tdc_p[*] fs reg_en reg_we reg_addr[*] reg_wdata[*]}]
# Outputs: each analog input takes the logic through its own inverters (about 2 fF of gate:
# edge_gen_div's 0.5u/0.3u input inverters, inj_pulse_edge's en inverter, gro_tdc's dith
# inverter, osc_core's bank inverters) and dac_r2r8's inputs 11 fF each (its header); the
# route to the analog blocks beside the logic is taken as up to 120 um at 0.15 fF/um (the
# project's wire rule): 30 fF on every output. The level above's inputs get the same.
set_load 0.030 [all_outputs]
# The Liberty's fanout limit (8), on clocks and data alike.
set_max_fanout 8 [current_design]

# ---- Inputs ---------------------------------------------------------------------------------
# tdc_q[3:0], tdc_p[4:0]: gro_tdc's count and held ring nodes, taken by falling-edge flip-flops
# (rd_q, rd_p). They change only while the window win is high: the post-injection window
# closes by 2.3 ns after the rising edge and the ring stops within about 0.15 to 0.2 ns after
# win (gro_tdc's header: win to the footer gate 140 ps at tt); the 4-bit ripple count then
# settles through its four TSPC stages (not measured: taken as up to 0.4 ns). So the counts
# are steady by 2.3 + 0.2 + 0.4 = 2.9 ns after the rising edge, read at the falling edge 5 ns
# after it: -max 2.9. (The free window closes by 9.8 ns, read at the falling edge 15 ns: the
# post window binds.) The next change after a read: the free window opens 6.45 ns or more after
# the rising edge (1.45 ns after the falling edge that read the post window), and the post
# window 0.25 to 1.05 ns before the next rising edge (3.95 ns after the falling edge that read
# the free window): 6.45 ns after rising edge k is 3.55 ns before rising edge k + 1, so the
# hold check of a rising-launch, falling-capture path reads -min -3.55 (1.45 ns of hold margin
# at the read). These hold only while the framing's code places the windows so (the
# architecture page, "Clock domains and crossings": the loop uses no read in BAND and FRAME).
set_input_delay -clock clk -max 2.9 [get_ports {tdc_q[*] tdc_p[*]}]
set_input_delay -clock clk -min -3.55 [get_ports {tdc_q[*] tdc_p[*]}]
# fs: edge_gen_div's framing sample, win sampled at the injection pulse and held to the next;
# it changes 0.2 to 0.45 ns after the rising edge (inj_pulse_edge's pulse 0.115 to 0.21 ns,
# the sampler's delay; architecture page) and is taken at the falling edge (fs_n): -max 0.45
# and -min 0.2, plus 0.05 ns each way for the route to the logic.
set_input_delay -clock clk -max 0.50 [get_ports fs]
set_input_delay -clock clk -min 0.15 [get_ports fs]
# rst_n: its release comes from a synchroniser flip-flop of the level above on the rising
# reference edge; clock-to-output and route within 2 ns (20 %), and no earlier than the edge
# itself (no credit for that flip-flop's delay). Its release must meet recovery at the falling
# edge too (the falling-edge flip-flops: rd_*, sel_n, inj_n, dith_sr). Its assertion is
# asynchronous; only the release is a timing event (recovery and removal checks).
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
# rst_n also gates the outputs straight (sel, inj_en, dith, cal_fail with an AND; mode, band,
# dac, reg_rdata through the reset-value multiplexers; rtl/nepilo_ctrl.sv's header): low, it
# forces each output to its reset value at once, asynchronously, with no clock edge. At its
# release every register behind those gates still holds that same reset value (reset
# asynchronously by rst_n), so no output changes at the release: a path from rst_n to an
# output carries no clocked event, and none is timed. rst_n's paths into the registers (their
# recovery and removal, and its logic into their D inputs) keep their checks.
set_false_path -from [get_ports rst_n] -to [all_outputs]
# Register port reg_en, reg_we, reg_addr[3:0], reg_wdata[15:0]: launched by the level above's
# registers on the rising reference edge and sampled here at the next rising edge (regs):
# 30 % of the period for its clock-to-output and route, no earlier than the edge itself.
set_input_delay -clock clk -max 3.0 [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]

# ---- Outputs --------------------------------------------------------------------------------
# reg_rdata[15:0]: a combinational read of reg_addr (regs), sampled by the level above at the
# next rising edge: 30 % of the period for its route and setup, so that reg_addr to reg_rdata
# has the 40 % between; its hold is the level above's (none beyond the edge).
set_output_delay -clock clk -max 3.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {reg_rdata[*]}]
# Status outputs locked, cal_fail, mode[2:0]: to the level above's registers in clk's domain
# (the same budget as the register port). locked is the div_clk register locked_d alone
# (rtl/lock_detect.sv): a crossing that the level above takes through its own synchroniser (as
# STATUS[3] does inside, regs), cut from clk by the clock groups; cal_fail and mode are timed.
set_output_delay -clock clk -max 3.0 [get_ports {locked cal_fail mode[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {locked cal_fail mode[*]}]
# sel: to edge_gen_div, launched at the rising edge (rtl/nepilo_ctrl.sv, sel_p); only its
# comparator's selected code follows it (edge_gen_div's header). The selected matches lie
# between a falling edge and the next rising edge: the post window's is taken by r1 0.25 ns or
# more before the rising edge, the free window's comes 866 ps (fast), 977 (tt) and 1142 (slow)
# or more after the falling edge at its earliest framing position. So sel may change from the
# rising edge on, and must be steady before the free match: 5.866 ns after the rising edge
# less the block's input inverter and code selector (about 0.1 ns) and 50 ps of margin, 5.72
# ns: against the next rising edge, -max 10 - 5.72 = 4.28. Its hold: the post match was taken
# before the edge: none beyond the edge itself.
set_output_delay -clock clk -max 4.28 [get_ports sel]
set_output_delay -clock clk -min 0.0 [get_ports sel]
# inj_en: to inj_pulse_edge's en, launched at the falling edge; it may change at any time but
# during a pulse, which ends within about 0.3 ns after a rising edge (inj_pulse_edge's header).
# So it must be steady 0.3 ns before the rising edge (through the block's own inverter into its
# NOR2 before the edge fires: -max 0.3) and must not change until 0.3 ns after it (-min -0.3).
set_output_delay -clock clk -max 0.3 [get_ports inj_en]
set_output_delay -clock clk -min -0.3 [get_ports inj_en]
# dith: to gro_tdc's step-dither switch, launched at the falling edge that reads a pair's F;
# it must be steady before the next window opens, the post window 1.05 ns or more before the
# rising edge (architecture page): -max 1.05 plus 0.05 ns for its inverter and switch, 1.1. It
# must not change before the free window before it has closed and its ring stopped, by about
# 10.0 ns after the rising edge before (9.8 ns plus the ring's stop), that is by the rising
# edge: -min 0.
set_output_delay -clock clk -max 1.1 [get_ports dith]
set_output_delay -clock clk -min 0.0 [get_ports dith]
# band[4:0]: to osc_core's capacitor bank (through its own inverters), a rising-edge register
# gated with rst_n. The tank takes a new band once and the band search waits SEARCH_SETTLE (32)
# periods before it counts; the budget keeps all five bits switching inside one half period:
# -max 5.0, no hold beyond the edge.
set_output_delay -clock clk -max 5.0 [get_ports {band[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {band[*]}]
# dac[7:0]: to dac_r2r8, a rising-edge register updated every period; the ladder settles in
# about 1.7 ns (its slowest bit's Elmore delay, dac_r2r8's header) behind an RC filter of
# 0.82 us. The code must be at the DAC within half a period, so that it settles well before the
# next update: -max 5.0, no hold beyond the edge.
set_output_delay -clock clk -max 5.0 [get_ports {dac[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dac[*]}]
# fp[3:0], ff[3:0]: the frame codes to edge_gen_div, static while the loop tunes; fp is a
# rising-edge register and ff = fp + 12 mod 16 combinational from it. They change in FRAME
# only, once per code, and the framing discards the two reads after a change (architecture
# page), so the budget only keeps the bits together inside half a period: -max 5.0.
set_output_delay -clock clk -max 5.0 [get_ports {fp[*] ff[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {fp[*] ff[*]}]
