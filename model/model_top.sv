`timescale 1fs/1fs
// model_top: the bench of the real-number model. nepilo_ctrl (rtl/, as it is) closes its loops
// around nepilo_model; nepilo_checks holds the assertions. Built by Verilator (--binary
// --timing), run as
//     nepilo_model +params=FILE +case=NAME [+trace=FILE] [case plusargs]
// and prints "name = number" lines (the figures) and "nepilo_model: ..." lines (what it did).
// A parameter file that can't be read, an assertion that fails, or a run that can't reach the
// state its case needs exits non-zero.
//
// Bring-up (every case): the model's oscillator is held (nepilo_model's hold_req) while reset
// is released and the case's registers are written; CTRL is written last with restart set,
// and the oscillator starts at the rising reference edge that takes the restart ("edge 0"
// below: the logic repeats its power-up timing from it, as from a transistor run's reset
// release), at the band and DAC code the logic shows in RESET.
//
// Cases and their plusargs (times in us unless named _ns or _ps):
//   coldstart  start = 0 with PRESET_BAND = +start_band (default 31): the oscillator starts at
//              that band, far from the right one (the logic shows it in RESET), then the band
//              search and the DAC search of the band taken (the logic's own order of probes),
//              the framing (FRAME, 1.77 us at the DAC search's code; when no set qualifies there,
//              6.73 us more for each of its retries with the DAC 16 and 32 codes either side of
//              it: the model's tank follows the DAC code through (1) and (2) and locks there
//              when it can) and
//              tuning to the lock flag (at most
//              +max_us, default 600); then until the flag has held for +hold_us (300) without a
//              break. Prints coldstart_us (edge 0 to the rise of the flag that held),
//              coldstart_first_us (edge 0 to its first rise), lock_rises, model_band, model_dac and model_dac_frac (the mean DAC code over
//              the last +avg_us, default 50, of the locked stretch: its integer part and its
//              fraction), model_acc (that mean x 4096), model_pf_ps (the windows' mean P - F in
//              time over the same stretch), lock_point_ps (the tank's first rising crossing
//              after the reference edge, mean of the last 20 edges; a transistor run measures
//              it at the buffer's output, one buffer delay later), lock_half (0: the injection
//              holds the rising zero crossing, 1: the falling one), each band-search step
//              (search_NN_band, search_NN_us from edge 0) and search_cnt (the logic's SEARCH_CNT
//              register: div_clk edges over its search window at the band it took), searched_band
//              (the band at the search's BAND -> FRAME), band_steps (band changes outside BAND
//              and RESET: the sequencer's steps at a DAC rail) and rail_searches (TUNE or LOCKED
//              -> BAND: the rail rule at an end band), both counted to the end of the case, and
//              the framing's figures (frame_figures below). With no lock flag within +max_us
//              the case stops (exit 1) after printing cal_fail_seen, cal_fast_seen (STATUS[5]),
//              lock_rises_seen (the flag's rises, 0: it never rose), frame_fail_seen (STATUS[6]),
//              frame_in_dac, frame_in_band, the search's figures and
//              'no lock within N us (mode M, band B, DAC D)'; lockloss, oscstop and the other
//              cases that start with a lock stop the same way.
//   Framing figures (coldstart, lockloss, step; lockloss prints them again after the return with
//              the suffix _back): frame_fp, frame_ff, frame_fail (the logic's FRAME register),
//              frame_map (FRAME_MAP: the codes that held the pulse in the logic's last sweep),
//              model_frame_map and model_frame_fp (the model's own set of codes whose window
//              holds the last injection's sample, and the rule's code of it, the second latest,
//              nepilo_model (4a)), frame_sample_ps (the sample's time, less frame_open_s, after
//              the clk1.6 edge before it: the latest code's opening; within win_extra_s of it
//              the set has five codes), model_frame_map_end and frame_sample_end_ps (the
//              same two when the last FRAME ended, the tank not yet tuned: -1 before one),
//              lock_state (0..3, (4b)), frame_open_ps and frame_close_ps (code fp's window
//              opened that long before the last injection and closes that long after it),
//              frames (FRAME entries since the start, or since the reference stopped),
//              frame_us (the last FRAME's length), frame_try (FRAME[11:9]: the try that ended
//              the last FRAME, 0 at the DAC code it was entered with, 1..4 its retries),
//              frame_try_max (the highest try seen in FRAME over the same span as frames),
//              frame_dac_first and frame_dac (the DAC code, acc[19:12], at which the first and
//              the last FRAME of that span went to TUNE: where tuning started; -1 none),
//              frame_in_dac and frame_in_band (the DAC code and band with which the first FRAME
//              was entered: where the framing's try 0 reads its codes; -1 none).
//   Lock state plusargs (nepilo_model (4), (4b)): +chain0 (0..15, the TSPC chain's count at the
//              model's phase origin, default 0); +lock_state, +frame_code (at the first injection
//              after a gap: the first of the run, in FRAME or, in start mode, at edge 1's period)
//              and +relock_state, +reframe_code (at the later gaps: the reference's return);
//              -1 (the default) leaves each as the phase gives it. +fs_stuck=0|1 holds the
//              framing sample at that level (a dead sampler: no code qualifies at 0).
//   lockloss   coldstart, then the reference stops after +hold_us (20); prints lockloss_cycles =
//              (lock flag falling - the reference's last rising edge) / 10 ns. With
//              +back_edges=N the reference comes back N periods after its last edge: prints
//              hold_seen and tune_seen (HOLD, TUNE entered after the return), flag_in_hold (the
//              lock flag was seen high in HOLD), relock_us (the return to LOCKED with the flag),
//              the framing figures again with _back (the reframe, HOLD -> FRAME -> TUNE) and
//              inj_outside_p_back (P windows that missed their injection over the +after_us
//              (20) after the relock).
//   oscstop    coldstart, then after +hold_us (20) of steady lock the oscillator stops (the
//              model's equation (8)) 8 ns after a reference edge, with no window open, and stays
//              stopped for +dead_us (20). Prints osc_stop_fell (1 when the lock flag fell within
//              2 us), osc_stop_cycles ((the flag's fall - div_clk's last rising edge) / 10 ns),
//              osc_stop_rises (rises of the flag while stopped, after its fall) and
//              osc_stop_mode (the mode at the end).
//   step       start mode from +band, +dac, +frac (acc[11:0]), +fine, +gain (the GAIN register,
//              its reset value 0x74 by default), +fp
//              (PRESET_FRAME, 2; the chain's count is set at the first injection so that this
//              code is the middle one, +frame_code unless given; +lock_state the lock state;
//              +align 1: the first injection meets the tank where it corrects what the tank
//              needs a period, as the transistor loop's start places it, nepilo_model.sv (3a));
//              the reference
//              edges from edge +step_edge (5) on come later by +step_ps (31.25); +edges (33)
//              edges in all from edge 0. Prints edge_NNN_t_ns (from edge 0), edge_NNN_phase_ps
//              (the output's first rising crossing after the edge, unwrapped by whole output
//              periods against the last edge, as the transistor bench measures it),
//              model_settle_ns and model_shift_ps (the specification's settling: from the step,
//              half a reference period before the first stepped edge, until the phase error
//              stays within 10 % of the step, interpolated between edges; the output's settled
//              shift: the mean of the last 5 edges less the last edge before the step, plus the
//              step).
//   slip       start mode from +band, +dac, +frac, +fine, +gain (the logic's reset value), +fp
//              as step, then +run_us (300) of model time with the loop running and nothing else:
//              a tank held off its lock range slips, and the lock flag must stay low. Prints
//              locked_seen, lock_rises, slip_periods (reference periods whose output cycles were
//              not 32, over slip_seen_periods), final_mode, final_dac and win_open_reads (pairs
//              taken with a window open at a read: nepilo_checks' a_win_closed, which this case
//              counts instead of stopping at).
//   relock     coldstart; after +hold_us (20) LOCK_WIN = +lock_win (0) and a reference phase
//              step (+step_ps, by default the step that leaves the first injection after it a
//              phase error of -0.22 output cycle, inside the lock range: an error of more than a
//              count); LOCK_WIN back to its value once the flag has fallen. Prints
//              relock_step_ps, lock_fell (1 when the flag fell within 2 us) and lock_fall_ns
//              (from the step), tune_seen, relock_us (step to LOCKED with the flag again). The
//              step comes at an edge whose period has sel = 1: with divider-framed windows only
//              that period's P window holds the injection's correction.
//   regs       every rw register (0..7, PRESET_FRAME 12 and LOCK_SUM 13) written with two
//              patterns and read back during the band search (then restored); to lock;
//              SEARCH_CNT (11) near 1024; STATUS (with frame_fail), BAND, DAC and FRAME (fp, ff
//              = fp + 12) read against the outputs;
//              CTRL.hold (HOLD, then back to TUNE and lock), CTRL.inj_off (injection off, then
//              on), CTRL.restart reading 0. Prints reg_checks and reg_errors.
//   calfail    band search with start = 0 for +max_us (default 200); prints cal_fail, cal_fast
//              (STATUS[5]: with cal_fail, every band too fast), tune_seen, locked_seen, inj_seen,
//              final_band, final_mode, frame_seen (FRAME entered), frame_fail (STATUS[6]),
//              frame_map (FRAME_MAP), frame_try (FRAME[11:9]), frame_try_max, frame_dac_first
//              and inj_end (inj_en at the end); with +fs_stuck=0 it is the framing's failure
//              case (every retry made: frame_try 4).
//   measure    the settling measurement alone on a known signal (case_measure below).
// Every case also prints inj_outside_p (post-injection windows taken while the loop ran whose
// span missed their injection), windows_skipped (reference edges that took no window, the last
// still open: BAND and FRAME, off frequency or at a stepped code), injections, windows and
// model_t_us (model time at the end).
// +trace=FILE writes a CSV (time_us, mode, band, dac, dac_mean, locked): every 100 ns and at
// every change of mode, band or the lock flag.
module model_top;
    localparam real TREF = 10e-9;
    localparam real T0   = 312.5e-12;
    localparam int  GAIN_RESET = 'h74;  // the GAIN register's reset value (rtl/nepilo_ctrl.sv, RST_GAIN)

    wire        clk, div_clk;
    wire [3:0]  tdc_q;
    wire [4:0]  tdc_p;
    logic       rst_n = 1'b0;
    logic       reg_en = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    wire [15:0] reg_rdata;
    wire [4:0]  band;
    wire [7:0]  dac;
    wire        sel, inj_en, locked, cal_fail;
    wire [2:0]  mode;
    wire        fs;
    wire [3:0]  fp, ff;
    wire        dith;
    logic       start_cfg = 1'b0;

    nepilo_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .div_clk(div_clk), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(fs),
        .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .band(band), .dac(dac), .sel(sel), .inj_en(inj_en),
        .locked(locked), .cal_fail(cal_fail), .mode(mode), .fp(fp), .ff(ff), .dith(dith));

    nepilo_model u_m (
        .clk(clk), .div_clk(div_clk), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(fs),
        .band(band), .dac(dac), .sel(sel), .inj_en(inj_en), .fp(fp), .ff(ff), .dith(dith),
        .loop_on(u_ctrl.tune_en));

    nepilo_checks u_chk (
        .clk(clk), .rst_n(rst_n), .mode(mode), .band(band), .dac(dac),
        .acc(u_ctrl.acc), .fine(u_ctrl.fine), .fine_ok(u_ctrl.fine_ok),
        .inj_en(inj_en),
        .win_open(u_m.w_pend), .osc_run(!u_m.frozen), .e_stb(u_ctrl.e_stb),
        .fr_code(u_ctrl.fr_dac_code), .fr_try(u_ctrl.fr_try),
        .start_bit(start_cfg), .model_fine(8'(u_m.fine_out)));

    localparam logic [2:0] M_RESET = 3'd0, M_BAND = 3'd1, M_TUNE = 3'd2, M_LOCKED = 3'd3, M_HOLD = 3'd4,
                           M_FRAME = 3'd5;
    localparam int A_CTRL = 0, A_PBAND = 1, A_PDAC = 2, A_PFRAC = 3, A_PFINE = 4, A_GAIN = 5,
                   A_LWIN = 6, A_LCNT = 7, A_STATUS = 8, A_BAND = 9, A_DAC = 10, A_PFRAME = 12,
                   A_FRAME = 14, A_FMAP = 15;

    // ---- helpers ----
    function automatic real now();
        return $realtime * 1e-15;
    endfunction

    function automatic void say(string name, real value);
        $display("%s = %0.9g", name, value);
    endfunction

    function automatic void sayi(string name, int value);
        $display("%s = %0d", name, value);
    endfunction

    task automatic fail(string why);
        $display("nepilo_model: %s", why);
        $fatal(1, "nepilo_model: the case could not run to its end");
    endtask

    function automatic int argi(string name, int dflt);
        int v;
        if ($value$plusargs({name, "=%d"}, v)) return v;
        return dflt;
    endfunction

    function automatic real argr(string name, real dflt);
        string s;
        if ($value$plusargs({name, "=%s"}, s)) begin
            if (!model_params::is_number(s)) $fatal(1, "nepilo_model: +%s=%s is not a number", name, s);
            return s.atoreal();
        end
        return dflt;
    endfunction

    task automatic wait_s(real dt);
        /* verilator lint_off ZERODLY */
        #(dt * 1e15);
        /* verilator lint_on ZERODLY */
    endtask

    // register port: written at a rising clk edge, set up at the falling edge before it
    task automatic reg_write(int addr, int data);
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = 4'(addr); reg_wdata = 16'(data);
        @(posedge clk);
        #1000;
        reg_en = 1'b0; reg_we = 1'b0;
        if (addr == A_CTRL) start_cfg = data[0];
    endtask

    task automatic reg_read(int addr, output int data);
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b0; reg_addr = 4'(addr);
        #1000;
        data = int'(reg_rdata);
        reg_en = 1'b0;
    endtask

    // ---- recorders ----
    real t_edge0 = -1.0;
    int  k_edge0 = -1;
    real t_lock_rise = -1.0, t_lock_fall = -1.0;
    int  n_lock_rise = 0, n_lock_fall = 0;
    bit  tune_seen = 0, hold_seen = 0, locked_seen = 0, inj_seen = 0;
    real search_t [$];
    int  search_b [$];
    real dac_sum = 0.0;
    longint dac_n = 0;
    int  trace_fd = 0;
    real tr_sum = 0.0;
    int  tr_n = 0;

    always @(posedge locked) if (t_edge0 >= 0) begin
        t_lock_rise = now(); n_lock_rise++; locked_seen = 1;
    end
    always @(negedge locked) if (t_edge0 >= 0) begin
        t_lock_fall = now(); n_lock_fall++;
    end
    bit  frame_seen = 0;
    int  n_frames = 0;
    real t_frame_in = -1.0, frame_us = -1.0;
    int  frame_try_max = 0, frame_dac_first = -1, frame_dac = -1;
    int  frame_in_dac = -1, frame_in_band = -1;   // the DAC code and band at the first FRAME's entry
    int  frame_map_end = -1;        // the model's set (4a) when the last FRAME ended
    real frame_ts_end = -1.0;       // its sample's time after the latest opening then (s)
    always @(posedge clk) if (t_edge0 >= 0 && mode == M_FRAME && int'(u_ctrl.fr_try) > frame_try_max)
        frame_try_max = int'(u_ctrl.fr_try);
    always @(mode) if (t_edge0 >= 0) begin
        if (mode == M_TUNE && t_frame_in >= 0) begin   // FRAME -> TUNE: tuning starts at this code
            frame_dac = int'(u_ctrl.acc[19:12]);
            if (frame_dac_first < 0) frame_dac_first = frame_dac;
        end
        if (mode == M_TUNE) tune_seen = 1;
        if (mode == M_HOLD) hold_seen = 1;
        if (mode == M_FRAME) begin
            frame_seen = 1;
            if (frame_in_dac < 0) begin
                frame_in_dac = int'(u_ctrl.acc[19:12]);
                frame_in_band = int'(band);
            end
            n_frames++;
            t_frame_in = now();
        end else if (t_frame_in >= 0) begin
            frame_us = (now() - t_frame_in) * 1e6;
            t_frame_in = -1.0;
            frame_map_end = u_m.frame_map;
            frame_ts_end = u_m.frame_ts;
        end
    end
    always @(posedge inj_en) if (t_edge0 >= 0) inj_seen = 1;
    // the lock flag high while the logic is in HOLD (it must stay low until LOCKED again)
    bit  watch_hold = 0, flag_in_hold = 0;
    always @(posedge div_clk) if (watch_hold && locked && mode == M_HOLD) flag_in_hold = 1;
    always @(band) if (t_edge0 >= 0 && mode == M_BAND) begin
        search_t.push_back(now() - t_edge0);
        search_b.push_back(int'(band));
    end
    // the band the search took (at its BAND -> FRAME), and band changes outside BAND and RESET
    int  search_band = -1, band_steps = 0, rail_searches = 0;
    logic [2:0] mode_was = M_RESET;
    always @(mode) begin
        if (t_edge0 >= 0 && mode == M_FRAME && mode_was == M_BAND) search_band = int'(band);
        if (t_edge0 >= 0 && mode == M_BAND && (mode_was == M_TUNE || mode_was == M_LOCKED)) rail_searches++;
        mode_was = mode;
    end
    always @(band) if (t_edge0 >= 0 && mode != M_BAND && mode != M_RESET) band_steps++;
    // the mean DAC code over the last avg_n reference periods of the locked stretch that runs
    // now (restarted when lock is lost)
    int  avg_n = 5000;
    int  dac_q [$];
    always @(posedge clk) begin
        if (t_edge0 >= 0 && locked && mode == M_LOCKED) begin
            dac_sum += real'(dac); dac_n++;
            dac_q.push_back(int'(dac));
            if (dac_q.size() > avg_n) begin
                dac_sum -= real'(dac_q.pop_front());
                dac_n--;
            end
        end else begin
            dac_sum = 0.0; dac_n = 0;
            dac_q.delete();
        end
        tr_sum += real'(dac); tr_n++;
    end

    task automatic trace_line();
        if (trace_fd != 0)
            $fwrite(trace_fd, "%.4f,%0d,%0d,%0d,%.3f,%0d\n", (now() - t_edge0) * 1e6, mode, band, dac,
                    tr_n > 0 ? tr_sum / tr_n : real'(dac), locked);
        tr_sum = 0.0; tr_n = 0;
    endtask
    always @(mode or band or locked) if (t_edge0 >= 0) trace_line();
    initial begin
        wait (t_edge0 >= 0);
        forever begin
            #100000000;   // 100 ns
            trace_line();
        end
    end

    // ---- bring-up ----
    // Reset released after a rising edge; the registers (addr, data) written in order; CTRL
    // written with restart; the oscillator starts when the logic has left RESET.
    task automatic bring_up(int ctrl, int addrs[$], int datas[$]);
        u_m.hold_req = 1'b1;
        u_m.go = 1'b1;
        @(posedge clk);
        @(posedge clk);
        #1000000;                    // 1 ns after the edge
        rst_n = 1'b1;
        foreach (addrs[i]) reg_write(addrs[i], datas[i]);
        // CTRL with restart, taken at edge 0, where the oscillator starts
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = 4'(A_CTRL); reg_wdata = 16'(ctrl | 8);
        start_cfg = ctrl[0];
        u_m.pre_force = ctrl[0];     // start mode: the first injection's state forced at the start
        u_m.start_at_rise = 1'b1;
        @(posedge clk);
        #1000;
        reg_en = 1'b0; reg_we = 1'b0;
        if (u_m.frozen) fail("the oscillator did not start at the restart's edge");
        t_edge0 = u_m.t_start;
        k_edge0 = u_m.k_start;
        @(posedge clk);
        #500;
        if (mode == M_RESET) fail("the logic did not leave RESET one edge after the restart");
        $display("nepilo_model: oscillator started at %.3f ns (edge 0); mode %0d, band %0d, DAC %0d after edge 1",
                 t_edge0 * 1e9, mode, band, dac);
    endtask

    // Wait (model time) until cond holds or timeout; polled every 10 ns.
    task automatic wait_lock(real t_max, output bit ok);
        ok = 0;
        while (now() - t_edge0 < t_max) begin
            if (locked) begin ok = 1; break; end
            wait_s(10e-9);
        end
    endtask

    // Wait until the lock flag (with mode LOCKED) has stayed high for hold_s without a break,
    // starting the count again at each rise; at most +steady_max_us (600) of model time.
    // The lock detector's flag can fall again after its first rise, when the loop leaves a
    // stall of the GRO's carried quantisation (docs/failures/model-tdc-deadzone.md): the lock
    // figures and a case's next step are taken from a steady lock, and the figures below say
    // how often the flag rose (lock_rises) and when it rose for good.
    task automatic steady_lock(real hold_s);
        real t_end;
        t_end = now() + argr("steady_max_us", 600.0) * 1e-6;
        while (!(locked && mode == M_LOCKED && now() - t_lock_rise >= hold_s) && now() < t_end)
            wait_s(10e-9);
        if (!(locked && mode == M_LOCKED && now() - t_lock_rise >= hold_s) || dac_n == 0)
            fail($sformatf("no steady lock of %.1f us within %.1f us (the flag rose %0d times)",
                           hold_s * 1e6, argr("steady_max_us", 600.0), n_lock_rise));
        sayi("lock_rises", n_lock_rise);
    endtask

    task automatic lock_figures(real hold_s);
        real m, ph, sum;
        int n, n0;
        steady_lock(hold_s);
        m = dac_sum / real'(dac_n);
        sayi("model_band", int'(band));
        sayi("model_dac", int'($floor(m)));
        say("model_dac_frac", m - $floor(m));
        sayi("model_acc", int'($floor(m * 4096.0 + 0.5)));
        say("model_dac_avg_us", real'(dac_n) * TREF * 1e6);
        say("model_locked_us", (now() - t_lock_rise) * 1e6);
        n = u_m.edge_ph.size();
        n0 = (n > 20) ? n - 20 : 0;
        sum = 0.0;
        for (int i = n0; i < n; i++) sum += u_m.edge_ph[i];
        ph = sum / real'(n - n0);
        say("lock_point_ps", ph * 1e12);
        sayi("lock_half", u_m.lock_half);
        // the windows' mean difference in time over the same stretch (the loop drives the
        // mean of the TDC's counts P - F to zero; in time it may settle off zero)
        begin
            real sp, sf;
            int np;
            np = (u_m.wp_q.size() < u_m.wf_q.size()) ? u_m.wp_q.size() : u_m.wf_q.size();
            if (np > avg_n / 2) np = avg_n / 2;
            sp = 0.0; sf = 0.0;
            for (int i = 0; i < np; i++) begin
                sp += u_m.wp_q[u_m.wp_q.size() - 1 - i];
                sf += u_m.wf_q[u_m.wf_q.size() - 1 - i];
            end
            if (np > 0) say("model_pf_ps", (sp - sf) / real'(np) * 1e12);
        end
    endtask

    // the framing's figures: the logic's frame codes (FRAME register), its last sweep's map
    // (FRAME_MAP), STATUS's frame_fail, and the model's own set and rule's code at its last
    // injection (4a) and its lock state (4b); suffix names a second set (after a return)
    task automatic frame_figures(string suffix);
        int v;
        reg_read(A_FRAME, v);
        sayi({"frame_fp", suffix}, v & 15);
        sayi({"frame_ff", suffix}, (v >> 4) & 15);
        sayi({"frame_fail", suffix}, (v >> 8) & 1);
        reg_read(A_FMAP, v);
        sayi({"frame_map", suffix}, v);
        sayi({"model_frame_fp", suffix}, u_m.frame_mid);
        sayi({"model_frame_map", suffix}, u_m.frame_map);
        sayi({"lock_state", suffix}, u_m.lock_state);
        say({"frame_open_ps", suffix}, u_m.frame_open_t * 1e12);
        say({"frame_close_ps", suffix}, u_m.frame_close_t * 1e12);
        say({"frame_sample_ps", suffix}, u_m.frame_ts * 1e12);
        sayi({"model_frame_map_end", suffix}, frame_map_end);
        say({"frame_sample_end_ps", suffix}, frame_ts_end * 1e12);
        sayi({"frames", suffix}, n_frames);
        say({"frame_us", suffix}, frame_us);
        reg_read(A_FRAME, v);
        sayi({"frame_try", suffix}, (v >> 9) & 7);
        sayi({"frame_try_max", suffix}, frame_try_max);
        sayi({"frame_dac_first", suffix}, frame_dac_first);
        sayi({"frame_dac", suffix}, frame_dac);
        sayi({"frame_in_dac", suffix}, frame_in_dac);
        sayi({"frame_in_band", suffix}, frame_in_band);
    endtask

    task automatic search_figures();
        sayi("search_steps", search_b.size());
        sayi("searched_band", search_band);
        sayi("band_steps", band_steps);
        sayi("rail_searches", rail_searches);
        foreach (search_b[i]) begin
            sayi($sformatf("search_%02d_band", i), search_b[i]);
            say($sformatf("search_%02d_us", i), search_t[i] * 1e6);
        end
    endtask

    task automatic common_figures();
        sayi("inj_outside_p", u_m.inj_outside_p);
        sayi("windows_skipped", u_m.windows_skipped);
        sayi("injections", u_m.n_inj);
        sayi("windows", u_m.n_windows);
        say("model_t_us", (now() - t_edge0) * 1e6);
    endtask

    task automatic cold_bring_up();
        int a[$], d[$];
        a.push_back(A_PBAND);
        d.push_back(argi("start_band", 31));
        bring_up(0, a, d);
    endtask

    task automatic to_lock(real t_max);
        bit ok;
        wait_lock(t_max, ok);
        if (!ok) begin
            // what the bench's cold-start reader takes for a run that ended without the flag
            // (benches/model_params.py, no_lock_stop): cal_fail, STATUS[5] (with cal_fail,
            // every band too fast) and the lock flag's rises (0: it never rose)
            sayi("cal_fail_seen", int'(cal_fail));
            begin
                int v;
                reg_read(A_STATUS, v);
                sayi("cal_fast_seen", (v >> 5) & 1);
            end
            sayi("lock_rises_seen", n_lock_rise);
            begin
                int v;
                reg_read(A_STATUS, v);
                sayi("frame_fail_seen", (v >> 6) & 1);
            end
            sayi("frame_in_dac", frame_in_dac);
            sayi("frame_in_band", frame_in_band);
            search_figures();
            fail($sformatf("no lock within %.1f us (mode %0d, band %0d, DAC %0d)", t_max * 1e6, mode, band, dac));
        end
    endtask

    // ---- the specification's settling (measure.settling in the benches, same definition) ----
    // on st_t, st_ph (edge times and unwrapped phases); results in st_ok, st_ts, st_shift
    real st_t[$], st_ph[$];
    bit  st_ok;
    real st_ts, st_shift;
    task automatic settling(input real t_step, input real step, input int n_settled, input int n_before);
        real fin, lo, hi, ph_before, tol, e0, e1, x;
        int n, kb, k_last, nb;
        st_ok = 0; st_ts = 0.0; st_shift = 0.0;
        n = st_t.size();
        if (n < n_settled + 2) return;
        fin = 0.0; lo = 1e9; hi = -1e9;
        for (int i = n - n_settled; i < n; i++) begin
            fin += st_ph[i];
            if (st_ph[i] < lo) lo = st_ph[i];
            if (st_ph[i] > hi) hi = st_ph[i];
        end
        fin = fin / real'(n_settled);
        tol = 0.1 * (step < 0 ? -step : step);
        if (hi - lo > tol) return;                    // not settled by the end of the run
        kb = -1;
        for (int i = 0; i < n; i++) if (st_t[i] < t_step) kb = i;
        if (kb < 0) return;
        nb = (n_before < kb + 1) ? n_before : kb + 1;
        ph_before = 0.0;
        for (int i = kb - nb + 1; i <= kb; i++) ph_before += st_ph[i];
        ph_before = ph_before / real'(nb);
        st_shift = fin - ph_before;
        k_last = -1;
        for (int i = kb + 1; i < n; i++) begin
            real e;
            e = st_ph[i] - fin;
            if (e < 0) e = -e;
            if (e > tol) k_last = i;
        end
        if (k_last < 0) begin st_ok = 1; st_ts = 0.0; return; end
        if (k_last + 1 >= n) return;
        e0 = st_ph[k_last] - fin; if (e0 < 0) e0 = -e0;
        e1 = st_ph[k_last + 1] - fin; if (e1 < 0) e1 = -e1;
        x = (e0 != e1) ? (e0 - tol) / (e0 - e1) : 1.0;
        st_ts = st_t[k_last] + x * (st_t[k_last + 1] - st_t[k_last]) - t_step;
        st_ok = 1;
    endtask

    // ---- cases ----
    task automatic case_coldstart();
        cold_bring_up();
        to_lock(argr("max_us", 600.0) * 1e-6);
        say("coldstart_first_us", (t_lock_rise - t_edge0) * 1e6);
        begin
            int v;
            reg_read(11, v);
            sayi("search_cnt", v);
        end
        lock_figures(argr("hold_us", 300.0) * 1e-6);
        search_figures();       // at the end: band_steps and rail_searches over the whole case
        frame_figures("");
        // the cold start ends where the flag rose for good (the steady stretch's rise)
        say("coldstart_us", (t_lock_rise - t_edge0) * 1e6);
    endtask

    task automatic case_lockloss();
        int k_last, back;
        real t_last, t_back;
        bit ok;
        cold_bring_up();
        to_lock(argr("max_us", 600.0) * 1e-6);
        say("coldstart_first_us", (t_lock_rise - t_edge0) * 1e6);
        lock_figures(argr("hold_us", 20.0) * 1e-6);
        frame_figures("");
        // the next edge is already scheduled; the one after it does not come
        k_last = u_m.k_ref;
        back = argi("back_edges", 0);
        u_m.ref_stop_edge = k_last + 1;
        if (back > 0) u_m.ref_back_edge = k_last + back;
        t_last = u_m.ref_time(k_last);
        hold_seen = 0; tune_seen = 0;
        n_frames = 0;
        frame_try_max = 0; frame_dac_first = -1; frame_dac = -1;
        n_lock_fall = 0;
        while (n_lock_fall == 0 && now() < t_last + 2e-6) wait_s(1e-9);
        if (n_lock_fall == 0) fail("the lock flag did not fall within 2 us of the reference's last edge");
        say("lockloss_cycles", (t_lock_fall - t_last) / TREF);
        if (back > 0) begin
            t_back = u_m.ref_time(k_last + back);
            flag_in_hold = 0;
            watch_hold = 1;
            while (!(mode == M_LOCKED && locked) && now() < t_back + argr("max_us", 600.0) * 1e-6)
                wait_s(10e-9);
            watch_hold = 0;
            sayi("hold_seen", int'(hold_seen));
            sayi("tune_seen", int'(tune_seen));
            sayi("flag_in_hold", int'(flag_in_hold));
            if (!(mode == M_LOCKED && locked)) fail("no lock after the reference came back");
            say("relock_us", (t_lock_rise - t_back) * 1e6);
            // the reframe after the return; the lock state taken then (4b); the P windows after it
            frame_figures("_back");
            begin
                int o0;
                o0 = u_m.inj_outside_p;
                wait_s(argr("after_us", 20.0) * 1e-6);
                sayi("inj_outside_p_back", u_m.inj_outside_p - o0);
            end
        end
    endtask

    task automatic case_oscstop();
        real t_stop;
        cold_bring_up();
        to_lock(argr("max_us", 600.0) * 1e-6);
        say("coldstart_first_us", (t_lock_rise - t_edge0) * 1e6);
        lock_figures(argr("hold_us", 20.0) * 1e-6);
        t_stop = u_m.ref_time(u_m.k_ref) + 8e-9;
        u_m.osc_stop_t = t_stop;
        n_lock_fall = 0;
        while (n_lock_fall == 0 && now() < t_stop + 2e-6) wait_s(1e-9);
        sayi("osc_stop_fell", int'(n_lock_fall > 0));
        if (n_lock_fall > 0) say("osc_stop_cycles", (t_lock_fall - u_m.last_div_rise) / TREF);
        n_lock_rise = 0;
        while (now() < t_stop + argr("dead_us", 20.0) * 1e-6) wait_s(10e-9);
        sayi("osc_stop_rises", n_lock_rise);
        sayi("osc_stop_mode", int'(mode));
    endtask

    task automatic case_relock();
        real t_step, step;
        int k, win0;
        cold_bring_up();
        to_lock(argr("max_us", 600.0) * 1e-6);
        say("coldstart_first_us", (t_lock_rise - t_edge0) * 1e6);
        lock_figures(argr("hold_us", 20.0) * 1e-6);
        reg_read(A_LWIN, win0);
        reg_write(A_LWIN, argi("lock_win", 0));
        // the reference steps so that the first injection after it meets a phase error of
        // -0.22 output cycle (inside the lock range of +-1/4 cycle, the largest correction that
        // keeps this lock point), unless +step_ps gives the step
        step = argr("step_ps", (u_m.last_x + 0.22) * T0 * 1e12) * 1e-12;
        // at an edge whose period has sel = 1: with the divider-framed windows only the P
        // window of the step's period holds the injection's correction (an F period's window
        // does not, and the next P sees a tenth of it); sel now is the next edge's (k_ref)
        @(negedge clk);
        #1000;
        k = sel ? u_m.k_ref + 2 : u_m.k_ref + 1;
        u_m.ref_step = step;
        u_m.ref_step_edge = k;
        t_step = u_m.ref_time(k);
        say("relock_step_ps", step * 1e12);
        n_lock_fall = 0; n_lock_rise = 0; tune_seen = 0;
        while (n_lock_fall == 0 && now() < t_step + 2e-6) wait_s(10e-9);
        sayi("lock_fell", int'(n_lock_fall > 0));
        if (n_lock_fall > 0) say("lock_fall_ns", (t_lock_fall - t_step) * 1e9);
        reg_write(A_LWIN, win0);
        while (!(mode == M_LOCKED && locked) && now() < t_step + argr("max_us", 600.0) * 1e-6)
            wait_s(10e-9);
        sayi("tune_seen", int'(tune_seen));
        if (mode == M_LOCKED && locked) say("relock_us", (t_lock_rise - t_step) * 1e6);
    endtask

    task automatic case_step();
        int a[$], d[$];
        int step_edge, edges, k;
        real step, t_step, ts, shift, t_now;
        real rt[$], ph[$];
        bit ok;
        a = '{A_PBAND, A_PDAC, A_PFRAC, A_PFINE, A_GAIN, A_PFRAME};
        d = '{argi("band", 16), argi("dac", 128), argi("frac", 0), argi("fine", 0), argi("gain", GAIN_RESET),
              argi("fp", 2)};
        u_m.fine0 = argi("fine", 0);
        // start mode's frame code is taken as right for the state the run takes (a preset made
        // for it): unless +frame_code says otherwise, the chain's count is set at the first
        // injection (force_code, nepilo_model (4b)) so that the preset code is the framing
        // rule's code of those whose window holds it, the second latest of the run
        if (u_m.force_code < 0) u_m.force_code = argi("fp", 2);
        step_edge = argi("step_edge", 5);
        edges = argi("edges", 33);
        step = argr("step_ps", 31.25) * 1e-12;
        if (step_edge < 3 || edges < step_edge + 7) fail("+step_edge must be 3 or more and +edges at least step_edge + 7");
        u_m.log_edges = 1'b1;
        bring_up(1, a, d);
        u_m.ref_step = step;
        u_m.ref_step_edge = k_edge0 + step_edge;
        // wait for the last edge and the output crossing after it
        while (u_m.edge_t.size() == 0 || u_m.edge_t[u_m.edge_t.size() - 1] < u_m.ref_time(k_edge0 + edges - 1))
            wait_s(1e-9);
        // the edges from edge 0 on (the model logs every edge once the oscillator runs)
        for (int i = 0; i < u_m.edge_t.size(); i++)
            if (u_m.edge_t[i] >= t_edge0 - 1e-12 && rt.size() < edges) begin
                rt.push_back(u_m.edge_t[i]);
                ph.push_back(u_m.edge_ph[i]);
            end
        if (rt.size() != edges) fail($sformatf("%0d edges logged, not %0d", rt.size(), edges));
        // unwrap by whole output periods against the last edge, as measure.phase_at_ref
        for (int i = 0; i < edges; i++)
            ph[i] = ph[i] - T0 * $floor((ph[i] - ph[edges - 1]) / T0 + 0.5);
        for (int i = 0; i < edges; i++) begin
            say($sformatf("edge_%03d_t_ns", i), (rt[i] - t_edge0) * 1e9);
            say($sformatf("edge_%03d_phase_ps", i), ph[i] * 1e12);
        end
        t_step = u_m.ref_time(k_edge0 + step_edge) - step - TREF / 2.0;
        st_t = rt;
        st_ph = ph;
        settling(t_step, step, 5, 1);
        sayi("model_settled", int'(st_ok));
        if (st_ok) begin
            say("model_settle_ns", st_ts * 1e9);
            say("model_shift_ps", (st_shift + step) * 1e12);
        end
        sayi("lock_half", u_m.lock_half);
        frame_figures("");
    endtask

    // ---- reference periods whose output cycles are not 32 (a slipping tank) ----
    real slip_th_prev = -1.0;
    int  slip_periods = 0, slip_seen_periods = 0;
    always @(posedge clk) if (t_edge0 >= 0 && !u_m.frozen) begin
        if (slip_th_prev >= 0.0) begin
            slip_seen_periods++;
            if (longint'($floor(u_m.th)) - longint'($floor(slip_th_prev)) != 64'sd32) slip_periods++;
        end
        slip_th_prev = u_m.th;
    end

    task automatic case_slip();
        int a[$], d[$];
        real run;
        a = '{A_PBAND, A_PDAC, A_PFRAC, A_PFINE, A_GAIN, A_PFRAME};
        d = '{argi("band", 16), argi("dac", 128), argi("frac", 0), argi("fine", 0), argi("gain", GAIN_RESET),
              argi("fp", 2)};
        u_m.fine0 = argi("fine", 0);
        if (u_m.force_code < 0) u_m.force_code = argi("fp", 2);
        run = argr("run_us", 300.0) * 1e-6;
        u_m.log_edges = 1'b0;
        u_chk.win_check = 1'b0;     // the slipping tank's windows cross the reads: counted below
        bring_up(1, a, d);
        while (now() - t_edge0 < run) wait_s(100e-9);
        sayi("locked_seen", int'(locked_seen));
        sayi("lock_rises", n_lock_rise);
        sayi("slip_periods", slip_periods);
        sayi("slip_seen_periods", slip_seen_periods);
        sayi("final_mode", int'(mode));
        sayi("final_dac", int'(dac));
        sayi("win_open_reads", u_chk.win_open_reads);
    endtask

    task automatic check_reg(string what, int got, int want, inout int n, inout int bad);
        n++;
        if (got != want) begin
            bad++;
            $display("nepilo_model: register check failed: %s read %0d, expected %0d", what, got, want);
        end
    endtask

    task automatic case_regs();
        int n, bad, v, orig;
        int addrs[$] = '{A_PBAND, A_PDAC, A_PFRAC, A_PFINE, A_GAIN, A_LWIN, A_LCNT, 13, A_PFRAME};
        int masks[$] = '{'h1F, 'hFF, 'hFFF, 'hFF, 'hF, 'hFF, 'hFFFF, 'hFFFF, 'hF};
        int pats[$]  = '{'h5555, 'h2AAA};
        bit ok;
        n = 0; bad = 0;
        cold_bring_up();
        foreach (addrs[i]) begin
            reg_read(addrs[i], orig);
            foreach (pats[j]) begin
                int w;
                w = pats[j] & masks[i];
                if (addrs[i] == A_PFINE) w = w % 160;
                reg_write(addrs[i], w);
                reg_read(addrs[i], v);
                check_reg($sformatf("register %0d", addrs[i]), v, w, n, bad);
            end
            reg_write(addrs[i], orig);
            reg_read(addrs[i], v);
            check_reg($sformatf("register %0d restored", addrs[i]), v, orig, n, bad);
        end
        to_lock(argr("max_us", 600.0) * 1e-6);
        // SEARCH_CNT: the band search's count at the band it took, about the window (1024 on
        // frequency) within its tolerance
        reg_read(11, v);
        check_reg("SEARCH_CNT within 1024 +- 16", int'(v >= 1008 && v <= 1040), 1, n, bad);
        // read-only registers against the outputs, in the same cycle (STATUS.locked comes
        // through a synchroniser: a few cycles after the flag)
        repeat (8) @(posedge clk);
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b0; reg_addr = 4'(A_STATUS); #1000;
        check_reg("STATUS", int'(reg_rdata[4:0]), int'({cal_fail, locked, mode}), n, bad);
        check_reg("STATUS frame_fail", int'(reg_rdata[6]), int'(u_ctrl.fr_fail), n, bad);
        reg_addr = 4'(A_FRAME); #1000;
        check_reg("FRAME (fp, ff)", int'(reg_rdata[7:0]), int'({ff, fp}), n, bad);
        check_reg("ff = fp + 12", int'(ff), (int'(fp) + 12) % 16, n, bad);
        reg_addr = 4'(A_BAND); #1000;
        check_reg("BAND", int'(reg_rdata[4:0]), int'(band), n, bad);
        reg_addr = 4'(A_DAC); #1000;
        check_reg("DAC (acc[19:12])", int'(reg_rdata[7:0]), int'(u_ctrl.acc[19:12]), n, bad);
        reg_en = 1'b0;
        // CTRL.hold: HOLD, then back to TUNE and lock when cleared
        hold_seen = 0; tune_seen = 0;
        reg_write(A_CTRL, 4);
        repeat (4) @(posedge clk);
        #500;
        check_reg("mode with CTRL.hold", int'(mode), int'(M_HOLD), n, bad);
        reg_read(A_CTRL, v);
        check_reg("CTRL with hold", v & 15, 4, n, bad);
        reg_write(A_CTRL, 0);
        repeat (4) @(posedge clk);
        #500;
        check_reg("mode after hold cleared (TUNE)", int'(mode == M_TUNE || mode == M_LOCKED), 1, n, bad);
        wait_lock(now() - t_edge0 + 200e-6, ok);
        check_reg("lock after hold", int'(ok), 1, n, bad);
        // CTRL.inj_off
        reg_write(A_CTRL, 2);
        repeat (2) @(posedge clk);
        #500;
        check_reg("inj_en with CTRL.inj_off", int'(inj_en), 0, n, bad);
        reg_write(A_CTRL, 0);
        repeat (2) @(posedge clk);
        #500;
        check_reg("inj_en after inj_off cleared", int'(inj_en), 1, n, bad);
        // restart reads 0 (the write of restart itself is the bring-up's)
        reg_read(A_CTRL, v);
        check_reg("CTRL.restart reads 0", (v >> 3) & 1, 0, n, bad);
        sayi("reg_checks", n);
        sayi("reg_errors", bad);
    endtask

    // The settling measurement on a known signal (no model run): edges every 10 ns, the step at
    // t = 45 ns (before edge 5), phase 0 before it and +sig_step_ps * (1 - sig_ratio^(k-4)) from
    // edge 5 on (k the edge index), 33 edges. Prints meas_settled, meas_settle_ns, meas_shift_ps.
    task automatic case_measure();
        real step, a;
        step = argr("sig_step_ps", 31.25) * 1e-12;
        a = argr("sig_ratio", 0.5);
        st_t.delete(); st_ph.delete();
        for (int k = 0; k < 33; k++) begin
            st_t.push_back(2e-9 + real'(k) * TREF);
            st_ph.push_back(k < 5 ? 0.0 : step * (1.0 - a ** real'(k - 4)));
        end
        settling(2e-9 + 5.0 * TREF - TREF / 2.0, step, 5, 1);
        sayi("meas_settled", int'(st_ok));
        if (st_ok) begin
            say("meas_settle_ns", st_ts * 1e9);
            say("meas_shift_ps", st_shift * 1e12);
        end
    endtask

    task automatic case_calfail();
        real t_max;
        cold_bring_up();
        t_max = argr("max_us", 200.0) * 1e-6;
        tune_seen = 0; locked_seen = 0; inj_seen = 0;
        while (now() - t_edge0 < t_max) wait_s(100e-9);
        sayi("cal_fail", int'(cal_fail));
        begin
            int v;
            reg_read(A_STATUS, v);
            sayi("cal_fast", (v >> 5) & 1);
        end
        sayi("tune_seen", int'(tune_seen));
        sayi("locked_seen", int'(locked_seen));
        sayi("inj_seen", int'(inj_seen));
        sayi("final_band", int'(band));
        sayi("final_mode", int'(mode));
        sayi("frame_seen", int'(frame_seen));
        sayi("inj_end", int'(inj_en));
        begin
            int v;
            reg_read(A_STATUS, v);
            sayi("frame_fail", (v >> 6) & 1);
            reg_read(A_FMAP, v);
            sayi("frame_map", v);
            reg_read(A_FRAME, v);
            sayi("frame_try", (v >> 9) & 7);
        end
        sayi("frame_try_max", frame_try_max);
        sayi("frame_dac_first", frame_dac_first);
        sayi("frame_in_dac", frame_in_dac);
        sayi("frame_in_band", frame_in_band);
        search_figures();
    endtask

    // ---- main ----
    initial begin
        string pfile, cname, tfile, err;
        real p[string];
        if (!$value$plusargs("params=%s", pfile)) $fatal(1, "nepilo_model: no +params=FILE");
        if (!$value$plusargs("case=%s", cname)) $fatal(1, "nepilo_model: no +case=NAME");
        err = model_params::load(pfile, p);
        if (err != "") $fatal(1, "nepilo_model: %s", err);
        for (int k = 0; k < 32; k++) begin
            u_m.f_lo[k]  = p[$sformatf("f_lo_hz.%0d", k)];
            u_m.f_mid[k] = p[$sformatf("f_mid_hz.%0d", k)];
            u_m.f_hi[k]  = p[$sformatf("f_hi_hz.%0d", k)];
            for (int c = 0; c < 256; c++)
                u_m.f_code[k][c] = p.exists($sformatf("f_code_hz.%0d.%0d", k, c))
                                   ? p[$sformatf("f_code_hz.%0d.%0d", k, c)] : 0.0;
        end
        u_m.vtune_lo     = p["vtune_lo_v"];
        u_m.vtune_hi     = p["vtune_hi_v"];
        u_m.dac_tau      = p["dac_tau_s"];
        u_m.tdc_lsb      = p["tdc_lsb_s"];
        u_m.tdc_offset   = p["tdc_offset_s"];
        u_m.tdc_dith_frac = p["tdc_dith_frac"];
        u_m.det_offset   = p["det_offset_s"];
        u_m.win_extra    = p["win_extra_s"];
        u_m.inj_strength = p["inj_strength"];
        u_m.inj_curv     = p["inj_curv"];
        u_m.inj_pull     = p["inj_pull_hz"];
        u_m.inj_pull_f   = p["inj_pull_f_hz"];
        u_m.inj_pull_slope = p["inj_pull_slope"];
        u_m.inj_cmax_fast = p["inj_cmax_fast"];
        u_m.inj_cmax_slow = p["inj_cmax_slow"];
        u_m.inj_mem_gain = p["inj_mem_gain"];
        u_m.inj_mem_tau  = p["inj_mem_tau_s"];
        u_m.inj_mem_self = p["inj_mem_self"];
        u_m.drift_hz     = p["drift_hz"];
        u_m.drift_start  = p["drift_start_s"];
        u_m.drift_time   = p["drift_time_s"];
        u_m.t_inj        = p["t_inj_s"];
        u_m.inj_lead     = p["inj_lead_s"];
        u_m.win_aperture = p["win_aperture_s"];
        u_m.frame_open   = p["frame_open_s"];
        u_m.fs_delay     = p["fs_delay_s"];
        u_m.chain0       = argi("chain0", 0);
        u_m.force_state  = argi("lock_state", -1);
        u_m.force_code   = argi("frame_code", -1);
        u_m.force_state2 = argi("relock_state", -1);
        u_m.force_code2  = argi("reframe_code", -1);
        u_m.fs_stuck     = argi("fs_stuck", -1);
        u_m.align_first  = argi("align", 0) != 0;
        u_m.th0          = argr("phase0", 0.0);
        avg_n            = int'(argr("avg_us", 50.0) * 1e-6 / TREF);
        u_m.t_first      = argr("t_first_ns", 2.0) * 1e-9;
        if ($value$plusargs("trace=%s", tfile)) begin
            trace_fd = $fopen(tfile, "w");
            if (trace_fd == 0) $fatal(1, "nepilo_model: can't write the trace '%s'", tfile);
            $fwrite(trace_fd, "time_us,mode,band,dac,dac_mean,locked\n");
        end
        $display("nepilo_model: case %s, parameters %s", cname, pfile);
        if (cname == "coldstart")     case_coldstart();
        else if (cname == "lockloss") case_lockloss();
        else if (cname == "relock")   case_relock();
        else if (cname == "oscstop")  case_oscstop();
        else if (cname == "step")     case_step();
        else if (cname == "slip")     case_slip();
        else if (cname == "regs")     case_regs();
        else if (cname == "calfail")  case_calfail();
        else if (cname == "measure")  begin case_measure(); $finish; end
        else $fatal(1, "nepilo_model: unknown case '%s'", cname);
        common_figures();
        if (trace_fd != 0) $fclose(trace_fd);
        $display("nepilo_model: done");
        $finish;
    end
endmodule
