`timescale 1ps/1ps
// tb_ctrl: self-checking unit bench of nepilo_ctrl (Icarus).
//
// A behavioural GRO and edge generator (edge_gen_div's timing) close the loop around the logic:
// 0.6 ns after each falling clk edge the bench captures sel and inj_en (the window of the
// interval up to the next falling edge, and the pulse of the rising edge inside it; sel changes
// at rising edges, so it holds from before the free window's match after the falling edge to
// after the post window's match before the rising edge, and inj_en at falling edges), and 7 ns
// after the falling edge it advances the GRO's fine count by CNT_P (a post-injection window: sel
// and inj_en both 1) or CNT_F (any other window); at the next falling edge it checks that the
// logic's read took those tags. While the reference is stopped the block goes on making one
// window a period (CNT_F each, no pulse), as the divider keeps running. The count goes out on
// tdc_q and tdc_p through the ten ring states, typed here from the architecture page.
//
// The logic starts in start mode (RST_START = 1) from reset; each case loads its presets through
// the register port and restarts (CTRL = start | restart), which repeats the power-up timing
// with the restart edge in the place of edge 0. A behavioural oscillator makes div_clk from a
// band table (band 0 fastest, band steps 21 MHz at band 0 down to 13 MHz at band 31) plus a DAC
// tuning curve (0 at mid code 128, rising with the code: linear, 0.15 MHz a code; S-shaped, tanh
// on each half, steep at mid code and flat at the ends, each half's reach set by the case; or set
// code by code), or at a set frequency. The reference can be stopped (clk held high or low) and
// restarted on its own 5 ns grid.
//
// Cases: TDC decode of every state and count (and every invalid pattern); the modulo-160 wrap;
// the correlator's sign (a slow oscillator, P < F, raises the code; a fast one lowers it), with
// the exact accumulator value; the sigma-delta's mean over 4096 cycles, alone and through the
// top; accumulator saturation at both ends; the loop gain's mantissa and shift (GAIN = {m, s}: the
// step (e * m) <<< s at several m and s, m = 0 read as 1, the largest step, 159 * 15 * 2^15,
// saturating both ways; GAIN's reset value 0x74, m = 7, s = 4); sel and inj_en timing (sel changes only at rising
// edges and toggles at each but in FRAME, where it is 1; inj_en changes only at falling edges)
// and the window tags (read at the falling edge); an invalid TDC pattern; outputs known and equal to the presets in reset;
// the first pair at edge 4 from power-up and the accumulator's first step at edge 5; a read across a stopped reference (the windows
// made while it was away) dropped: the accumulator does not move before HOLD.
// Registers: write and read-back of every rw register (all ones, a pattern, zero) and that the
// values reach the logic; CTRL's bits (hold, inj_off, restart reading 0; hold and inj_off
// written unequal in both orders, each read back in its own bit and acting alone); read-only registers
// follow the logic and ignore writes; unused addresses read 0.
// Sequencer, each transition: RESET -> TUNE (start), RESET -> BAND (no start), BAND -> FRAME -> TUNE
// (band found), BAND held with cal_fail (never TUNE), BAND restarted by a lost reference,
// TUNE -> LOCKED, LOCKED -> TUNE, TUNE and LOCKED -> HOLD (hold, lost reference), HOLD -> TUNE
// (hold cleared), HOLD -> FRAME -> TUNE (a lost reference: reference steady for STEADY periods,
// then the reframe), restart from BAND, TUNE, LOCKED, HOLD.
// Rail rule: the code held at 0 (255) in TUNE for 1024 periods steps the band + 1 (- 1) with
// acc at mid code and goes through FRAME (the check of the code in use after the DAC's wait,
// 564 periods, the code kept; or, the set moved, the sweep's new code), then TUNE from mid code;
// at band 31 (0) it is BAND again.
// Framing (FRAME, mode 5): a behavioural framing sample fs: at each pulse (inj_en captured at
// the rising edge), 0.3 ns after the edge, fs = sel & hold_mask[code], the code being the fp
// the logic showed before that rising edge (one period late: the block's window of a period can
// be decoded with the code of the period before), held until the next pulse; one code can be
// made to read 1 in only some of every 8 periods (flaky_code, flaky_ones: the majority rule);
// and only while the DAC code lies within lock_lo..lock_hi (the tank injection-locked only over
// part of the DAC's range; 0..255 unless a case sets it); a slipping tank (slip_per > 0): the
// window moves one output cycle against the pulse every slip_per periods and holds it for 8
// slips of every 32, fs 0 for the other 24.
// Cases: BAND -> FRAME -> TUNE after every band search that finds a band (fp the second latest
// code of the default set of four); HOLD after a lost reference -> FRAME -> TUNE with sets of 4
// and 5 codes, with and without wrap-around (the second latest: a + 2 of four, a + 3 of five),
// an outer code at 3, 4 (half: not held) and 5 of 8 reads, the code in use kept when it still qualifies (68
// periods) and swept again when not; no qualifying set (none, two runs, 2, 3 and 6 codes, all
// 16): frame_fail (STATUS[6], FRAME[8]),
// FRAME idle with injection off, not restarted by a lost reference, cleared by a restart; a loss
// during FRAME restarts the framing; HOLD from CTRL.hold alone goes back to TUNE without FRAME,
// but a loss of the reference seen while in that HOLD makes its end (hold cleared) go through
// FRAME (the reframe);
// in FRAME sel = 1, the loop off and the accumulator kept but for the retries; start mode takes
// PRESET_FRAME; ff = fp + 12 throughout; the FRAME and FRAME_MAP read-back.
// Retries at other DAC codes: with no qualifying set at the code c0 in use at FRAME's entry, the
// DAC (acc) at c0 - 16, c0 + 16, c0 - 32 and c0 + 32 (clamped to 0..255) in that order, each
// after 512 periods at the code (seen at the framing's dac_ld); the failures above visit all four
// (2692 periods more) before frame_fail (FRAME[11:9] = 4, the DAC left at c0 + 32); a band search
// whose DAC search's code has no set and c0 - 16 has one (FRAME[11:9] = 1, TUNE from that code,
// the loop's steps from there), and one whose set is only at c0 + 32 (try 4); reframes whose set
// is only at c0 + 32 (try 4) or c0 + 16 (try 2); the clamp: from code 20 the set at code 0
// (try 3, 20 - 32 clamped), from code 240 at 255 (try 2, 256 clamped).
// Band search: bands found on several tables (the nearest to 3.2 GHz; band 0 and band 31 at
// the ends, whose fine-tune range reaches 3.2 GHz only towards the DAC's end code, 5 MHz inside
// it and 5 MHz past it), every band too slow and every band too fast (cal_fail, its direction in
// STATUS[5], the end band, BAND, injection off, no DAC search, dac 128), injection off, dac 128
// and acc at mid code while the bands are probed except at the end probes (dac 255 for band 0,
// 0 for band 31), the band search's length, SEARCH_CNT (the count at mid code at the band in
// use). Then its DAC search (dac_mon, at every BAND run: each probe's code, count, band and time
// against a model of the rule, the code and band at done), acc and dac at the search's code
// throughout BAND, FRAME and TUNE from the code taken (checked against the curve: below 3.2 GHz
// + one count, its code + 1 above 3.2 GHz), 1152 periods a probe, on the linear curve and on
// S curves: every code slow (band - 1, the search again: 16 probes), no code slow (band + 1:
// 16 probes), one band step at most (the second band fast at every code: its code 0), a code
// found below D_LO (96) and one above D_HI (208) on flat curves (band + 1 and band - 1), band 31
// with no code slow (code 0, no band further); on the other curves at most one step, as the
// model of the rule gives it.
// Lock detector: a pair is in the window when |e| <= LOCK_WIN and fs of its P interval read 1;
// lock_ok after exactly LOCK_CNT in-window pairs whose sum is within LOCK_SUM
// (a block summing to LOCK_SUM + 1 does not lock, one summing to LOCK_SUM does), |e| = LOCK_WIN in, LOCK_WIN + 1
// out (both signs), the flag following within 4 periods; a slipping tank (e = 0 in every pair,
// fs of the P intervals 0 for 24 of every 32 slips): lock_ok falls at the first pair whose P read
// fs = 0 (LOCKED -> TUNE, the flag within 4 periods) and the flag stays low, with a slip every
// 4 periods and blocks of 20 pairs and with a slip every 17 periods (about 6 MHz off) and blocks
// of 256, LOCKED again once the slips stop; a model of the rule (fs included: the bench's own fs
// at the P read's falling edge) checked at every pair of the run; the reference stopped high and low at several div_clk phases and at 92, 100
// and 108 MHz: the flag falls within 8 periods of the last edge (and within 7 div_clk periods of
// the last rising edge, lock_detect's own bound), HOLD on the return with acc
// kept, TUNE after STEADY periods, LOCKED again; one missing reference edge is no loss;
// div_clk stopped at 8 phases: the flag falls within 8 periods of its last rising edge, lock_ok
// and the flag stay low while it is stopped, LOCKED again when it runs; div_clk stopped from
// power-up: the watch sees it 16 periods after the release, never LOCKED. The reference watch
// at power-up: start mode from reset with div_clk started late (16 start times) or running
// through the reset (20 phases), at 92, 100 and 108 MHz: no false loss (lost_t 0, no HOLD,
// FRAME or BAND); a reference stopped before the watch saw it change is caught after REF_START.
// Step dither (dith), watched over the whole run at every falling clk edge (0.6 ns after it):
// 0 whenever rst_n is low; the same in an interval with sel = 0 (an F) as in the
// interval before it (its P); equal to bit 14 of a model LFSR (x^15 + x^14 + 1) that starts at
// the reset state 0x2B5D at each reset and steps at each falling edge that opens an interval
// with sel = 1;
// and 1 in 40 to 60 % of the pairs (checked at the end).
// Ends with "N passed, N failed"; exits non-zero on any failure.
module tb_ctrl;
    localparam int TCLK = 10000;   // 100 MHz, in ps

    // ---- DUT: start mode out of reset, with these register reset values ----
    localparam logic [4:0]  RB = 5'd19;
    localparam logic [19:0] RA = 20'hA5_3C1;
    localparam logic [7:0]  RF = 8'd77;
    localparam int          STEADY = 64;
    localparam logic [3:0]  RFR = 4'd6;          // PRESET_FRAME's reset value
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk = 1'b0;
    logic [3:0]  tdc_q;
    logic [4:0]  tdc_p;
    logic        reg_en = 1'b0, reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    wire  [15:0] reg_rdata;
    wire  [4:0]  band;
    wire  [7:0]  dac;
    wire         sel, inj_en, locked, cal_fail;
    wire  [2:0]  mode;
    logic        fs = 1'b0;
    wire  [3:0]  fp, ff;
    wire         dith;

    nepilo_ctrl #(.RST_BAND(RB), .RST_ACC(RA), .RST_FINE(RF), .RST_START(1'b1),
                  .STEADY(STEADY), .RST_FRAME(RFR)) u (
        .clk(clk), .rst_n(rst_n), .div_clk(div_clk), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(fs),
        .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .band(band), .dac(dac), .sel(sel), .inj_en(inj_en),
        .locked(locked), .cal_fail(cal_fail), .mode(mode), .fp(fp), .ff(ff), .dith(dith));

    // ---- step dither: held over each pair, stepped only where an interval with sel = 1 opens ----
    localparam logic [14:0] DITH_RST = 15'h2B5D;   // nepilo_ctrl's RST_DITH
    logic [14:0] dith_m = DITH_RST;
    logic        dith_last = 1'b0;
    int          dith_reads = 0, dith_seq_bad = 0, dith_pair_bad = 0, dith_rst_bad = 0;
    int          dith_pairs = 0, dith_ones = 0;
    always @(negedge rst_n) dith_m = DITH_RST;
    always @(negedge clk) begin
        #600;
        if (rst_n !== 1'b1) begin
            if (dith !== 1'b0) dith_rst_bad++;
            dith_m = DITH_RST;
        end else begin
            if (sel === 1'b1) begin
                dith_m = {dith_m[13:0], dith_m[14] ^ dith_m[13]};
                dith_pairs++;
                if (dith === 1'b1) dith_ones++;
            end else if (dith !== dith_last) dith_pair_bad++;
            if (dith !== dith_m[14]) dith_seq_bad++;
            dith_reads++;
        end
        dith_last = dith;
    end

    // the reference: stops (holding its level) while clk_run = 0, on the same 5 ns grid
    bit clk_run = 1;
    always begin
        #(TCLK/2);
        if (clk_run) clk = ~clk;
    end

    // ---- behavioural oscillator / 32: div_clk from a band table and a DAC tuning curve ----
    // f_out(band, dac) = tab_f[band] + s_curve[dac] (s_curve[128] = 0: tab_f is the band's
    // frequency at mid code); div_f_force > 0 sets div_clk's frequency directly. Edges on a
    // real-valued time line, rounded to 1 ps. The curve: linear, KDAC a code (curve_linear,
    // the default), or S-shaped (curve_s: steep at mid code, flat at the ends, its two halves'
    // reaches set apart), or set code by code by a case.
    real tab_f [32];           // Hz at the output, mid code
    real s_curve [256];        // Hz from the band's mid-code frequency, by DAC code
    real div_f_force = 100.0e6;
    real div_phase_ps = 3300.0;
    localparam real KDAC = 0.15e6;
    real t_div = 0.0;
    bit  div_run = 1;          // 0: div_clk stops (holding its level), as a dead oscillator
    time t_div_rise = 0;       // div_clk's last rising edge
    function automatic real f_osc(input int b, input int code);
        return tab_f[b] + s_curve[code];
    endfunction
    initial begin
        t_div = div_phase_ps;
        forever begin
            real f;
            if (!div_run) begin
                wait (div_run);
                t_div = real'($time);
            end
            f = (div_f_force > 0.0) ? div_f_force : f_osc(int'(band), int'(dac)) / 32.0;
            t_div += 0.5e12 / f;
            #(longint'(t_div) - $time);
            if (div_run) begin
                div_clk = ~div_clk;
                if (div_clk) t_div_rise = $time;
            end
        end
    end
    // band steps from 21 MHz (band 0 to 1) to 13 MHz (band 30 to 31), band 0 at f_top
    task automatic set_table(input real f_top);
        tab_f[0] = f_top;
        for (int b = 1; b < 32; b++) tab_f[b] = tab_f[b-1] - (21.0e6 - 8.0e6 * (b - 1) / 30.0);
    endtask
    // the same steps, band b at f (Hz, mid code)
    task automatic set_table_at(input int b, input real f);
        real d;
        set_table(3.47e9);
        d = f - tab_f[b];
        for (int i = 0; i < 32; i++) tab_f[i] += d;
    endtask
    task automatic curve_linear();
        for (int c = 0; c < 256; c++) s_curve[c] = KDAC * (real'(c) - 128.0);
    endtask
    // S-shaped: +hi at code 255, -lo at code 0, tanh of (code - 128) / w on each side (the slope
    // at mid code hi / w and lo / w, about 0.35 MHz a code for 18 MHz and w = 50; a fortieth of
    // that at the ends)
    task automatic curve_s(input real lo, input real hi, input real w);
        for (int c = 0; c < 256; c++)
            s_curve[c] = (c >= 128) ? hi * $tanh((real'(c) - 128.0) / w) / $tanh(127.0 / w)
                                    : -lo * $tanh((128.0 - real'(c)) / w) / $tanh(128.0 / w);
    endtask

    // ---- bookkeeping ----
    int n_pass = 0, n_fail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // ---- ring states (s0 s1 s2 s3 s4), index 0..9, from the architecture page ----
    // bit 0 is the leftmost character (s0), so the literals read as on the page
    logic [0:4] ring_state [10] = '{5'b11010, 5'b10010, 5'b10110, 5'b10100, 5'b10101,
                                    5'b00101, 5'b01101, 5'b01001, 5'b01011, 5'b01010};
    function automatic logic [4:0] pattern(input int index);
        logic [4:0] p;
        for (int i = 0; i < 5; i++) p[i] = ring_state[index][i];   // p[i] = s_i
        return p;
    endfunction

    // ---- behavioural GRO + edge generator ----
    int  gro_fine = 0;          // 0..159
    int  cnt_p = 38, cnt_f = 38;
    bit  garble = 0;            // drive an invalid ring pattern (held for this period)
    logic cap_sel = 1'b0, cap_inj = 1'b0;
    int  n_tag_bad = 0, n_tag = 0;

    always_comb begin
        tdc_q = 4'(gro_fine / 10);
        tdc_p = garble ? 5'b00000 : pattern(gro_fine % 10);
    end

    // edge_gen_div: one window in each interval between falling edges, the one that sel (as it
    // stands from the falling edge that starts the interval to the rising edge inside it, where
    // both windows' matches lie) selects; a P window holds the pulse of the
    // rising edge inside the interval when inj_en is high there. The bench advances the count 7 ns
    // after the falling edge (2 ns after that rising edge), with the tags captured 0.6 ns after
    // the falling edge, and checks at the next falling edge that the logic's read took those tags.
    // While the reference is stopped the divider runs on, and so does the block: one window a
    // period with sel as it stands and no pulse (gap_tick below).
    logic exp_sel = 1'b0, exp_inj = 1'b0;
    bit   have_exp = 0;
    time  t_edge = 0;           // the reference's last edge
    int   n_gap_win = 0;        // windows made while the reference was stopped
    always @(clk) t_edge = $time;
    always begin
        @(negedge clk);
        #1;
        if (rst_n === 1'b1 && have_exp) begin
            n_tag++;
            if (u.rd_sel !== exp_sel || u.rd_inj !== exp_inj) n_tag_bad++;
        end
        #599;
        cap_sel = sel;
        cap_inj = inj_en;
        #6400;
        gro_fine = (gro_fine + ((cap_sel && cap_inj) ? cnt_p : cnt_f)) % 160;
        exp_sel = cap_sel;
        exp_inj = cap_inj;
        have_exp = (rst_n === 1'b1);
    end
    initial begin : gap_tick
        #2500;
        forever begin
            #10000;
            if ($time - t_edge > 10000) begin
                gro_fine = (gro_fine + cnt_f) % 160;
                n_gap_win++;
            end
        end
    end

    // ---- behavioural framing sample (edge_gen_div's fs) ----
    logic [15:0] hold_mask = 16'h00F0;   // codes 4..7: fp 6 (RFR), the second latest
    int  flaky_code = -1, flaky_ones = 0;
    int  lock_lo = 0, lock_hi = 255;     // the DAC codes at which the tank is locked
    int  fs_per = 0;
    // a slipping tank (slip_per > 0): one output cycle slipped every slip_per periods, so the
    // divider-framed window moves 312.5 ps against the pulse each time and holds it for 8 slips
    // of every 32 (2500 ps of 10 ns); fs reads 0 for the other 24, from slip_t0 (the pulse count
    // when the slipping starts) with the pulse just past the window
    int  slip_per = 0, slip_t0 = 0;
    logic [3:0] fp_last = 4'd0, fp_dec;
    always @(negedge clk) fp_last = fp;
    always begin
        logic s_c, i_c;
        @(posedge clk);
        fp_dec = fp_last;                      // the code before this edge
        s_c = sel;
        i_c = inj_en;
        #300;                                  // the pulse at 0.15 ns, the sampler 0.15 ns later
        if (i_c === 1'b1) begin
            fs_per++;
            if (int'(dac) < lock_lo || int'(dac) > lock_hi) fs = 1'b0;   // not locked: no set
            else if (slip_per > 0 && ((fs_per - slip_t0) / slip_per + 8) % 32 >= 8) fs = 1'b0;
            else if (int'(fp_dec) == flaky_code) fs = s_c & ((fs_per % 8) < flaky_ones);
            else                            fs = s_c & hold_mask[fp_dec];
        end
    end
    // fs as the logic takes it at the falling edges: fs_sh[0] at the last one, [2] two before
    // (the P read's, at the rising edge of its pair's e_stb)
    logic [2:0] fs_sh = 3'b000;
    always @(negedge clk) fs_sh = {fs_sh[1:0], fs};
    // the framing's retry codes (try 1..4) around c0, the DAC code at FRAME's entry, clamped
    function automatic logic [7:0] retry_code(input int c0, input logic [2:0] t);
        int r;
        case (t)
            3'd1: r = c0 - 16;
            3'd2: r = c0 + 16;
            3'd3: r = c0 - 32;
            default: r = c0 + 32;
        endcase
        return (r < 0) ? 8'd0 : ((r > 255) ? 8'd255 : 8'(r));
    endfunction
    // a mask of n consecutive codes from a, mod 16
    function automatic logic [15:0] run_mask(input int a, input int n);
        logic [15:0] m = 16'd0;
        for (int i = 0; i < n; i++) m[(a + i) % 16] = 1'b1;
        return m;
    endfunction

    // ---- monitors: sel changes only at rising clk edges (or with rst_n's release, which gates
    // it), inj_en only at falling clk edges; sel toggles each period ----
    time t_neg = 0, t_pos = 0, t_rel = -1;
    int  n_launch_bad = 0, n_toggle_bad = 0, n_neg = 0;
    always @(negedge clk) t_neg = $time;
    always @(posedge clk) t_pos = $time;
    always @(posedge rst_n) t_rel = $time;
    always @(inj_en) if (rst_n === 1'b1 && $time > 0)
        if (!(clk === 1'b0 && $time == t_neg)) n_launch_bad++;
    always @(sel) if (rst_n === 1'b1 && $time > 0)
        if (!(clk === 1'b1 && $time == t_pos) && $time != t_rel) n_launch_bad++;
    bit rphase_seen = 0;       // the last rising edge entered RESET (sel restarts at 1)
    bit frsel_seen = 0;        // the last rising edge ended in FRAME (sel 1)
    int n_frsel = 0, n_frsel_bad = 0;
    always @(posedge clk) begin
        rphase_seen = (u.rphase === 1'b1);
        frsel_seen = (u.fr_sel === 1'b1);
    end
    always @(posedge clk) begin : toggle_mon
        logic s0;
        bit   r0;
        s0 = sel;
        r0 = (rst_n === 1'b1);
        #1;
        if (!r0) begin
            // the edge before the release: nothing to compare
        end else if (rst_n === 1'b1 && frsel_seen) begin
            n_frsel++;
            if (sel !== 1'b1) n_frsel_bad++;
        end else if (rst_n === 1'b1 && !rphase_seen) begin
            n_neg++;
            if (sel !== ~s0) n_toggle_bad++;
        end
    end

    // ---- pair monitor: every pair (e_stb) has the expected e; n_stb counts the accumulator's
    // steps, each taken at the edge after its pair's (the product registered, em_stb) while the
    // loop runs (tune_en) ----
    int  n_stb = 0, n_pair = 0, n_e_bad = 0, edge_no = 0, first_stb_edge = -1, first_step_edge = -1;
    always @(posedge clk) begin
        if (rst_n === 1'b1 && u.restart === 1'b1) begin
            edge_no = 0;                       // the restart edge takes edge 0's place
        end else if (rst_n === 1'b1) begin
            edge_no++;
            if (u.e_stb === 1'b1) begin
                n_pair++;
                if (first_stb_edge < 0) first_stb_edge = edge_no;
                if (u.e !== 9'(cnt_p - cnt_f)) n_e_bad++;
            end
            if (u.em_stb === 1'b1 && u.tune_en === 1'b1) begin
                n_stb++;
                if (first_step_edge < 0) first_step_edge = edge_no;
            end
        end else edge_no = 0;
    end

    // ---- register port ----
    task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(posedge clk);
        #100;
        reg_en = 1'b0; reg_we = 1'b0; reg_wdata = 16'd0;
    endtask
    // snap: read every address through the port (reg_rdata combinational) into rb[]
    logic [15:0] rb [16];
    task automatic snap();
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #1;
            rb[a] = reg_rdata;
        end
    endtask

    // ---- helpers ----
    // Load the presets through the registers, then restart in start mode (CTRL = start |
    // restart) at a rising edge that takes the place of reset's edge 0; the GRO's state is set
    // in the period before it, and the bench returns just after it; edge_no counts the active
    // edges after it.
    task automatic start(input logic [4:0] b, input logic [19:0] a, input int f, input int g,
                         input int cp, input int cf);
        reg_write(4'd1, 16'(b));
        reg_write(4'd2, 16'(a[19:12]));
        reg_write(4'd3, 16'(a[11:0]));
        reg_write(4'd4, 16'(f));
        reg_write(4'd5, 16'(g));
        @(negedge clk);
        #1000;
        cnt_p       = cp;
        cnt_f       = cf;
        garble      = 0;
        @(posedge clk);
        #4000;                                 // after this period's GRO step
        gro_fine    = f;                       // the GRO's state when window 0 opens
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = 4'd0; reg_wdata = 16'h0009;
        @(posedge clk);                        // edge 0: the restart write is sampled
        #100;
        reg_en = 1'b0; reg_we = 1'b0; reg_wdata = 16'd0;
        n_stb = 0; n_pair = 0; n_e_bad = 0; first_stb_edge = -1; first_step_edge = -1;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #1000;
    endtask

    // expected acc after n pair steps of -(e << g) from a, with saturation
    // g: the GAIN register, [3:0] the shift s, [7:4] the mantissa m (0 reads as 1): the step
    // (e * m) <<< s
    function automatic longint acc_after(input longint a, input int n, input int e, input int g);
        longint v = a;
        int m, sh;
        m = ((g >> 4) & 15) == 0 ? 1 : ((g >> 4) & 15);
        sh = g & 15;
        for (int i = 0; i < n; i++) begin
            v = v - ((longint'(e) * m) <<< sh);
            if (v < 0) v = 0;
            if (v > 20'hFFFFF) v = 20'hFFFFF;
        end
        return v;
    endfunction

    // mean of dac over n cycles, sampled just before each rising edge
    task automatic dac_sum(input int n, output longint s);
        s = 0;
        repeat (n) begin
            @(posedge clk);
            s += dac;
        end
    endtask

    // ---- lock model: pairs in blocks of LOCK_CNT in-window pairs in a row (|e| <= LOCK_WIN and
    // fs of the pair's P interval 1: the bench's fs at the falling edge of the P read, two
    // falling edges before the rising edge of e_stb); at the pair that ends a block lock_ok =
    // (|sum of e over the block| <= LOCK_SUM); a pair outside the window, or whose P read fs = 0,
    // clears lock_ok and the block; between block ends lock_ok keeps its value ----
    int run_tb = 0, sum_tb = 0, n_lock_bad = 0, n_lock_chk = 0, n_lock_fs0 = 0;
    bit ok_tb = 0;
    always @(posedge clk) begin : lock_model
        int lim, mag;
        bit tune, stb;
        if (rst_n === 1'b1) begin
            // the loop running and div_clk seen running (lock_detect's oscillator watch)
            tune = (u.tune_en === 1'b1) && (u.u_lock.osc_ok === 1'b1);
            stb  = (u.e_stb === 1'b1);
            lim  = (u.lock_cnt == 16'd0) ? 1 : int'(u.lock_cnt);
            mag  = (u.e < 0) ? -int'(u.e) : int'(u.e);
            if (!tune) begin
                run_tb = 0; sum_tb = 0; ok_tb = 0;
            end else if (stb) begin
                if (mag > int'(u.lock_win) || fs_sh[2] !== 1'b1) begin
                    run_tb = 0; sum_tb = 0; ok_tb = 0;
                end else begin
                    run_tb++;
                    sum_tb += int'(u.e);
                    if (run_tb >= lim) begin
                        ok_tb = ((sum_tb < 0 ? -sum_tb : sum_tb) <= int'(u.lock_sum));
                        run_tb = 0; sum_tb = 0;
                    end
                end
            end
            #1;
            if (tune && stb) begin
                n_lock_chk++;
                if (fs_sh[2] !== 1'b1) n_lock_fs0++;
                if (u.lock_ok !== ok_tb) n_lock_bad++;
            end else if (!tune && u.lock_ok !== 1'b0) n_lock_bad++;
        end else begin
            run_tb = 0; sum_tb = 0; ok_tb = 0;
        end
    end

    // ---- the band search's DAC search against a model of its rule, at every BAND run ----
    // From the edge after the band is taken (band_search's dph rises) to done: at each probe's
    // last edge (its S_COUNT, timer 0) the probe's code (band_search's dac and the DAC port) must
    // be the model's t (c | bit), the count n within one of the
    // oscillator's exact count at that band and code (f_osc / 3.2 GHz x 1024), and the probe
    // 1152 periods (DSETTLE 128 + WIN 1024) after the last one (after the band taken, for the
    // first); the model then takes n >= 1025 as fast (the bit left clear) and else sets c = t,
    // and at the end: c > D_HI (208) at band > 0, no step yet: band - 1 and the search again;
    // c < D_LO (96) at band < 31, no step yet: band + 1 and the search again; otherwise c. At
    // done band_search's code and band must be the model's.
    localparam int N_DAC = 1025;
    localparam int D_LO = 96, D_HI = 208;   // band_search's guards of the curve's flat ends
    int  dm_probes = 0, dm_bad_code = 0, dm_bad_n = 0, dm_bad_time = 0, dm_bad_end = 0;
    int  dm_steps = 0, dm_result = -1, dm_band = -1, dm_edge = 0, dm_last = 0, dm_done_n = 0;
    int  dm_c = 0, dm_bit = 7, dm_band_exp = -1;
    bit  dm_on = 0, dm_step = 0, dm_done = 0;
    always @(posedge clk) begin : dac_mon
        int t_exp, n_cnt, b;
        real x, f;
        bit slow;
        dm_edge++;
        if (rst_n !== 1'b1 || u.band_en !== 1'b1 || u.u_bs.dph !== 1'b1) begin
            dm_on = 0;
            dm_done = 0;
        end else begin
            if (!dm_on && u.u_bs.st != 3'd0) begin
                dm_on = 1; dm_done = 0;
                dm_c = 0; dm_bit = 7; dm_step = 0;
                dm_probes = 0; dm_steps = 0; dm_result = -1; dm_band = -1;
                dm_band_exp = int'(u.u_bs.band);
                dm_last = dm_edge - 1;
            end
            if (dm_on && !dm_done && u.u_bs.st == 3'd2 && u.u_bs.timer == 16'd0 && u.u_bs.dph === 1'b1) begin
                b = int'(u.u_bs.band);
                t_exp = dm_c | (1 << dm_bit);
                if (int'(u.u_bs.dac) != t_exp || int'(dac) != t_exp || b != dm_band_exp || int'(band) != b)
                    dm_bad_code++;
                f = (div_f_force > 0.0) ? 32.0 * div_f_force : f_osc(b, int'(dac));
                x = f / 3.2e9 * 1024.0;
                n_cnt = int'(u.u_bs.n);
                if (real'(n_cnt) < x - 1.0 || real'(n_cnt) > x + 1.0) dm_bad_n++;
                if (dm_edge - dm_last != 1152) dm_bad_time++;
                dm_last = dm_edge;
                dm_probes++;
                slow = (n_cnt < N_DAC);
                if (slow) dm_c = t_exp;
                if (dm_bit > 0) dm_bit--;
                else if (dm_c > D_HI && b > 0 && !dm_step) begin
                    dm_step = 1; dm_steps++; dm_c = 0; dm_bit = 7;
                    dm_band_exp = b - 1;
                end else if (dm_c < D_LO && b < 31 && !dm_step) begin
                    dm_step = 1; dm_steps++; dm_c = 0; dm_bit = 7;
                    dm_band_exp = b + 1;
                end else begin
                    dm_result = dm_c; dm_band = b; dm_done = 1;
                end
                if (dm_done) dm_done_n = dm_edge;
            end
            // done follows the last probe's edge: the code and band the model took
            if (dm_on && u.u_bs.done === 1'b1 && dm_done && dm_edge == dm_done_n + 1)
                if (int'(u.u_bs.dac) != dm_result || int'(u.u_bs.band) != dm_band) dm_bad_end++;
            if (dm_on && u.u_bs.done === 1'b1 && !dm_done) dm_bad_end++;
        end
    end

    // ---- modes seen (bit m set when mode m was seen after a rising edge) ----
    int mode_mask = 0;
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && !$isunknown(mode)) mode_mask |= 1 << mode;
    end

    task automatic wait_mode(input logic [2:0] m, input int max_cycles, output int n);
        n = 0;
        while (mode !== m && n < max_cycles) begin
            @(posedge clk);
            #1;
            n++;
        end
    endtask

    // the band nearest 3.2 GHz in the table, the other neighbour of 3.2 GHz, and how much
    // nearer the first is (Hz)
    task automatic nearest(output int best, output int other, output real margin);
        real d, db;
        best = 0;
        db = 1.0e12;
        for (int b = 0; b < 32; b++) begin
            d = (tab_f[b] > 3.2e9) ? tab_f[b] - 3.2e9 : 3.2e9 - tab_f[b];
            if (d < db) begin
                db = d;
                best = b;
            end
        end
        other = (tab_f[best] >= 3.2e9) ? best + 1 : best - 1;
        if (other < 0 || other > 31) margin = 1.0e12;
        else begin
            d = (tab_f[other] > 3.2e9) ? tab_f[other] - 3.2e9 : 3.2e9 - tab_f[other];
            margin = d - db;
        end
    endtask

    // Band search from a restart with start = 0 on the table with band 0 at f_top (f_top <= 0:
    // the table as the case set it), on the DAC curve as the case set it.
    // want: -2 the band nearest 3.2 GHz at mid code (either neighbour when within two counts,
    // 6.25 MHz, of a tie), >= 0 that band, -1 no band brackets 3.2 GHz over its DAC range
    // (cal_fail, never TUNE; too fast when band 31 at code 0 is above 3.2 GHz, else too slow).
    // Then the DAC search (dac_mon checks each probe against the model of its rule): want_band
    // the band it ends in (-1: the model's), want_steps its band steps (0 or 1; -1: at most
    // one, the model's), want_probes its probes (8, 16 after a band step; -1: 8 a search, the
    // model's), want_code the code taken (-1: one inside the range, read against the curve:
    // below 3.2 GHz + one count, its code + 1 above 3.2 GHz; >= 0 that code, a rail's).
    localparam real F_DAC = 3.2e9 * 1025.0 / 1024.0;   // N_DAC's frequency, 3.203125 GHz
    task automatic band_case(input real f_top, input int want, input string name,
                             input int want_band = -1, input int want_steps = -1,
                             input int want_probes = -1, input int want_code = -1);
        int n, nbad_inj, nbad_dac, nbad_acc, nbad_mid, best, other, exp_cnt, got_cnt, lim, n_fr;
        int n_band, n_dac, bs_band, code_fr, fin_band;
        real margin, f_c, f_c1;
        string what;
        bit ok, exp_fast, rail_seen;
        logic [7:0] dac_ok, dac_ok_prev, dac_ok_prev2;
        if (f_top > 0.0) set_table(f_top);
        div_f_force = 0.0;
        cnt_p = 38;
        cnt_f = 38;
        dm_bad_code = 0; dm_bad_n = 0; dm_bad_time = 0; dm_bad_end = 0;
        dm_probes = 0; dm_steps = 0; dm_result = -1;
        reg_write(4'd0, 16'h0008);            // start = 0, restart
        mode_mask = 0;
        nbad_inj = 0; nbad_dac = 0; nbad_acc = 0; nbad_mid = 0; n = 0;
        n_band = 0; n_dac = 0; bs_band = -1; code_fr = -1;
        rail_seen = 0;
        dac_ok = 8'd128;
        dac_ok_prev = 8'd128;
        hold_mask = run_mask(int'(RFR) - 2, 4);
        flaky_code = -1;
        n_fr = 0;
        while (n < 40000) begin
            @(posedge clk);
            #1;
            n++;
            if (mode == 3'd5) begin
                if (n_fr == 0) code_fr = int'(u.acc[19:12]);   // the code FRAME starts at
                n_fr++;
                continue;
            end
            if (mode != 3'd1 && mode != 3'd0) break;
            // the code the search asks for (band_search's dac: mid code, an end probe's end
            // code, then the DAC search's probes and code), in acc one cycle later and in the
            // registered DAC code two
            dac_ok_prev2 = dac_ok_prev;
            dac_ok_prev = dac_ok;
            dac_ok = u.u_bs.dac;
            if (u.u_bs.dph === 1'b1) begin
                if (bs_band < 0) bs_band = int'(u.u_bs.band);   // the band search's band
                n_dac++;
            end else begin
                n_band++;
                if (u.u_bs.rail_hi === 1'b1 || u.u_bs.rail_lo === 1'b1) rail_seen = 1;
                // the band search's own probes: mid code but for an end probe's end code
                if (dac_ok != 8'd128 && !(dac_ok == 8'd255 && u.u_bs.rail_hi === 1'b1)
                    && !(dac_ok == 8'd0 && u.u_bs.rail_lo === 1'b1)) nbad_mid++;
            end
            if (n > 1 && inj_en !== 1'b0) nbad_inj++;
            if (n > 10 && dac !== dac_ok && dac !== dac_ok_prev && dac !== dac_ok_prev2) nbad_dac++;
            if (n > 2 && u.acc !== {dac_ok, 12'd0} && u.acc !== {dac_ok_prev, 12'd0}) nbad_acc++;
        end
        check(nbad_inj == 0 && nbad_dac == 0 && nbad_acc == 0 && nbad_mid == 0,
              $sformatf("band search %s: in BAND %0d periods with injection on, %0d dac not the search's code, %0d acc not at it, %0d band probes off mid code",
                        name, nbad_inj, nbad_dac, nbad_acc, nbad_mid));
        check((mode_mask & 2) != 0, $sformatf("band search %s: BAND not entered", name));
        if (want == -1) begin
            exp_fast = (tab_f[31] + s_curve[0] > 3.2e9);
            check(mode == 3'd1 && cal_fail === 1'b1 && (mode_mask & 12) == 0 && inj_en === 1'b0
                  && bs_band < 0 && dac == 8'd128,
                  $sformatf("band search %s: expected cal_fail and BAND (no DAC search, DAC at 128), got mode %0d cal_fail %b dac %0d",
                            name, mode, cal_fail, dac));
            check(band == (exp_fast ? 5'd31 : 5'd0) && rail_seen,
                  $sformatf("band search %s: failed at band %0d, expected %0d after an end probe",
                            name, band, exp_fast ? 31 : 0));
            snap();
            check(rb[4'd8] == {10'd0, exp_fast, 1'b1, locked, 3'd1} && rb[4'd11] == 16'd0,
                  $sformatf("band search %s: STATUS %h (expected cal_fast %b) or SEARCH_CNT read-back wrong",
                            name, rb[4'd8], exp_fast));
        end else begin
            nearest(best, other, margin);
            if (want >= 0) ok = (bs_band == want);
            else ok = (bs_band == best) || (margin < 6.25e6 && bs_band == other);
            // the band the DAC search ends in: want_band, or by default the model's of its rule
            // (dac_mon: the band search's, or one step where the code found lies on a flat end)
            fin_band = (want_band >= 0) ? want_band : dm_band;
            check(mode == 3'd2 && cal_fail === 1'b0 && ok && int'(band) == fin_band,
                  $sformatf("band search %s: mode %0d, band search's band %0d, band %0d, cal_fail %b, expected TUNE, bands %0d, %0d",
                            name, mode, bs_band, band, cal_fail, (want >= 0) ? want : best, fin_band));
            // the DAC search: each probe as its rule (dac_mon), the steps and probes expected
            check(dm_bad_code == 0 && dm_bad_n == 0 && dm_bad_time == 0 && dm_bad_end == 0,
                  $sformatf("band search %s: DAC search probes off the rule: %0d codes or bands, %0d counts, %0d times, %0d ends",
                            name, dm_bad_code, dm_bad_n, dm_bad_time, dm_bad_end));
            // by default 8 probes a search and at most one band step (the model's count)
            check(((want_probes >= 0) ? dm_probes == want_probes : dm_probes == 8 + 8 * dm_steps)
                  && ((want_steps >= 0) ? dm_steps == want_steps : dm_steps <= 1) && code_fr == dm_result,
                  $sformatf("band search %s: DAC search of %0d probes, %0d band steps, FRAME at code %0d (its result %0d), expected %0d probes, %0d steps",
                            name, dm_probes, dm_steps, code_fr, dm_result, want_probes, want_steps));
            // the code taken against the curve: its frequency below N_DAC's (3.2 GHz + one
            // count), its code + 1's above 3.2 GHz (each count within one of the exact one)
            if (want_code >= 0) begin
                ok = (code_fr == want_code);
                what = $sformatf("%0d", want_code);
            end else begin
                ok = (code_fr > 0 && code_fr < 255 && f_osc(fin_band, code_fr) < F_DAC
                      && f_osc(fin_band, code_fr + 1) > 3.2e9);
                what = "0 to 3.125 MHz, code + 1 above 0";
            end
            f_c = (code_fr >= 0 && code_fr <= 255) ? f_osc(fin_band, code_fr) : 0.0;
            f_c1 = (code_fr >= 0 && code_fr < 255) ? f_osc(fin_band, code_fr + 1) : 0.0;
            check(ok, $sformatf("band search %s: DAC code %0d taken (%0.3f MHz from 3.2 GHz, code + 1 %0.3f), expected %0s",
                                name, code_fr, (f_c - 3.2e9) / 1e6, (f_c1 - 3.2e9) / 1e6, what));
            // then FRAME (177 periods from a band search: no code to keep, the set judged one period
            // after the last code), fp the second latest code
            check((mode_mask & 32) != 0 && n_fr >= 177 && n_fr <= 179 && fp == RFR && ff == RFR + 4'd12,
                  $sformatf("band search %s: FRAME for %0d periods, fp %0d ff %0d, expected 177, %0d, %0d",
                            name, n_fr, fp, ff, RFR, RFR + 4'd12));
            // TUNE from the code the DAC search took (acc kept through FRAME)
            check(u.acc == {8'(code_fr), 12'd0},
                  $sformatf("band search %s: acc %h in TUNE, expected the DAC search's code %0d", name, u.acc, code_fr));
            // the band search: five probes, six when no band was fast (57.6 and 68.2 us), and an
            // end probe at the DAC's end code 1536 periods more; then the DAC search, 1152
            // periods a probe (DSETTLE + WIN), with the edge that leaves BAND
            lim = 5800 + ((bs_band == 0) ? 1060 : 0) + (rail_seen ? 1540 : 0);
            check(n_band <= lim, $sformatf("band search %s: %0d periods to the band taken", name, n_band));
            check(n_dac >= 1152 * dm_probes && n_dac <= 1152 * dm_probes + 2,
                  $sformatf("band search %s: DAC search %0d periods, expected %0d", name, n_dac, 1152 * dm_probes));
            check(rail_seen == ((bs_band == 0 && tab_f[0] < 3.2e9) || (bs_band == 31 && tab_f[31] > 3.2e9)),
                  $sformatf("band search %s: end probe %0s", name, rail_seen ? "made, not wanted" : "missing"));
            // SEARCH_CNT: the count at mid code at the band in use
            exp_cnt = int'(1024.0 * tab_f[band] / 3.2e9 + 0.5);
            snap();
            got_cnt = int'(rb[4'd11]);
            check(got_cnt >= exp_cnt - 1 && got_cnt <= exp_cnt + 1,
                  $sformatf("band search %s: SEARCH_CNT %0d, expected %0d +-1", name, got_cnt, exp_cnt));
            $display("band search %s: band %0d (%0.1f MHz at mid code), DAC code %0d (%0.2f MHz from 3.2 GHz), %0d + %0d periods (%0.1f us)",
                     name, band, tab_f[band] / 1e6, code_fr, (f_c - 3.2e9) / 1e6,
                     n_band, n_dac, (n_band + n_dac) * 0.01);
        end
    endtask

    // Stop the reference while LOCKED, holding it high (after a rising edge) or low (after a
    // falling edge) for 30 periods; the lock flag must fall within 8 periods of its last edge;
    // then HOLD on its return for STEADY periods (acc kept), back to TUNE, then LOCKED.
    // the time of the lock flag's next fall, or 0 when it has not fallen within 20 periods
    task automatic wait_lock_fall(output time t_fall);
        t_fall = 0;
        fork
            begin : wait_fall
                @(negedge locked);
                t_fall = $time;
            end
            begin : wait_limit
                #(20 * TCLK);
            end
        join_any
        disable fork;
    endtask

    real worst_fall = 0.0, worst_fall_d = 0.0;
    // from the reference's return until LOCKED again, the lock flag must not rise
    bit watch_ret = 1'b0, flag_early = 1'b0;
    always @(posedge locked) if (watch_ret && mode != 3'd3) flag_early = 1'b1;
    task automatic ref_stop(input bit high, input real fdiv, input int shift_ps, input string name);
        int n, n_hold;
        time t_last, t_fall, t_rise;
        logic [19:0] acc0;
        logic [3:0] fp0;
        real per, per_d;
        fp0 = fp;
        hold_mask = run_mask(int'(fp) + 14, 4);   // fp - 2 .. fp + 1: fp the second latest
        flaky_code = -1;
        div_f_force = fdiv;
        t_div += shift_ps;
        cnt_p = 38;
        cnt_f = 38;
        wait_mode(3'd3, 200, n);
        cycles(5);
        check(mode == 3'd3 && locked === 1'b1, $sformatf("ref stop %s: not LOCKED before (mode %0d, flag %b)",
                                                         name, mode, locked));
        if (high) @(posedge clk);
        else      @(negedge clk);
        t_last = $time;
        t_rise = high ? $time : $time - TCLK / 2;   // the reference's last rising edge
        // acc as it stands, with the step of a pair taken at the last edge (its product
        // registered), which the first edge after the return adds: that pair's reads came before
        // the stop, and the loss is seen only at the edges after
        acc0 = (u.em_stb === 1'b1 && u.tune_en === 1'b1) ? u.acc_next : u.acc;
        #1 clk_run = 0;
        wait_lock_fall(t_fall);
        per = (t_fall == 0) ? 99.0 : real'(t_fall - t_last) / TCLK;
        if (per > worst_fall) worst_fall = per;
        check(per <= 8.0, $sformatf("ref stop %s: lock flag fell %0.2f periods after the last edge",
                                    name, per));
        // lock_detect's own bound: at the 6th (7th) div_clk edge after the last rising edge
        per_d = (t_fall == 0) ? 99.0 : real'(t_fall - t_rise) * 1e-12 * fdiv;
        if (per_d > worst_fall_d) worst_fall_d = per_d;
        check(per_d <= 7.0, $sformatf("ref stop %s: lock flag fell %0.2f div_clk periods after the last rising edge, over 7",
                                      name, per_d));
        #(5 * TCLK);
        cnt_p = 30;                            // e = -8 from the first windows after the return
        #(30 * TCLK - ($time - t_last));
        flag_early = 1'b0;
        watch_ret = 1'b1;
        clk_run = 1;
        wait_mode(3'd4, 6, n);
        check(mode == 3'd4, $sformatf("ref stop %s: no HOLD on the reference's return (%0d)", name, n));
        check(u.acc == acc0, $sformatf("ref stop %s: acc moved before HOLD", name));
        n_hold = 0;
        while (mode == 3'd4 && n_hold < 200) begin
            if (n_hold == 4) cnt_p = 38;
            @(posedge clk);
            #1;
            n_hold++;
        end
        check(u.acc == acc0, $sformatf("ref stop %s: acc moved in HOLD", name));
        check(mode == 3'd5 && n_hold >= STEADY && n_hold <= STEADY + 4,
              $sformatf("ref stop %s: HOLD for %0d periods, then mode %0d (expected FRAME)", name, n_hold, mode));
        // the reframe keeps the code in use (fp - 2 .. fp + 2 read 11110): 68 periods
        n_hold = 0;
        while (mode == 3'd5 && n_hold < 300) begin
            @(posedge clk);
            #1;
            n_hold++;
        end
        check(mode == 3'd2 && n_hold >= 68 && n_hold <= 69 && fp == fp0 && u.acc == acc0,
              $sformatf("ref stop %s: FRAME for %0d periods, fp %0d (was %0d), then mode %0d", name, n_hold, fp, fp0, mode));
        wait_mode(3'd3, 100, n);
        watch_ret = 1'b0;
        check(mode == 3'd3, $sformatf("ref stop %s: not LOCKED again", name));
        check(!flag_early, $sformatf("ref stop %s: lock flag high after the return before LOCKED", name));
    endtask

    // Stop div_clk (a dead oscillator) while LOCKED for 300 periods, at a set phase against the
    // reference: the lock flag must fall within 8 reference periods of div_clk's last rising
    // edge, LOCKED -> TUNE, and the flag and lock_ok stay low while it is stopped (the TDC holds,
    // so P = F = 0 in every pair); then LOCKED again once it runs.
    real worst_osc = 0.0;
    task automatic div_stop(input int shift_ps, input string name);
        int n, nrise;
        time t_fall;
        real per;
        div_f_force = 100.0e6;
        t_div += shift_ps;
        cnt_p = 38;
        cnt_f = 38;
        wait_mode(3'd3, 200, n);
        cycles(5);
        check(mode == 3'd3 && locked === 1'b1, $sformatf("div stop %s: not LOCKED before", name));
        @(posedge div_clk);
        #1 div_run = 0;
        wait_lock_fall(t_fall);
        per = (t_fall == 0) ? 99.0 : real'(t_fall - t_div_rise) / TCLK;
        if (per > worst_osc) worst_osc = per;
        check(per <= 8.0, $sformatf("div stop %s: lock flag fell %0.2f periods after div_clk's last edge",
                                    name, per));
        // lock_detect's own bound: at the 6th (7th) rising clk edge after div_clk's last rising edge
        check(per <= 7.0, $sformatf("div stop %s: lock flag fell %0.2f periods after div_clk's last edge, over 7",
                                    name, per));
        cycles(4);                             // lock_ok falls, then LOCKED -> TUNE
        nrise = 0;
        mode_mask = 0;
        fork
            begin : mon3
                forever begin
                    @(posedge locked);
                    nrise++;
                end
            end
            begin
                cycles(300);
            end
        join_any
        disable mon3;
        check(nrise == 0 && (mode_mask & 8) == 0 && mode == 3'd2 && u.lock_ok === 1'b0,
              $sformatf("div stop %s: flag rose %0d times, or LOCKED, while div_clk was stopped", name, nrise));
        div_run = 1;
        wait_mode(3'd3, 200, n);
        check(mode == 3'd3, $sformatf("div stop %s: not LOCKED again", name));
        cycles(10);
        check(locked === 1'b1, $sformatf("div stop %s: no lock flag again", name));
    endtask

    // Rail rule: start mode from band b and acc a with a steady pair error (cnt_p - cnt_f) that
    // drives the code to a rail; RAIL_WAIT (1024) periods after acc[19:12] reaches the rail the
    // band steps by one towards the frequency (exp_band) with acc back at mid code and FRAME
    // entered: the framing waits for the DAC (512 periods) and checks the code in use; with the
    // set as before (moved = 0) it is kept (564 periods of FRAME), with the set moved by 6 codes
    // the sweep takes the new second latest code (684 periods); then TUNE from mid code. At an end band
    // the mode is BAND (exp_band < 0).
    task automatic rail_case(input logic [4:0] b, input logic [19:0] a, input int cp, input int cf,
                             input int exp_band, input bit moved, input string name);
        int n, n_rail, nf, nbad;
        bit early;
        logic [3:0] fp0;
        div_f_force = 100.0e6;
        hold_mask = run_mask(int'(u.preset_frame) - 2, 4);
        flaky_code = -1;
        start(b, a, 0, 8, cp, cf);
        fp0 = fp;
        n = 0;
        while (u.acc[19:12] != 8'd0 && u.acc[19:12] != 8'd255 && n < 400) begin
            @(posedge clk); #1; n++;
        end
        check(n < 400, $sformatf("rail %s: the code did not reach a rail", name));
        n_rail = 0;
        early = 0;
        while (band == b && mode == 3'd2 && n_rail < 1100) begin
            @(posedge clk); #1; n_rail++;
        end
        check(n_rail >= 1023 && n_rail <= 1026,
              $sformatf("rail %s: band step or BAND %0d periods after the code reached the rail, expected 1024",
                        name, n_rail));
        if (exp_band >= 0) begin
            check(band == 5'(exp_band) && mode == 3'd5 && u.acc == 20'h80000 && u.fr_keep === 1'b1
                  && u.fr_wait === 1'b1,
                  $sformatf("rail %s: band %0d mode %0d acc %h, expected band %0d, FRAME (keep, wait), mid code",
                            name, band, mode, u.acc, exp_band));
            if (moved) hold_mask = run_mask(int'(fp0) + 4, 4);   // fp0 + 4 .. fp0 + 7: fp0 + 6
            nf = 0;
            nbad = 0;
            while (mode == 3'd5 && nf < 1000) begin
                @(posedge clk); #1; nf++;
                if (mode == 3'd5 && (u.tune_en !== 1'b0 || u.acc !== 20'h80000 || band !== 5'(exp_band))) nbad++;
                if (nf > 2 && mode == 3'd5 && inj_en !== 1'b1) nbad++;
            end
            check(nbad == 0, $sformatf("rail %s: %0d periods in FRAME with the loop on, acc or band moved, or no injection",
                                       name, nbad));
            check(mode == 3'd2 && fp == (moved ? fp0 + 4'd6 : fp0) && u.acc == 20'h80000
                  && (moved ? (nf >= 684 && nf <= 685) : (nf >= 564 && nf <= 565)),
                  $sformatf("rail %s: after %0d periods of FRAME mode %0d fp %0d (was %0d) acc %h, expected TUNE, fp %0d, %0d periods",
                            name, nf, mode, fp, fp0, u.acc, moved ? fp0 + 4'd6 : fp0, moved ? 684 : 564));
            $display("rail %s: FRAME for %0d periods after the band step, fp %0d", name, nf, fp);
        end else begin
            check(mode == 3'd1 && u.acc == 20'h80000,
                  $sformatf("rail %s: mode %0d acc %h, expected BAND (end band) at mid code", name, mode, u.acc));
            cycles(2);
            check(dac == 8'd128, $sformatf("rail %s: DAC code %0d two periods into BAND, expected 128", name, dac));
        end
    endtask

    // Framing after a lost reference: start mode from band 7 (P = F), the reference stopped for
    // 20 periods, HOLD on its return, then FRAME (the reframe: fp - 1, fp, fp + 1 first) with
    // the set mask (and flaky_code at fones of 8 reads); exp_fp >= 0: TUNE with fp = exp_fp,
    // ff = fp + 12, after exp_len periods of FRAME (+-1), FRAME_MAP = exp_map unless the code
    // was kept (keep: the map as before); exp_fp < 0: frame_fail, FRAME idle with injection off.
    // stop_at > 0: the reference is stopped once more, 20 periods, stop_at periods into FRAME.
    // exp_try: the try that ends the framing (0 at the code in use, c0; 1..4 the retries at DAC
    // codes c0 - 16, c0 + 16, c0 - 32, c0 + 32, clamped to 0..255, each visited in that order up
    // to it, seen at the framing's dac_ld; a failure visits all four and leaves the DAC at
    // c0 + 32, clamped): TUNE starts from that try's code (acc = code << 12).
    task automatic frame_case(input logic [15:0] mask, input int fcode, input int fones,
                              input int exp_fp, input int exp_len, input logic [15:0] exp_map,
                              input bit keep, input int stop_at, input string name,
                              input int exp_try = 0);
        int n, nf, nbad, nvis, c0;
        logic [19:0] acc0, acc_prev;
        logic [15:0] map0;
        logic [7:0] vis [4];
        bit vis_ok;
        div_f_force = 100.0e6;
        vis = '{8'd0, 8'd0, 8'd0, 8'd0};
        hold_mask = mask;
        flaky_code = fcode;
        flaky_ones = fones;
        if (mode != 3'd2 && mode != 3'd3) start(5'd7, {8'd100, 12'd0}, 0, 8, 38, 38);
        cycles(4);
        snap();
        map0 = rb[4'd15];
        @(posedge clk);
        #1 clk_run = 0;
        #(20 * TCLK);
        clk_run = 1;
        wait_mode(3'd4, 10, n);
        check(mode == 3'd4, $sformatf("frame %s: no HOLD after the lost reference", name));
        acc0 = u.acc;
        c0 = int'(acc0[19:12]);
        mode_mask = 0;
        wait_mode(3'd5, STEADY + 10, n);
        check(mode == 3'd5 && (mode_mask & 12) == 0,
              $sformatf("frame %s: HOLD -> mode %0d, expected FRAME", name, mode));
        nf = 0;
        nbad = 0;
        nvis = 0;
        acc_prev = acc0;
        while (mode == 3'd5 && u.u_fr.fail !== 1'b1 && nf < 3400) begin
            if (stop_at > 0 && nf == stop_at) begin
                @(posedge clk);
                #1 clk_run = 0;
                #(20 * TCLK);
                clk_run = 1;
                #1;
            end
            @(posedge clk);
            #1;
            nf++;
            // the accumulator kept, but for a retry's load of its code
            if (mode == 3'd5 && u.acc !== acc_prev) begin
                if (u.u_fr.try_n == 3'd0 || u.acc !== {retry_code(c0, u.u_fr.try_n), 12'd0}) nbad++;
                acc_prev = u.acc;
            end
            // a retry's load (dac_ld, acc at its code at the next edge)
            if (mode == 3'd5 && u.fr_dac_ld === 1'b1) begin
                if (nvis >= 4) nbad++;
                else begin
                    vis[nvis] = u.fr_dac_code;
                    nvis++;
                end
            end
            if (mode == 3'd5 && (u.tune_en !== 1'b0 || ff !== fp + 4'd12)) nbad++;
            if (nf > 2 && mode == 3'd5 && inj_en !== 1'b1) nbad++;
        end
        // the retries visited, in order: c0 - 16, c0 + 16, c0 - 32, c0 + 32 (clamped) up to the
        // try that ended it
        vis_ok = (nvis == ((exp_fp < 0) ? 4 : exp_try));
        for (int i = 0; i < nvis && i < 4; i++) if (vis[i] != retry_code(c0, 3'(i + 1))) vis_ok = 0;
        check(vis_ok, $sformatf("frame %s: %0d retries visited (the DAC codes %0d %0d %0d %0d), expected %0d in order %0d, %0d, %0d, %0d (c0 %0d)",
                                name, nvis, vis[0], vis[1], vis[2], vis[3], (exp_fp < 0) ? 4 : exp_try,
                                retry_code(c0, 3'd1), retry_code(c0, 3'd2), retry_code(c0, 3'd3), retry_code(c0, 3'd4), c0));
        check(nbad == 0, $sformatf("frame %s: %0d periods in FRAME with the loop on, acc moved, ff != fp + 12 or injection wrong",
                                   name, nbad));
        snap();
        if (exp_fp >= 0) begin
            check(mode == 3'd2 && fp == 4'(exp_fp) && ff == 4'(exp_fp + 12)
                  && rb[4'd14] == {4'd0, 3'(exp_try), 1'b0, ff, fp},
                  $sformatf("frame %s: mode %0d fp %0d ff %0d (FRAME %h), expected TUNE, fp %0d, try %0d", name, mode, fp, ff,
                            rb[4'd14], exp_fp, exp_try));
            // TUNE starts from the code FRAME ended at: the one in use, or the retry's
            check(u.acc == ((exp_try == 0) ? acc0 : {retry_code(c0, 3'(exp_try)), 12'd0}),
                  $sformatf("frame %s: acc %h at TUNE's start, expected the code of try %0d", name, u.acc, exp_try));
            check(stop_at > 0 ? (nf >= exp_len && nf <= exp_len + 70) : (nf >= exp_len && nf <= exp_len + 1),
                  $sformatf("frame %s: FRAME for %0d periods, expected %0d", name, nf, exp_len));
            $display("frame %s: fp %0d after %0d periods of FRAME", name, fp, nf);
            check(rb[4'd15] == (keep ? map0 : exp_map),
                  $sformatf("frame %s: FRAME_MAP %h, expected %h", name, rb[4'd15], keep ? map0 : exp_map));
            check(rb[4'd8][6] == 1'b0, $sformatf("frame %s: STATUS frame_fail set", name));
        end else begin
            check(mode == 3'd5 && u.u_fr.fail === 1'b1 && rb[4'd8] == {9'd0, 1'b1, 1'b0, cal_fail, locked, 3'd5}
                  && rb[4'd14][8] == 1'b1 && rb[4'd14][11:9] == 3'd4 && rb[4'd15] == exp_map
                  && u.acc == {retry_code(c0, 3'd4), 12'd0},
                  $sformatf("frame %s: mode %0d STATUS %h FRAME %h FRAME_MAP %h, expected frame_fail in FRAME, map %h",
                            name, mode, rb[4'd8], rb[4'd14], rb[4'd15], exp_map));
            check(nf >= exp_len && nf <= exp_len + 1,
                  $sformatf("frame %s: failed after %0d periods of FRAME, expected %0d", name, nf, exp_len));
            $display("frame %s: frame_fail after %0d periods of FRAME", name, nf);
            // idle: injection off, loop off, until a restart; a lost reference does not restart it
            mode_mask = 0;
            cycles(2);
            check(inj_en === 1'b0, $sformatf("frame %s: injection on after the failure", name));
            cycles(300);
            @(posedge clk);
            #1 clk_run = 0;
            #(20 * TCLK);
            clk_run = 1;
            cycles(100);
            check(mode == 3'd5 && (mode_mask & ~32) == 0 && inj_en === 1'b0 && u.tune_en === 1'b0
                  && u.u_fr.fail === 1'b1,
                  $sformatf("frame %s: left FRAME, or injection or the loop on, after the failure", name));
            reg_write(4'd0, 16'h0009);
            @(posedge clk); #1;
            check(mode == 3'd2 && u.u_fr.fail === 1'b0 && inj_en === 1'b1,
                  $sformatf("frame %s: restart after the failure: mode %0d", name, mode));
        end
        flaky_code = -1;
        lock_lo = 0;
        lock_hi = 255;
    endtask

    // The framing's retry from a band search: the tank locked only for DAC codes c0 + lo ..
    // c0 + hi, c0 the code the DAC search took (FRAME's first code; not c0 itself): BAND, FRAME
    // at c0 (no set), the retries up to exp_try (the DAC at its code, c0 - 16, c0 + 16, c0 - 32,
    // c0 + 32 in that order, 512 periods, a sweep), TUNE from acc = that code << 12 with fp the
    // second latest code of the default set; the loop's steps (e = cnt_p - cnt_f) from there.
    task automatic retry_band_case(input int lo, input int hi, input int exp_try, input string name);
        int n, nf, nvis, nbad, c0;
        logic [19:0] acc_prev;
        logic [7:0] vis [4];
        bit vis_ok;
        set_table(3.47e9);
        div_f_force = 0.0;
        cnt_p = 38;
        cnt_f = 38;
        vis = '{8'd0, 8'd0, 8'd0, 8'd0};
        hold_mask = run_mask(int'(RFR) - 2, 4);
        flaky_code = -1;
        reg_write(4'd0, 16'h0008);            // start = 0, restart
        wait_mode(3'd5, 40000, n);
        c0 = int'(u.acc[19:12]);
        lock_lo = c0 + lo;                     // from FRAME's first period on
        lock_hi = c0 + hi;
        check(mode == 3'd5 && u.acc == {8'(c0), 12'd0} && c0 > 40 && c0 < 215,
              $sformatf("retry %s: no FRAME at the DAC search's code (acc %h) after the band search", name, u.acc));
        nf = 0; nvis = 0; nbad = 0;
        acc_prev = u.acc;
        while (mode == 3'd5 && nf < 3400) begin
            @(posedge clk); #1; nf++;
            if (mode == 3'd5 && u.acc !== acc_prev) begin
                if (u.acc !== {retry_code(c0, u.u_fr.try_n), 12'd0}) nbad++;
                acc_prev = u.acc;
            end
            if (mode == 3'd5 && u.fr_dac_ld === 1'b1) begin
                if (nvis >= 4) nbad++;
                else begin
                    vis[nvis] = u.fr_dac_code;
                    nvis++;
                end
            end
            if (mode == 3'd5 && (u.tune_en !== 1'b0 || (nf > 2 && inj_en !== 1'b1))) nbad++;
        end
        vis_ok = (nvis == exp_try) && nbad == 0;
        for (int i = 0; i < nvis && i < 4; i++) if (vis[i] != retry_code(c0, 3'(i + 1))) vis_ok = 0;
        check(vis_ok, $sformatf("retry %s: %0d retries (%0d %0d %0d %0d), %0d bad periods, expected %0d in order %0d, %0d, %0d, %0d (c0 %0d)",
                                name, nvis, vis[0], vis[1], vis[2], vis[3], nbad, exp_try,
                                retry_code(c0, 3'd1), retry_code(c0, 3'd2), retry_code(c0, 3'd3), retry_code(c0, 3'd4), c0));
        snap();
        check(mode == 3'd2 && fp == RFR && u.acc == {retry_code(c0, 3'(exp_try)), 12'd0}
              && rb[4'd14] == {4'd0, 3'(exp_try), 1'b0, ff, fp} && rb[4'd10] == {8'd0, retry_code(c0, 3'(exp_try))}
              && rb[4'd8][6] == 1'b0,
              $sformatf("retry %s: mode %0d fp %0d acc %h FRAME %h DAC %h, expected TUNE, fp %0d, the code of try %0d",
                        name, mode, fp, u.acc, rb[4'd14], rb[4'd10], RFR, exp_try));
        // 177 periods at c0 (+1, the edges in and out), then 673 a retry
        check(nf >= 177 + 673 * exp_try && nf <= 179 + 673 * exp_try,
              $sformatf("retry %s: FRAME for %0d periods, expected %0d", name, nf, 178 + 673 * exp_try));
        $display("retry %s: TUNE from DAC code %0d (try %0d, c0 %0d) after %0d periods of FRAME", name,
                 u.acc[19:12], exp_try, c0, nf);
        // the loop steps from there: a slow oscillator (P < F by 2 counts) raises the code
        cnt_p = 36;
        n_stb = 0; n_e_bad = 0;
        cycles(40);
        check(n_stb > 10 && n_e_bad == 0 && mode == 3'd2
              && u.acc == 20'(acc_after({12'd0, retry_code(c0, 3'(exp_try)), 12'd0}, n_stb, -2, 8)),
              $sformatf("retry %s: acc %h after %0d pair steps from the framing's code, expected %h", name, u.acc,
                        n_stb, acc_after({12'd0, retry_code(c0, 3'(exp_try)), 12'd0}, n_stb, -2, 8)));
        cnt_p = 38;
        lock_lo = 0;
        lock_hi = 255;
    endtask

    // ---- standalone sigma-delta ----
    logic              sd_rst_n = 1'b0;
    logic [11:0]       sd_x = 12'd0;
    logic signed [2:0] sd_y;
    sdm2 #(.W(12)) u_sd (.clk(clk), .rst_n(sd_rst_n), .x(sd_x), .y(sd_y));

    // ---- standalone decoder ----
    logic [3:0] dq;
    logic [4:0] dp;
    wire  [7:0] dfine;
    wire        dvalid;
    tdc_decode u_dec (.q(dq), .p(dp), .fine(dfine), .valid(dvalid));

    logic [11:0] sd_vals [6] = '{12'd0, 12'd1, 12'd1365, 12'd2048, 12'd3001, 12'd4095};
    logic [11:0] top_fracs [3] = '{12'd1, 12'd2048, 12'd4095};

    // ---- the cases ----
    initial begin : main
        longint s, exp_acc, a1, a2, a2max;
        int nvalid, bad;
        logic [7:0] fp_before;

        // ===== reset: outputs known and equal to the presets, with the TDC inputs unknown =====
        force tdc_q = 4'bxxxx;
        force tdc_p = 5'bxxxxx;
        #1;
        check(!$isunknown({band, dac, sel, inj_en}), "reset at time 0: an output is unknown");
        check(band == RB && dac == RA[19:12] && sel == 1'b0 && inj_en == 1'b0,
              "reset at time 0: outputs are not the presets / 0");
        check(fp === RFR && ff === RFR + 4'd12, "reset at time 0: fp, ff not the frame preset and preset + 12");
        repeat (3) @(posedge clk);
        #3000;
        check(!$isunknown({band, dac, sel, inj_en}) && band == RB && dac == RA[19:12] &&
              sel == 1'b0 && inj_en == 1'b0, "reset held over clock edges: outputs moved");
        check(mode == 3'd0 && cal_fail == 1'b0 && locked == 1'b0, "reset: mode, flags not 0");
        release tdc_q;
        release tdc_p;
        // release just after a rising edge, as the level above does
        @(posedge clk);
        #100;
        rst_n = 1'b1;
        // power-up in start mode: the first pair at edge 4 (P read at falling edge 1, F at
        // falling edge 2, each taken by the correlator two rising edges later), the accumulator's
        // first step at edge 5 (the pair's product registered at edge 4)
        cycles(12);
        check(first_stb_edge == 4 && n_e_bad == 0,
              $sformatf("power-up: first pair at edge %0d, expected 4", first_stb_edge));
        check(first_step_edge == 5,
              $sformatf("power-up: the accumulator's first step at edge %0d, expected 5", first_step_edge));
        check(mode == 3'd2 && (mode_mask & 2) == 0, "power-up in start mode: not TUNE, or BAND seen");
        check(n_tag > 0 && n_tag_bad == 0, "power-up: window tags differ from what the window generator captured");

        // ===== TDC decode: all ten states at every count, and every invalid pattern =====
        bad = 0;
        for (int q = 0; q < 16; q++)
            for (int i = 0; i < 10; i++) begin
                dq = 4'(q);
                dp = pattern(i);
                #1;
                if (dvalid !== 1'b1 || dfine !== 8'(10 * q + i)) begin
                    bad++;
                    $display("decode q=%0d index=%0d: fine=%0d valid=%b", q, i, dfine, dvalid);
                end
            end
        check(bad == 0, "decode of the ten states at all sixteen counts");
        nvalid = 0;
        for (int p = 0; p < 32; p++) begin
            dq = 4'd3;
            dp = 5'(p);
            #1;
            nvalid += dvalid;
        end
        check(nvalid == 10, $sformatf("decode: %0d of 32 patterns valid, expected 10", nvalid));
        dq = 4'd15; dp = pattern(9); #1;
        check(dfine == 8'd159, "decode: top state is 159");

        // ===== modulo wrap: P = F = 37 from fine 150 crosses 159 -> 0 every few windows =====
        start(5'd7, {8'd100, 12'd0}, 150, 8, 37, 37);
        @(posedge clk);                        // edge 1 takes the read before the restart
        bad = 0;
        for (int k = 0; k < 40; k++) begin
            @(posedge clk);
            if (u.u_corr.diff !== 8'd37) bad++;
        end
        check(bad == 0, "modulo wrap: a window count other than 37 across the 159 -> 0 wrap");
        check(u.acc === {8'd100, 12'd0}, "modulo wrap: acc moved with P = F");
        check(band == 5'd7, "band holds its preset");

        // ===== sign, slow oscillator: P = 36 < F = 38 raises acc by 2 << gain per pair =====
        start(5'd7, {8'd100, 12'd0}, 5, 8, 36, 38);
        cycles(200);
        exp_acc = acc_after({8'd100, 12'd0}, n_stb, -2, 8);
        check(n_stb >= 98 && n_stb <= 100, $sformatf("slow: %0d pair steps in 200 periods", n_stb));
        check(n_e_bad == 0, "slow: a pair step with e != P - F = -2");
        check(u.acc == 20'(exp_acc), $sformatf("slow: acc %h, expected %h", u.acc, exp_acc));
        check(u.acc > {8'd100, 12'd0}, "slow oscillator did not raise acc");
        dac_sum(64, s);
        check(s > 64 * 110, $sformatf("slow: mean dac %0.2f, expected above 110", s / 64.0));
        check(first_stb_edge == 4 && first_step_edge == 5,
              $sformatf("first pair at edge %0d, expected 4, the first step at edge %0d, expected 5",
                        first_stb_edge, first_step_edge));
        check(n_tag > 0 && n_tag_bad == 0, "window tags differ from the sel/inj_en the window generator captured");

        // ===== sign, fast oscillator: P = 40 > F = 38 lowers acc =====
        start(5'd7, {8'd100, 12'd0}, 5, 8, 40, 38);
        cycles(200);
        exp_acc = acc_after({8'd100, 12'd0}, n_stb, 2, 8);
        check(n_e_bad == 0, "fast: a pair step with e != P - F = +2");
        check(u.acc == 20'(exp_acc), $sformatf("fast: acc %h, expected %h", u.acc, exp_acc));
        check(u.acc < {8'd100, 12'd0}, "fast oscillator did not lower acc");
        dac_sum(64, s);
        check(s < 64 * 90, $sformatf("fast: mean dac %0.2f, expected below 90", s / 64.0));

        // ===== the sign depends on the tags: swapped pair (P and F in the other order) =====
        // a larger gain, several wraps of the TDC per pair: e = 37 - 41
        start(5'd7, {8'd100, 12'd0}, 159, 12, 37, 41);
        cycles(20);
        check(n_e_bad == 0 && n_stb > 0, "gain 12: pair steps with the wrong e");
        check(u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, -4, 12)), "gain 12: acc wrong");

        // ===== sigma-delta mean over 4096 cycles, standalone =====
        foreach (sd_vals[i]) begin
            @(negedge clk);
            sd_rst_n = 1'b0;
            sd_x = sd_vals[i];
            #1000;
            sd_rst_n = 1'b1;
            s = 0;
            bad = 0;
            a1 = 0;
            a2 = 0;
            a2max = 0;
            repeat (4096) begin
                @(posedge clk);
                s += sd_y;
                if (sd_y < -1 || sd_y > 2) bad++;
                // second order: from reset, the error y - x/4096 summed twice is minus stage 2's
                // state, so it stays within one output step (a first-order one grows)
                a1 += 4096 * int'(sd_y) - int'(sd_vals[i]);
                a2 += a1;
                if (a2 > a2max) a2max = a2;
                if (-a2 > a2max) a2max = -a2;
            end
            check(s >= int'(sd_vals[i]) - 1 && s <= int'(sd_vals[i]) + 1,
                  $sformatf("sdm2 x=%0d: sum over 4096 cycles %0d", sd_vals[i], s));
            check(bad == 0, "sdm2 output outside -1..+2");
            check(a2max < 4096, $sformatf("sdm2 x=%0d: twice-summed error reaches %0.2f LSB",
                                               sd_vals[i], a2max / 4096.0));
        end

        // ===== sigma-delta through the top: mean dac = acc / 4096 to within 1/4096 =====
        foreach (top_fracs[i]) begin
            start(5'd7, {8'd100, top_fracs[i]}, 0, 8, 38, 38);
            cycles(5);
            dac_sum(4096, s);
            exp_acc = {8'd100, top_fracs[i]};
            check(u.acc == 20'(exp_acc), "sdm via top: acc moved");
            check(s >= exp_acc - 1 && s <= exp_acc + 1,
                  $sformatf("sdm via top, acc %h: mean dac %0.6f, expected %0.6f",
                            exp_acc, s / 4096.0, exp_acc / 4096.0));
        end

        // ===== accumulator saturation at full scale: slow, gain 15, step 2 << 15 =====
        start(5'd7, 20'hFFF00, 0, 15, 30, 32);
        cycles(30);
        check(n_stb >= 10, "saturation high: too few steps");
        check(u.acc == 20'hFFFFF, $sformatf("saturation high: acc %h, expected fffff", u.acc));
        dac_sum(256, s);
        check(s >= 256 * 254 && s <= 256 * 255, "saturation high: dac not at the top");

        // ===== accumulator saturation at zero: fast, gain 15 =====
        start(5'd7, 20'h00100, 0, 15, 34, 32);
        cycles(30);
        check(u.acc == 20'h00000, $sformatf("saturation low: acc %h, expected 00000", u.acc));
        dac_sum(256, s);
        check(s <= 256, "saturation low: dac not at the bottom");
        // largest step: e = -159 at gain 15 from zero, no overflow
        start(5'd7, 20'h00000, 0, 15, 0, 159);
        cycles(6);
        check(n_stb >= 1 && n_e_bad == 0, "largest step: e wrong");
        check(u.acc == 20'(acc_after(0, n_stb, -159, 15)), "largest step: acc wrong");

        // ===== the loop gain's mantissa: step (e * m) <<< s, GAIN = {m, s} =====
        // m = 7, s = 4 (the reset value 0x74: e * 112), slow (e = -2) and fast (e = +3)
        start(5'd7, {8'd100, 12'd0}, 5, 8'h74, 36, 38);
        cycles(200);
        check(n_stb >= 98 && n_e_bad == 0 && u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, -2, 8'h74))
              && u.acc == 20'({8'd100, 12'd0} + 224 * n_stb),
              $sformatf("gain m 7 s 4, e = -2: acc %h after %0d steps, expected %h (e * 112 a step)", u.acc, n_stb,
                        acc_after({8'd100, 12'd0}, n_stb, -2, 8'h74)));
        start(5'd7, {8'd100, 12'd0}, 5, 8'h74, 41, 38);
        cycles(200);
        check(n_stb >= 98 && n_e_bad == 0 && u.acc == 20'({8'd100, 12'd0} - 336 * n_stb),
              $sformatf("gain m 7 s 4, e = +3: acc %h after %0d steps, expected %h", u.acc, n_stb,
                        acc_after({8'd100, 12'd0}, n_stb, 3, 8'h74)));
        // m = 0 reads as 1: GAIN 0x08 and 0x18 both give e <<< 8 (the plain shift)
        start(5'd7, {8'd100, 12'd0}, 5, 8'h18, 36, 38);
        cycles(40);
        check(n_e_bad == 0 && u.acc == 20'({8'd100, 12'd0} + 512 * n_stb)
              && u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, -2, 8)),
              $sformatf("gain m 1 s 8: acc %h after %0d steps, expected the plain shift's %h", u.acc, n_stb,
                        acc_after({8'd100, 12'd0}, n_stb, -2, 8)));
        // m = 15, s = 0 (e * 15) and m = 13, s = 11, several mantissas and shifts
        start(5'd7, {8'd100, 12'd0}, 5, 8'hF0, 37, 38);
        cycles(40);
        check(n_e_bad == 0 && u.acc == 20'({8'd100, 12'd0} + 15 * n_stb),
              $sformatf("gain m 15 s 0: acc %h after %0d steps, expected %h", u.acc, n_stb,
                        acc_after({8'd100, 12'd0}, n_stb, -1, 8'hF0)));
        start(5'd7, {8'd100, 12'd0}, 5, 8'hDB, 38, 37);
        cycles(12);
        check(n_e_bad == 0 && n_stb >= 3 && u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, 1, 8'hDB)),
              $sformatf("gain m 13 s 11: acc %h after %0d steps, expected %h", u.acc, n_stb,
                        acc_after({8'd100, 12'd0}, n_stb, 1, 8'hDB)));
        // the largest step, e = -159 at m = 15, s = 15 (159 * 15 * 2^15, past full scale) from
        // zero, and e = +159 from full scale: saturated, no overflow of the step's sum
        start(5'd7, 20'h00000, 0, 8'hFF, 0, 159);
        cycles(6);
        check(n_stb >= 1 && n_e_bad == 0 && u.acc == 20'hFFFFF,
              $sformatf("largest step, m 15 s 15, e = -159: acc %h, expected fffff", u.acc));
        start(5'd7, 20'hFFFFF, 0, 8'hFF, 159, 0);
        cycles(6);
        check(n_stb >= 1 && n_e_bad == 0 && u.acc == 20'h00000,
              $sformatf("largest step, m 15 s 15, e = +159: acc %h, expected 00000", u.acc));

        // ===== invalid TDC pattern: fine held, window dropped, the next one too =====
        // one invalid read at a post-injection window (falling edge 9, taken at rising edge 11),
        // one at a free window (falling edge 20, taken at rising edge 22)
        start(5'd7, {8'd100, 12'd0}, 0, 8, 36, 38);
        cycles(8);
        @(negedge clk);
        #2000 garble = 1;                      // held over falling edge 9
        @(negedge clk);
        #2000 garble = 0;
        @(posedge clk);
        #1 fp_before = u.u_corr.fine_prev_r;
        @(posedge clk);
        #1 check(u.u_corr.fine_prev_r == fp_before, "invalid pattern at falling edge 9: fine not held");
        cycles(8);
        @(negedge clk);
        #2000 garble = 1;                      // held over falling edge 20
        @(negedge clk);
        #2000 garble = 0;
        @(posedge clk);
        #1 fp_before = u.u_corr.fine_prev_r;
        @(posedge clk);
        #1 check(u.u_corr.fine_prev_r == fp_before, "invalid pattern at falling edge 20: fine not held");
        cycles(8);
        check(n_e_bad == 0, "invalid pattern: a pair step with the wrong e");
        check(u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, -2, 8)), "invalid pattern: acc wrong");
        // pairs at edges 4, 6, .. 30 (14) less 12 (its P, window 9, is invalid), 22 (invalid F,
        // window 20) and 24 (its P, window 21, spans two windows and is dropped); each pair's
        // step one edge later (5, 7, ..), so the pair of edge 30 has not stepped yet
        check(n_pair == 11 && n_stb == 10,
              $sformatf("invalid pattern: %0d pairs and %0d steps in 30 edges, expected 11 and 10", n_pair, n_stb));

        // ===== injection off (the sequencer's band search): no window is used, acc holds =====
        start(5'd7, {8'd100, 12'd0}, 0, 8, 36, 38);
        force u.inj_req = 1'b0;
        cycles(20);
        check(inj_en === 1'b0, "inj_req = 0: inj_en not 0");
        check(n_stb == 0 && u.acc == {8'd100, 12'd0}, "injection off: the accumulator stepped");
        release u.inj_req;
        cycles(6);
        check(n_stb >= 1 && n_e_bad == 0, "injection back on: no step or a wrong step");


        // ===== power-up in start mode (RST_START = 1) was checked at the first start above;
        // ===== registers: write and read back every rw register =====
        begin : regs_case
            static logic [3:0]  ra [9] = '{4'd1, 4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd13, 4'd12};
            static logic [15:0] rm [9] = '{16'h001F, 16'h00FF, 16'h0FFF, 16'h00FF, 16'h00FF,
                                           16'h00FF, 16'hFFFF, 16'hFFFF, 16'h000F};
            static logic [3:0]  roa [6] = '{4'd8, 4'd9, 4'd10, 4'd11, 4'd14, 4'd15};
            static logic [15:0] pat [3] = '{16'hFFFF, 16'hA5A5, 16'h0000};
            logic [15:0] ro [6];
            start(5'd7, {8'd100, 12'd0}, 0, 8, 38, 38);
            bad = 0;
            foreach (ra[i])
                foreach (pat[j]) begin
                    reg_write(ra[i], pat[j]);
                    snap();
                    if (rb[ra[i]] !== (pat[j] & rm[i])) begin
                        bad++;
                        $display("register %0d: wrote %h, read %h", ra[i], pat[j], rb[ra[i]]);
                    end
                end
            check(bad == 0, "rw registers: read-back differs from the value written");
            // the presets and settings back
            reg_write(4'd1, 16'd7); reg_write(4'd2, 16'd100); reg_write(4'd3, 16'd0);
            reg_write(4'd4, 16'd0); reg_write(4'd5, 16'd8);   reg_write(4'd6, 16'd2);
            reg_write(4'd7, 16'd256); reg_write(4'd13, 16'd8); reg_write(4'd12, 16'(RFR));
            check(u.gain == 4'd8 && u.lock_win == 8'd2 && u.lock_cnt == 16'd256 && u.lock_sum == 16'd8 &&
                  u.preset_band == 5'd7 && u.preset_acc_r == 20'h64000,
                  "rw registers: the written values do not reach the logic");
            // CTRL: start, inj_off, hold read back; restart reads 0
            reg_write(4'd0, 16'h0007);
            snap();
            check(rb[4'd0] == 16'h0007, "CTRL: read-back of 0x0007");
            @(posedge clk); #1;
            check(mode == 3'd4, "CTRL.hold: not HOLD");
            @(negedge clk); #1;
            check(inj_en === 1'b0, "CTRL.inj_off: inj_en not 0");
            reg_write(4'd0, 16'h0001);
            snap();
            check(rb[4'd0] == 16'h0001, "CTRL: read-back of 0x0001");
            @(posedge clk); #1;
            check(mode == 3'd2, "CTRL.hold cleared: not TUNE");
            @(negedge clk); #1;
            check(inj_en === 1'b1, "CTRL.inj_off cleared: inj_en not 1");
            // hold and inj_off unequal, in both orders: each reads back in its own bit and acts
            // alone (hold: HOLD with injection on; inj_off: injection off, still tuning)
            reg_write(4'd0, 16'h0005);         // start, hold
            snap();
            check(rb[4'd0] == 16'h0005, $sformatf("CTRL: read-back of 0x0005 (hold alone) is %h", rb[4'd0]));
            @(posedge clk); #1;
            @(negedge clk); #1;
            check(mode == 3'd4 && inj_en === 1'b1, "CTRL.hold alone: not HOLD with injection on");
            reg_write(4'd0, 16'h0003);         // start, inj_off
            snap();
            check(rb[4'd0] == 16'h0003, $sformatf("CTRL: read-back of 0x0003 (inj_off alone) is %h", rb[4'd0]));
            @(posedge clk); #1;
            @(negedge clk); #1;
            check(mode == 3'd2 && inj_en === 1'b0, "CTRL.inj_off alone: not TUNE with injection off");
            reg_write(4'd0, 16'h0001);
            cycles(2);
            reg_write(4'd0, 16'h0009);         // restart in start mode
            snap();
            check(rb[4'd0] == 16'h0001 && mode == 3'd0, "CTRL.restart: reads 1 or no RESET");
            @(posedge clk); #1;
            check(mode == 3'd2, "restart in start mode: RESET -> TUNE");
            // read-only registers follow the logic; writes to them and to 14..15 do nothing
            cycles(3);
            snap();
            check(rb[4'd8] == {11'd0, cal_fail, locked, mode} && rb[4'd9] == {11'd0, band}
                  && rb[4'd10] == {8'd0, u.acc[19:12]}, "STATUS, BAND, DAC read-back");
            snap();
            foreach (ro[i]) ro[i] = rb[roa[i]];
            foreach (roa[i]) reg_write(roa[i], 16'hFFFF);
            bad = 0;
            snap();
            foreach (ro[i]) if (rb[roa[i]] !== ro[i]) begin
                bad++;
                $display("register %0d: %h, was %h", roa[i], rb[roa[i]], ro[i]);
            end
            check(bad == 0, "read-only registers changed by a write");
            check(rb[4'd14] == {7'd0, 1'b0, ff, fp} && fp == RFR && ff == RFR + 4'd12,
                  $sformatf("FRAME read-back %h, fp %0d ff %0d", rb[4'd14], fp, ff));
            check(u.preset_band == 5'd7 && u.gain == 4'd8, "write to a read-only address moved a rw register");
        end

        // ===== the rail rule: the DAC held at 0 or 255 in TUNE steps the band =====
        rail_case(5'd7,  20'h03000, 40, 38,  8, 0, "code 0, band 7 -> 8");
        rail_case(5'd7,  20'hFC000, 36, 38,  6, 0, "code 255, band 7 -> 6");
        rail_case(5'd7,  20'h03000, 40, 38,  8, 1, "code 0, band 7 -> 8, the set moved");
        rail_case(5'd31, 20'h03000, 40, 38, -1, 0, "code 0 at band 31: band search");
        rail_case(5'd0,  20'hFC000, 36, 38, -1, 0, "code 255 at band 0: band search");
        hold_mask = run_mask(int'(RFR) - 2, 4);
        // at the rail for 600 periods, then off it: no step
        begin : rail_short
            int n;
            start(5'd7, 20'h01000, 0, 8, 40, 38);
            cycles(600);
            check(u.acc[19:12] == 8'd0 && band == 5'd7, "rail short: not at code 0 in band 7");
            cnt_p = 36;
            mode_mask = 0;
            n = 0;
            while (band == 5'd7 && n < 1500) begin
                @(posedge clk); #1; n++;
            end
            check(band == 5'd7 && (mode_mask & 2) == 0 && u.acc[19:12] > 8'd0,
                  $sformatf("rail short: band %0d after leaving the rail before 1024 periods", band));
            cnt_p = 38;
        end

        // ===== band search on a behavioural oscillator (band table, mid code), then the DAC
        // search of the band taken; the linear curve (0.15 MHz a code) first =====
        curve_linear();
        band_case(3.470e9, -2, "table 3.47 GHz");
        band_case(3.300e9, -2, "table 3.30 GHz");
        band_case(3.391e9, -2, "table 3.391 GHz");
        band_case(3.205e9,  0, "band 0 5 MHz fast");
        band_case(3.196e9,  0, "band 0 4 MHz slow at mid code");
        band_case(3.730e9, 31, "band 31 3 MHz fast at mid code");
        band_case(3.100e9, -1, "every band too slow");
        band_case(3.188e9,  0, "band 0 12 MHz slow at mid code, 7 MHz fast at code 255");
        band_case(3.18595e9, 0, "band 0 5 MHz fast at code 255 (just inside)");
        band_case(3.17595e9, -1, "band 0 5 MHz slow at code 255 (just past)");
        band_case(3.800e9, -1, "every band too fast");
        band_case(3.739e9, 31, "band 31 12 MHz fast at mid code, 7 MHz slow at code 0");
        band_case(3.7412e9, 31, "band 31 5 MHz slow at code 0 (just inside)");
        band_case(3.7512e9, -1, "band 31 5 MHz fast at code 0 (just past)");
        // the DAC search on S-shaped tuning curves (steep at mid code, flat at the ends):
        // 18 MHz each way, about 0.36 MHz a code at mid code
        curve_s(18.0e6, 18.0e6, 50.0);
        band_case(3.470e9, -2, "S curve, table 3.47 GHz");
        band_case(3.391e9, -2, "S curve, table 3.391 GHz");
        // band 3 at 3.195 GHz (5 MHz slow at mid code, band 2 20.5 MHz faster: the band search
        // takes band 3), its curve reaching only 3 MHz up: every code slow, the band one faster
        // (2) and the DAC search again, which finds a code on band 2's lower half (16 probes)
        curve_s(18.0e6, 3.0e6, 50.0);
        set_table_at(3, 3.195e9);
        band_case(0.0, 3, "every code slow: band 3 -> 2", 2, 1, 16);
        // band 3 at 3.207 GHz (7 MHz fast at mid code; band 4 20.2 MHz slower), its curve
        // reaching only 2 MHz down: no code slow (c = 0, below D_LO), the band one slower (4)
        // and the DAC search again, on band 4's upper half (16 probes)
        curve_s(2.0e6, 20.0e6, 50.0);
        set_table_at(3, 3.207e9);
        band_case(0.0, 3, "no code slow: band 3 -> 4", 4, 1, 16);
        // at most one band step: band 3 slow at every code (4 MHz slow at mid code, 3 MHz up),
        // band 2 fast at every code (3 MHz down from 16.5 MHz fast): code 0 of band 2 taken, with
        // no code-0 probe and no second step
        curve_s(3.0e6, 3.0e6, 50.0);
        set_table_at(3, 3.196e9);
        band_case(0.0, 3, "band 3 slow, band 2 fast: one step, code 0", 2, 1, 16, 0);
        // the code found on the flat bottom of the curve: band 3 reads slow up to code 60 and
        // fast above (3.2 GHz + 3.125 MHz between codes 60 and 61, 0.05 MHz a code, 6.5 MHz
        // fast at mid code): code 60 < D_LO, the band one slower (4, 20.2 MHz slower: every code
        // slow there), the one step taken, code 255 of band 4 (16 probes)
        set_table_at(3, 3.2065e9);
        for (int c = 0; c < 256; c++) s_curve[c] = 0.05e6 * (real'(c) - 128.0) + 0.2e6;
        band_case(0.0, 3, "code found below D_LO: band 3 -> 4", 4, 1, 16, 255);
        // and on the flat top: band 3 at 3.1935 GHz (6.5 MHz slow at mid code), 0.05 MHz a
        // code: the target crossed between codes 220 and 221 (> D_HI), the band one faster (2,
        // 20.5 MHz faster: every code fast there, c = 0 taken after the one step; 16 probes)
        set_table_at(3, 3.1935e9);
        for (int c = 0; c < 256; c++) s_curve[c] = 0.05e6 * (real'(c) - 128.0) + 0.2e6;
        band_case(0.0, 3, "code found above D_HI: band 3 -> 2", 2, 1, 16, 0);
        // band 31 fast at every code but 0 (6.5 MHz fast at mid code, 20 MHz slower at code 0):
        // every band fast at mid code, band 31's end probe at code 0 slow, band 31 taken; the DAC
        // search reads no code slow and takes code 0 (no band further)
        set_table_at(31, 3.2065e9);
        for (int c = 0; c < 256; c++) s_curve[c] = (c == 0) ? -20.0e6 : 0.01e6 * (real'(c) - 128.0);
        band_case(0.0, 31, "band 31, no code slow: code 0 taken (no band further)", 31, 0, 8, 0);
        curve_linear();
        // the framing's retry after a band search, around the code c0 the DAC search took: no
        // set at c0 (the tank locked only for c0 - 18 .. c0 - 14 here), a set at c0 - 16 (try 1);
        // TUNE from (c0 - 16) << 12
        retry_band_case(-18, -14, 1, "set at c0 - 16");
        // locked only for c0 + 30 .. c0 + 34: c0, c0 - 16, c0 + 16 and c0 - 32 hold no set,
        // c0 + 32 does (try 4)
        retry_band_case(30, 34, 4, "set at c0 + 32");
        // restore the failed search's state for the cases after (cal_fail held in BAND)
        band_case(3.7512e9, -1, "band 31 5 MHz fast at code 0 (just past), again");
        // cal_fail holds BAND until a restart; a restart in start mode clears it
        cycles(2000);
        check(mode == 3'd1 && cal_fail === 1'b1 && (mode_mask & 12) == 0,
              "cal_fail: left BAND without a restart");
        // a lost reference does not restart a failed search: cal_fail stays, idle
        @(posedge clk);
        #1 clk_run = 0;
        #(20 * TCLK);
        clk_run = 1;
        cycles(20);
        check(mode == 3'd1 && cal_fail === 1'b1 && u.u_bs.st == 3'd4,   // S_FAIL
              "cal_fail: a lost reference restarted the failed search");
        reg_write(4'd0, 16'h0009);
        @(posedge clk); #1;
        check(mode == 3'd2 && cal_fail === 1'b0, "restart from BAND (cal_fail) into start mode");
        // the reference lost during the search: the search restarts, and finds the band
        begin : band_loss
            int n, best, other;
            real margin;
            set_table(3.47e9);
            div_f_force = 0.0;
            reg_write(4'd0, 16'h0008);
            mode_mask = 0;
            cycles(3000);
            @(posedge clk);
            #1 clk_run = 0;
            #(20 * TCLK);
            clk_run = 1;
            wait_mode(3'd2, 20000, n);
            nearest(best, other, margin);
            // no LOCKED or HOLD on the way (TUNE's own bit is left out: wait_mode ends at the
            // first TUNE, and the mask's block may or may not have seen that edge yet, in either
            // order of two processes woken by one edge); the search from its start again after the
            // return: the band search and the DAC search, 14976 periods, and FRAME's 177
            check(mode == 3'd2 && band == 5'(best) && (mode_mask & 24) == 0 && n > 14976 + 177,
                  $sformatf("band search with the reference lost: mode %0d band %0d after %0d periods (best %0d, modes seen %h)",
                            mode, band, n, best, mode_mask));
        end
        reg_write(4'd0, 16'h0001);

        // ===== framing (FRAME): after a lost reference; BAND -> FRAME is in every band case =====
        begin : framing_cases
            int n;
            // start mode takes PRESET_FRAME with the other presets; fp shows it in RESET
            reg_write(4'd12, 16'd11);
            start(5'd7, {8'd100, 12'd0}, 0, 8, 38, 38);
            cycles(3);
            snap();
            check(mode == 3'd2 && fp == 4'd11 && ff == 4'd7 && rb[4'd14] == 16'h007B && rb[4'd12] == 16'd11,
                  $sformatf("start mode: fp %0d ff %0d FRAME %h, expected 11, 7, 007b", fp, ff, rb[4'd14]));
            // Periods of FRAME: 18 (the edge that enters the mode, its first edge and START) + 10 a
            // code read, the reframe's check first (fp - 2 .. fp + 2, up to the first of
            // fp - 2 .. fp + 1 that does not hold, or all five), then the sweep (16 codes); a
            // failure is seen one edge earlier than TUNE. The rule: a run of 4 (a..a+3) gives
            // a + 2, a run of 5 (a..a+4) a + 3. fp 11 (the preset) first.
            // four codes 8..11 from fp 11: the check reads 9, 10, 11, 12 (no), then the sweep: 10
            frame_case(run_mask(8, 4), -1, 0, 10, 218, run_mask(8, 4), 0, 0, "four codes 8..11");
            // the same set from fp 10: 8 9 10 11 12 read 11110, kept
            frame_case(run_mask(8, 4), -1, 0, 10, 68, 16'h0, 1, 0, "four codes 8..11 again (kept)");
            // five codes 3..7 from 10: the check reads 8 (no); the sweep: 6 (a + 3)
            frame_case(run_mask(3, 5), -1, 0, 6, 188, run_mask(3, 5), 0, 0, "five codes 3..7");
            // the same five from 6: 4 5 6 7 8 read 11110, kept
            frame_case(run_mask(3, 5), -1, 0, 6, 68, 16'h0, 1, 0, "five codes 3..7 again (kept)");
            // wrap-around: 14, 15, 0, 1 -> 0 (from 6: the check reads 4, no)
            frame_case(run_mask(14, 4), -1, 0, 0, 188, run_mask(14, 4), 0, 0, "four codes 14..1");
            // five codes 13..1 from fp 0 (a + 3): 14 15 0 1 2 read 11110, kept
            frame_case(run_mask(13, 5), -1, 0, 0, 68, 16'h0, 1, 0, "five codes 13..1 (kept)");
            // five codes 15..3 from 0: the check reads 14 (no); the sweep: 2
            frame_case(run_mask(15, 5), -1, 0, 2, 188, run_mask(15, 5), 0, 0, "five codes 15..3");
            // an outer code read 1 in 3 of 8 periods: not held (7..10 -> 9; from 2 the check reads 0)
            frame_case(run_mask(7, 4), 11, 3, 9, 188, run_mask(7, 4), 0, 0, "7..10, code 11 at 3 of 8");
            // in 4 of 8 (half): not held, the majority is 5 of 8 (from 9: 7 8 9 10 11 read 11110, kept)
            frame_case(run_mask(7, 4), 11, 4, 9, 68, 16'h0, 1, 0, "7..10, code 11 at 4 of 8 (kept)");
            // in 5 of 8: held; from fp 9, 7 8 9 10 11 read 11111, not kept; the sweep: 7..11 -> 10
            frame_case(run_mask(7, 4), 11, 5, 10, 228, run_mask(7, 5), 0, 0, "7..11 (code 11 at 5 of 8)");
            // the set moved: from 10 the check reads 8 (no); the sweep finds 12..15 -> 14
            frame_case(run_mask(12, 4), -1, 0, 14, 188, run_mask(12, 4), 0, 0, "moved to 12..15");
            // a lost reference 70 periods into FRAME (the sweep at code 4) restarts the framing
            // with its check, from the code it had reached: 2 3 4 5 6 read 11110, 4 kept
            frame_case(run_mask(2, 4), -1, 0, 4, 70 + 68, 16'h0, 1, 70, "lost reference during FRAME");
            // no qualifying set: none (from fp 3), then from fp 11 (the preset, after each
            // failure's restart): two runs, three codes, two codes, six codes (5..10: the check
            // reads 9, 10, 11, no), all sixteen (the check reads 11111: not kept)
            // failure (frame_fail, FRAME idle) only after the sweeps at all four retry codes too
            // (c0 = 100: 84, 116, 68, 132): 4 x 673 periods more, the DAC left at c0 + 32 (the
            // maps are the last sweep's)
            frame_case(16'h0000, -1, 0, -1, 188 + 2692, 16'h0000, 0, 0, "no code holds");
            frame_case(run_mask(2, 4) | run_mask(12, 4), -1, 0, -1, 188 + 2692, run_mask(2, 4) | run_mask(12, 4), 0, 0, "two runs");
            frame_case(run_mask(5, 3), -1, 0, -1, 188 + 2692, run_mask(5, 3), 0, 0, "three codes");
            frame_case(run_mask(5, 2), -1, 0, -1, 188 + 2692, run_mask(5, 2), 0, 0, "two codes");
            frame_case(run_mask(5, 6), -1, 0, -1, 208 + 2692, run_mask(5, 6), 0, 0, "six codes");
            frame_case(16'hFFFF, -1, 0, -1, 228 + 2692, 16'hFFFF, 0, 0, "all sixteen codes");
            // the retries on a reframe, around the code in use c0 (100 after the restart): the
            // tank locked only for c0 + 30 .. c0 + 34: no set at c0 (the check, 1 code, then the
            // sweep), c0 - 16, c0 + 16 or c0 - 32; at c0 + 32 codes 9..12: fp 11, try 4, TUNE from
            // (c0 + 32) << 12
            lock_lo = int'(u.acc[19:12]) + 30; lock_hi = int'(u.acc[19:12]) + 34;
            frame_case(run_mask(9, 4), -1, 0, 11, 188 + 2692, run_mask(9, 4), 0, 0, "set only at c0 + 32 (try 4)", 4);
            // locked for c0 + 14 .. c0 + 18 (c0 132, TUNE's code from the case before): a set at
            // c0 + 16 (try 2)
            lock_lo = int'(u.acc[19:12]) + 14; lock_hi = int'(u.acc[19:12]) + 18;
            frame_case(run_mask(3, 4), -1, 0, 5, 188 + 1346, run_mask(3, 4), 0, 0, "set only at c0 + 16 (try 2)", 2);
            // the retries' codes clamped to 0..255: from code 20 they are 4, 36, 0 (-12) and 52,
            // the tank locked only for 0..1: try 3 at code 0
            start(5'd7, {8'd20, 12'd0}, 0, 8, 38, 38);
            cycles(4);                         // TUNE from the start's edge 1 on
            lock_lo = 0; lock_hi = 1;
            frame_case(run_mask(3, 4), -1, 0, 5, 188 + 2019, run_mask(3, 4), 0, 0, "c0 20, set only at code 0 (try 3, clamped)", 3);
            // from code 240: 224, 255 (256), 208, 255 (272); locked only for 250..255: try 2 at 255
            start(5'd7, {8'd240, 12'd0}, 0, 8, 38, 38);
            cycles(4);                         // TUNE from the start's edge 1 on
            lock_lo = 250; lock_hi = 255;
            frame_case(run_mask(3, 4), -1, 0, 5, 188 + 1346, run_mask(3, 4), 0, 0, "c0 240, set only at code 255 (try 2, clamped)", 2);
            // HOLD from CTRL.hold alone (no loss): back to TUNE, no FRAME
            start(5'd7, {8'd100, 12'd0}, 0, 8, 38, 38);
            cycles(4);
            mode_mask = 0;
            reg_write(4'd0, 16'h0005);
            cycles(4);
            check(mode == 3'd4, "CTRL.hold: not HOLD");
            reg_write(4'd0, 16'h0001);
            cycles(4);
            check(mode == 3'd2 && (mode_mask & 32) == 0, "CTRL.hold cleared: FRAME entered, or not TUNE");
            // a loss of the reference seen in HOLD (entered by CTRL.hold): the reference stopped
            // for 20 periods and back while hold is set; HOLD stays while hold is set, and when
            // it is cleared HOLD is left through FRAME (the reframe: the code in use checked, kept)
            begin : hold_loss
                int nh;
                logic [3:0] fph;
                lock_lo = 0;
                lock_hi = 255;
                fph = fp;
                hold_mask = run_mask(int'(fph) + 14, 4);   // fp the second latest: kept
                cycles(4);
                reg_write(4'd0, 16'h0005);
                cycles(4);
                check(mode == 3'd4, "hold, then loss: not HOLD");
                @(posedge clk);
                #1 clk_run = 0;
                #(20 * TCLK);
                clk_run = 1;
                cycles(STEADY + 10);
                check(mode == 3'd4, $sformatf("hold, then loss: mode %0d with hold still set, expected HOLD", mode));
                mode_mask = 0;
                reg_write(4'd0, 16'h0001);
                wait_mode(3'd5, 4, nh);
                check(mode == 3'd5 && (mode_mask & 4) == 0,
                      $sformatf("hold, then loss, hold cleared: mode %0d (modes seen %b), expected HOLD -> FRAME", mode, mode_mask));
                wait_mode(3'd2, 100, nh);
                check(mode == 3'd2 && fp == fph, $sformatf("hold, then loss: after the reframe mode %0d fp %0d, expected TUNE, fp %0d", mode, fp, fph));
            end
            reg_write(4'd12, 16'(RFR));
            hold_mask = run_mask(int'(RFR) - 2, 4);
        end

        // ===== lock detector: rises after LOCK_CNT in-window pairs, falls when e leaves =====
        begin : lock_case
            int n, n_at, nfall;
            time t0;
            div_f_force = 100.0e6;
            reg_write(4'd6, 16'd2);
            reg_write(4'd7, 16'd20);
            reg_write(4'd13, 16'd100);          // the per-pair window first; the sum below
            start(5'd7, {8'd100, 12'd0}, 0, 8, 38, 38);
            n = 0;
            while (u.lock_ok !== 1'b1 && n < 100) begin
                @(posedge clk); #1; n++;
            end
            n_at = n_pair;
            t0 = $time;
            check(n_at == 20, $sformatf("lock: lock_ok after %0d in-window pairs, expected 20", n_at));
            check(mode == 3'd2, "lock: mode not TUNE when lock_ok rises");
            @(posedge clk); #1;
            check(mode == 3'd3, "lock: TUNE -> LOCKED");
            wait (locked === 1'b1);
            check($time - t0 <= 4 * TCLK, $sformatf("lock: flag %0t ps after lock_ok", $time - t0));
            // |e| = LOCK_WIN stays in lock
            cnt_p = 40;
            nfall = 0;
            fork
                begin : mon
                    forever begin
                        @(negedge locked);
                        nfall++;
                    end
                end
                begin
                    cycles(60);
                end
            join_any
            disable mon;
            check(nfall == 0 && mode == 3'd3, "lock: e = +2 = LOCK_WIN left lock");
            // e = +3: out at the first such pair
            cnt_p = 41;
            n = 0;
            while (u.lock_ok !== 1'b0 && n < 10) begin
                @(posedge clk); #1; n++;
            end
            t0 = $time;
            @(posedge clk); #1;
            check(mode == 3'd2, "lock: e = +3 did not take LOCKED -> TUNE");
            wait (locked === 1'b0);
            check($time - t0 <= 4 * TCLK, $sformatf("lock: flag fell %0t ps after lock_ok", $time - t0));
            // e = -3 never locks; e = -2 locks again
            cnt_p = 35;
            cycles(4);
            mode_mask = 0;
            cycles(80);
            check(mode == 3'd2 && locked === 1'b0 && (mode_mask & 8) == 0, "lock: e = -3 locked");
            cnt_p = 36;
            wait_mode(3'd3, 60, n);
            check(mode == 3'd3, "lock: e = -2 did not lock again");
            // the block's sum: e = +1 in every pair sums to 20 over a block of 20 pairs
            reg_write(4'd13, 16'd19);
            cnt_p = 39;
            n = 0;
            while (u.lock_ok !== 1'b0 && n < 200) begin   // two blocks of 20 pairs, 2 periods a pair
                @(posedge clk); #1; n++;
            end
            check(u.lock_ok === 1'b0 && n > 0, "lock: a block summing to 20 > LOCK_SUM 19 kept lock_ok");
            mode_mask = 0;
            cycles(100);
            check(mode == 3'd2 && (mode_mask & 8) == 0, "lock: blocks summing to 20 > LOCK_SUM 19 locked");
            reg_write(4'd13, 16'd20);
            wait_mode(3'd3, 120, n);
            check(mode == 3'd3, "lock: blocks summing to 20 = LOCK_SUM did not lock");
            reg_write(4'd13, 16'd8);
            cnt_p = 38;
            // a slipping tank: every pair's e = 0 (P = F: inside the window, and every block's
            // sum 0, which the window and the sum alone pass, as the lock on e = 0 above shows),
            // but the divider-framed window moves against the pulse by one cycle every slip_per
            // periods, so fs of the P intervals reads 0 for 24 of every 32 slips: lock_ok falls at
            // the first pair whose P read fs = 0, LOCKED -> TUNE, and no block completes while the
            // slips go on (a slip every 4 periods with blocks of 20 pairs: fs reads 1 for 16
            // pairs at most)
            cycles(100);                       // blocks of e = 0 (the sum 20 > 8 of e = +1 left)
            wait_mode(3'd3, 200, n);
            cycles(6);                         // the flag a few periods after LOCKED
            check(mode == 3'd3 && locked === 1'b1, "slipping tank: not LOCKED before (e = 0)");
            a1 = n_lock_fs0;
            slip_t0 = fs_per;
            slip_per = 4;
            n = 0;
            while (u.lock_ok !== 1'b0 && n < 20) begin
                @(posedge clk); #1; n++;
            end
            check(u.lock_ok === 1'b0 && n <= 8,
                  $sformatf("slipping tank: lock_ok fell %0d periods after the pulse left the window, expected 8 or fewer", n));
            t0 = $time;
            @(posedge clk); #1;
            check(mode == 3'd2, "slipping tank: fs = 0 in a P interval did not take LOCKED -> TUNE");
            n = 0;
            while (locked !== 1'b0 && n < 20) begin
                @(posedge clk); #1; n++;
            end
            check(locked === 1'b0 && $time - t0 <= 4 * TCLK,
                  $sformatf("slipping tank: flag %b, %0t ps after lock_ok", locked, $time - t0));
            nfall = 0;
            mode_mask = 0;
            fork
                begin : mon_slip
                    forever begin
                        @(posedge locked);
                        nfall++;
                    end
                end
                begin
                    cycles(128 * 16);          // sixteen rounds of 32 slips
                end
            join_any
            disable mon_slip;
            check(nfall == 0 && (mode_mask & 8) == 0 && mode == 3'd2 && u.lock_ok === 1'b0
                  && n_lock_fs0 > a1 + 100,
                  $sformatf("slipping tank, a slip every 4 periods, blocks of 20: the flag rose %0d times, or LOCKED (%0d pairs with fs = 0)",
                            nfall, n_lock_fs0 - a1));
            // slips every 17 periods (about 6 MHz off, the lock range's half width): fs reads 1
            // for about 68 pairs in a row, fewer than the blocks of 256 pairs of LOCK_CNT's reset
            // value
            reg_write(4'd7, 16'd256);
            slip_t0 = fs_per;
            slip_per = 17;
            nfall = 0;
            mode_mask = 0;
            fork
                begin : mon_slip2
                    forever begin
                        @(posedge locked);
                        nfall++;
                    end
                end
                begin
                    cycles(544 * 4);           // four rounds of 32 slips
                end
            join_any
            disable mon_slip2;
            check(nfall == 0 && (mode_mask & 8) == 0 && mode == 3'd2 && u.lock_ok === 1'b0,
                  $sformatf("slipping tank, a slip every 17 periods, blocks of 256: the flag rose %0d times, or LOCKED", nfall));
            // the slips stop (the tank locked again): LOCKED after a block
            slip_per = 0;
            reg_write(4'd7, 16'd20);
            wait_mode(3'd3, 200, n);
            check(mode == 3'd3, "slipping tank: not LOCKED again once fs reads 1 in every P interval");
        end

        // ===== the reference stopped: flag falls within 8 periods, HOLD on return, TUNE =====
        ref_stop(1, 100.0e6, 0, "high, div 100 MHz");
        ref_stop(0, 100.0e6, 0, "low, div 100 MHz");
        for (int k = 1; k < 8; k++) begin
            ref_stop(k % 2, 100.0e6, 1250 * k, $sformatf("%s, div phase +%0d ps", (k % 2) ? "high" : "low", 1250 * k));
        end
        ref_stop(1, 92.0e6, 0, "high, div 92 MHz");
        ref_stop(0, 92.0e6, 3000, "low, div 92 MHz");
        ref_stop(1, 108.0e6, 0, "high, div 108 MHz");
        ref_stop(0, 108.0e6, 4000, "low, div 108 MHz");
        $display("lock flag after the reference's last edge: at most %0.2f periods", worst_fall);
        $display("lock flag after the reference's last rising edge: at most %0.2f div_clk periods", worst_fall_d);
        // ===== div_clk stopped (a dead oscillator): flag falls within 8 periods =====
        for (int k = 0; k < 8; k++) div_stop(1250 * k, $sformatf("div phase +%0d ps", 1250 * k));
        $display("lock flag after div_clk's last rising edge: at most %0.2f periods", worst_osc);
        // one missing reference edge is not a loss
        begin : short_gap
            int nfall;
            div_f_force = 100.0e6;
            mode_mask = 0;
            nfall = 0;
            @(negedge clk);
            #1 clk_run = 0;
            #(TCLK);
            clk_run = 1;
            fork
                begin : mon2
                    forever begin
                        @(negedge locked);
                        nfall++;
                    end
                end
                begin
                    cycles(40);
                end
            join_any
            disable mon2;
            check(nfall == 0 && (mode_mask & 16) == 0 && mode == 3'd3,
                  "one missing reference edge: lock flag fell or HOLD");
        end

        // ===== CTRL.hold from LOCKED and from TUNE: acc kept, back to TUNE when cleared =====
        begin : hold_case
            logic [19:0] acc0;
            int n;
            wait_mode(3'd3, 100, n);
            reg_write(4'd0, 16'h0005);
            @(posedge clk); #1;
            check(mode == 3'd4, "hold: LOCKED -> HOLD");
            acc0 = u.acc;
            cnt_p = 34;                        // e = -4: would raise acc
            cycles(60);
            check(u.acc == acc0 && inj_en === 1'b1 && locked === 1'b0 && mode == 3'd4,
                  "hold: acc moved, injection off or lock flag kept in HOLD");
            reg_write(4'd0, 16'h0001);
            @(posedge clk); #1;
            check(mode == 3'd2, "hold cleared: HOLD -> TUNE");
            cycles(10);
            check(u.acc > acc0, "hold cleared: the loop did not resume");
            // from TUNE (e = -4 is outside the window)
            reg_write(4'd0, 16'h0005);
            @(posedge clk); #1;
            check(mode == 3'd4, "hold: TUNE -> HOLD");
            // restart from HOLD: RESET, TUNE, then HOLD again while hold is set
            mode_mask = 0;
            reg_write(4'd0, 16'h000D);
            check(mode == 3'd0, "restart from HOLD: not RESET");
            @(posedge clk); #1;
            check(mode == 3'd2, "restart from HOLD: RESET -> TUNE");
            @(posedge clk); #1;
            check(mode == 3'd4, "restart with hold set: TUNE -> HOLD");
            reg_write(4'd0, 16'h0001);
            cnt_p = 38;
            wait_mode(3'd3, 100, n);
            reg_write(4'd0, 16'h0009);
            check(mode == 3'd0, "restart from LOCKED: not RESET");
            @(posedge clk); #1;
            check(mode == 3'd2, "restart from LOCKED: RESET -> TUNE");
        end
        check(n_lock_chk > 100 && n_lock_bad == 0,
              $sformatf("lock model: %0d of %0d pairs with lock_ok wrong", n_lock_bad, n_lock_chk));
        reg_write(4'd7, 16'd256);

        // ===== sel and inj_en timing, over all the runs since the last start =====
        check(n_launch_bad == 0, "sel changed away from a rising clk edge or inj_en away from a falling one");
        check(n_neg > 0 && n_toggle_bad == 0, "sel did not toggle at a rising edge");
        check(n_frsel > 1000 && n_frsel_bad == 0,
              $sformatf("sel not 1 in FRAME at %0d of %0d rising edges", n_frsel_bad, n_frsel));
        check(inj_en === 1'b1, "inj_en not 1 after reset");
        check(n_tag_bad == 0, "window tags differ from what the window generator captured");

        // ===== asynchronous reset assert mid-period returns the presets at once =====
        reg_write(4'd1, 16'd7);
        reg_write(4'd2, 16'h3C);
        @(negedge clk);
        #1234;
        rst_n = 1'b0;
        #1;
        check(dac == RA[19:12] && band == RB && sel == 1'b0 && inj_en == 1'b0 && mode == 3'd0,
              "asynchronous reset: outputs not at the reset presets / 0 at once");
        #1000;
        snap();
        check(rb[4'd1] == 16'(RB) && rb[4'd2] == 16'(RA[19:12]) && rb[4'd5] == 16'h0074,
              $sformatf("asynchronous reset: preset registers not at their reset values (GAIN %h, expected 0074: m 7, s 4)",
                        rb[4'd5]));

        // ===== an oscillator dead from power-up: no windows (P = F = 0), never LOCKED =====
        begin : dead_start
            int n;
            div_run = 0;
            cnt_p = 0;
            cnt_f = 0;
            #(10 * TCLK);
            @(posedge clk);
            #100 rst_n = 1'b1;
            mode_mask = 0;
            n = 0;
            while (u.u_lock.osc_ok === 1'b1 && n < 100) begin
                @(posedge clk); #1; n++;
            end
            check(n >= 16 && n <= 18, $sformatf("dead from power-up: osc_ok fell %0d periods after the release, expected 16 to 18", n));
            cycles(700);                       // 350 pairs of e = 0: more than a block of 256
            check((mode_mask & 8) == 0 && mode == 3'd2 && u.lock_ok === 1'b0 && locked === 1'b0,
                  "dead from power-up: LOCKED, lock_ok or the flag with no divided output");
            div_run = 1;
            cycles(20);
            check(u.u_lock.osc_ok === 1'b1, "dead from power-up: osc_ok not back once div_clk runs");
        end

        // ===== the reference watch at power-up: no false loss of the reference =====
        // Start mode from reset at 92, 100 and 108 MHz div_clk: (a) div_clk stopped through the
        // reset and started 0 to 61.5 ns after the release (16 start times, 4.1 ns apart); (b)
        // div_clk running through the reset, at 20 phases a twentieth of its period apart.
        // With the reference running the div_clk domain must never see it lost: lost_t stays
        // 0, and the sequencer goes on from TUNE (LOCKED) with no HOLD, FRAME or BAND.
        begin : start_watch
            real fdivs [3];
            int trips_late, trips_run, total_late, total_run;
            int n;
            fdivs[0] = 92.0e6;
            fdivs[1] = 100.0e6;
            fdivs[2] = 108.0e6;
            total_late = 0;
            total_run = 0;
            for (int i = 0; i < 3; i++) begin
                trips_late = 0;
                trips_run = 0;
                for (int v = 0; v < 2; v++) begin
                    for (int k = 0; k < ((v == 0) ? 16 : 20); k++) begin
                        bit trip;
                        rst_n = 1'b0;
                        cnt_p = 38;
                        cnt_f = 38;
                        div_f_force = fdivs[i];
                        if (v == 0) div_run = 0;
                        else        t_div += (1.0e12 / fdivs[i]) / 20.0 * k;
                        #(10 * TCLK);
                        @(posedge clk);
                        #100 rst_n = 1'b1;
                        mode_mask = 0;
                        if (v == 0) begin
                            #(4100 * k);
                            div_run = 1;
                        end
                        cycles(80);
                        trip = (u.u_lock.lost_t !== 1'b0) || ((mode_mask & 16'h32) != 0)
                               || !(mode == 3'd2 || mode == 3'd3);
                        if (trip) begin
                            if (v == 0) trips_late++;
                            else        trips_run++;
                        end
                        check(!trip, $sformatf("reference watch at power-up, div %0.0f MHz, %s %0d: lost_t %b, modes seen %b, mode %0d",
                                               fdivs[i] * 1e-6, (v == 0) ? "div_clk started late, start" : "div_clk running, phase",
                                               k, u.u_lock.lost_t, 6'(mode_mask), mode));
                    end
                end
                $display("reference watch at power-up, div %0.0f MHz: a false loss at %0d of 16 late starts, %0d of 20 phases",
                         fdivs[i] * 1e-6, trips_late, trips_run);
                total_late += trips_late;
                total_run += trips_run;
            end
            $display("reference watch at power-up: a false loss at %0d of 48 late starts, %0d of 60 phases",
                     total_late, total_run);
            div_f_force = 100.0e6;
            // the guard still sees a reference that stops before the watch has seen it change:
            // div_clk stopped through the reset, the reference stopped just after the fourth
            // rising edge after the release (its Gray count back at 00), then div_clk started:
            // the domain leaves its reset and samples 00 at every edge, and alive falls after
            // REF_START (16) samples, 18 div_clk edges after the start counting the reset's
            // release, and lost_t toggles
            rst_n = 1'b0;
            div_run = 0;
            #(10 * TCLK);
            @(posedge clk);
            #100 rst_n = 1'b1;
            repeat (4) @(posedge clk);
            #1 clk_run = 0;
            check(u.u_lock.ref_g == 2'b00, "reference stopped at the release: its Gray count not 00");
            #(2 * TCLK);
            div_run = 1;
            n = 0;
            while (u.u_lock.alive_r === 1'b1 && n < 40) begin
                @(posedge div_clk); #1; n++;
            end
            check(n >= 17 && n <= 19 && u.u_lock.lost_t === 1'b1,
                  $sformatf("reference stopped at the release: alive fell after %0d div_clk edges (17 to 19 expected), lost_t %b",
                            n, u.u_lock.lost_t));
            $display("reference stopped at the release: alive fell after %0d div_clk edges", n);
            clk_run = 1;
            cycles(10);
        end

        // ===== step dither over the whole run =====
        check(dith_reads > 1000 && dith_seq_bad == 0,
              $sformatf("dith: %0d of %0d falling-edge reads off the LFSR's sequence", dith_seq_bad, dith_reads));
        check(dith_pair_bad == 0, $sformatf("dith: changed within a pair %0d times", dith_pair_bad));
        check(dith_rst_bad == 0, $sformatf("dith: not 0 in reset at %0d reads", dith_rst_bad));
        check(dith_pairs > 1000 && dith_ones * 10 >= dith_pairs * 4 && dith_ones * 10 <= dith_pairs * 6,
              $sformatf("dith: 1 in %0d of %0d pairs, expected 40 to 60 %%", dith_ones, dith_pairs));
        $display("dith: %0d reads, %0d pair starts, %0d of them with dith = 1", dith_reads, dith_pairs, dith_ones);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_ctrl: %0d checks failed", n_fail);
        $finish(0);   // no simulator line after the count
    end

    initial begin
        #(64'd10_000_000_000);
        $display("tb_ctrl: timeout");
        $fatal(1, "tb_ctrl: timeout");
    end
endmodule
