`timescale 1ps/1ps
// tb_ctrl: self-checking unit bench of nepilo_ctrl (Icarus).
//
// A behavioural GRO and edge generator close the loop around the logic: just after each
// rising clk edge the bench captures sel and inj_en as edge_gen and inj_pulse would, and
// later in that period it advances the GRO's fine count by CNT_P (a post-injection window:
// sel and inj_en both 1 at arming) or CNT_F (any other window). The count goes out on tdc_q
// and tdc_p through the ten ring states, typed here from the architecture page.
//
// Cases: TDC decode of every state and count (and every invalid pattern); the modulo-160 wrap;
// the correlator's sign (a slow oscillator, P < F, raises the code; a fast one lowers it), with
// the exact accumulator value; the sigma-delta's mean over 4096 cycles, alone and through the
// top; accumulator saturation at both ends; sel and inj_en timing and the window tags; an
// invalid TDC pattern; outputs known and equal to the presets in reset.
// Ends with "N passed, N failed"; exits non-zero on any failure.
module tb_ctrl;
    localparam int TCLK = 10000;   // 100 MHz, in ps

    // ---- DUT ----
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  tdc_q;
    logic [4:0]  tdc_p;
    logic [4:0]  preset_band = 5'd0;
    logic [19:0] preset_acc = 20'd0;
    logic [7:0]  preset_fine = 8'd0;
    logic [3:0]  gain = 4'd8;
    wire  [4:0]  band;
    wire  [7:0]  dac;
    wire         sel, inj_en;

    nepilo_ctrl u (
        .clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .tdc_p(tdc_p),
        .preset_band(preset_band), .preset_acc(preset_acc), .preset_fine(preset_fine),
        .gain(gain), .band(band), .dac(dac), .sel(sel), .inj_en(inj_en));

    always #(TCLK/2) clk = ~clk;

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

    always begin
        @(posedge clk);
        #600;                                  // edge_gen's arm, one clk1.6 cycle later
        cap_sel = sel;
        cap_inj = inj_en;
        #2400;                                 // the window is over by now
        gro_fine = (gro_fine + ((cap_sel && cap_inj) ? cnt_p : cnt_f)) % 160;
        // the tag the logic registered for this window must be what edge_gen captured
        if (rst_n) begin
            n_tag++;
            if (u.win_sel_r !== cap_sel || u.win_inj_r !== cap_inj) n_tag_bad++;
        end
    end

    // ---- monitors: sel and inj_en change only at falling clk edges, sel toggles each period ----
    time t_neg = 0;
    int  n_launch_bad = 0, n_toggle_bad = 0, n_neg = 0;
    always @(negedge clk) t_neg = $time;
    always @(sel or inj_en) if (rst_n === 1'b1 && $time > 0)
        if (!(clk === 1'b0 && $time == t_neg)) n_launch_bad++;
    always @(negedge clk) begin : toggle_mon
        logic s0;
        s0 = sel;
        #1;
        if (rst_n === 1'b1) begin
            n_neg++;
            if (sel !== ~s0) n_toggle_bad++;
        end
    end

    // ---- pair monitor: every accumulator step has the expected e ----
    int  n_stb = 0, n_e_bad = 0, edge_no = 0, first_stb_edge = -1;
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            edge_no++;
            if (u.e_stb === 1'b1) begin
                n_stb++;
                if (first_stb_edge < 0) first_stb_edge = edge_no;
                if (u.e !== 9'(cnt_p - cnt_f)) n_e_bad++;
            end
        end else edge_no = 0;
    end

    // ---- helpers ----
    // Assert reset mid-period, load presets and the GRO state, release just after a rising
    // edge (edge 0); edge_no counts the active edges after it.
    task automatic start(input logic [4:0] b, input logic [19:0] a, input int f, input int g,
                         input int cp, input int cf);
        @(negedge clk);
        #1000;
        rst_n = 1'b0;
        preset_band = b;
        preset_acc  = a;
        preset_fine = 8'(f);
        gain        = 4'(g);
        cnt_p       = cp;
        cnt_f       = cf;
        garble      = 0;
        @(posedge clk);
        #4000;                                 // after this period's GRO step
        gro_fine    = f;                       // the GRO's state when window 0 opens
        @(posedge clk);                        // edge 0: arms window 0, still in reset
        #100;
        rst_n = 1'b1;
        n_stb = 0; n_e_bad = 0; first_stb_edge = -1;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #1000;
    endtask

    // expected acc after n pair steps of -(e << g) from a, with saturation
    function automatic longint acc_after(input longint a, input int n, input int e, input int g);
        longint v = a;
        for (int i = 0; i < n; i++) begin
            v = v - (longint'(e) <<< g);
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
        preset_band = 5'd19;
        preset_acc  = 20'hA5_3C1;
        preset_fine = 8'd77;
        force tdc_q = 4'bxxxx;
        force tdc_p = 5'bxxxxx;
        #1;
        check(!$isunknown({band, dac, sel, inj_en}), "reset at time 0: an output is unknown");
        check(band == 5'd19 && dac == 8'hA5 && sel == 1'b0 && inj_en == 1'b0,
              "reset at time 0: outputs are not the presets / 0");
        repeat (3) @(posedge clk);
        #3000;
        check(!$isunknown({band, dac, sel, inj_en}) && band == 5'd19 && dac == 8'hA5 &&
              sel == 1'b0 && inj_en == 1'b0, "reset held over clock edges: outputs moved");
        release tdc_q;
        release tdc_p;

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
        check(first_stb_edge == 3, $sformatf("first pair step at edge %0d, expected 3", first_stb_edge));
        check(n_tag > 0 && n_tag_bad == 0, "window tags differ from the sel/inj_en edge_gen captured");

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

        // ===== invalid TDC pattern: fine held, window dropped, the next one too =====
        // one invalid read at a post-injection window (edge 10), one at a free window (edge 21)
        start(5'd7, {8'd100, 12'd0}, 0, 8, 36, 38);
        cycles(9);
        @(negedge clk);
        garble = 1;                            // held over rising edge 10
        fp_before = u.u_corr.fine_prev_r;
        @(negedge clk);
        garble = 0;
        check(u.u_corr.fine_prev_r == fp_before, "invalid pattern at edge 10: fine not held");
        cycles(10);
        @(negedge clk);
        garble = 1;                            // held over rising edge 21
        fp_before = u.u_corr.fine_prev_r;
        @(negedge clk);
        garble = 0;
        check(u.u_corr.fine_prev_r == fp_before, "invalid pattern at edge 21: fine not held");
        cycles(9);
        check(n_e_bad == 0, "invalid pattern: a pair step with the wrong e");
        check(u.acc == 20'(acc_after({8'd100, 12'd0}, n_stb, -2, 8)), "invalid pattern: acc wrong");
        // steps at edges 3, 5, .. 29 (14) less 11 (its P at 10 is invalid), 21 (invalid F) and
        // 23 (its P, read at 22, spans two windows and is dropped)
        check(n_stb == 11, $sformatf("invalid pattern: %0d steps in 30 edges, expected 11", n_stb));

        // ===== injection off (the sequencer's band search): no window is used, acc holds =====
        start(5'd7, {8'd100, 12'd0}, 0, 8, 36, 38);
        force u.inj_req = 1'b0;
        cycles(20);
        check(inj_en === 1'b0, "inj_req = 0: inj_en not 0");
        check(n_stb == 0 && u.acc == {8'd100, 12'd0}, "injection off: the accumulator stepped");
        release u.inj_req;
        cycles(6);
        check(n_stb >= 1 && n_e_bad == 0, "injection back on: no step or a wrong step");

        // ===== sel and inj_en timing, over all the runs since the last start =====
        check(n_launch_bad == 0, "sel/inj_en changed away from a falling clk edge");
        check(n_neg > 0 && n_toggle_bad == 0, "sel did not toggle at a falling edge");
        check(inj_en === 1'b1, "inj_en not 1 after reset");
        check(n_tag_bad == 0, "window tags differ from what edge_gen captured");

        // ===== asynchronous reset assert mid-period returns the presets at once =====
        @(negedge clk);
        #1234;
        preset_acc = 20'h3C_000;
        rst_n = 1'b0;
        #1;
        check(dac == 8'h3C && band == 5'd7 && sel == 1'b0 && inj_en == 1'b0,
              "asynchronous reset: outputs not at presets / 0 at once");

        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_ctrl: %0d checks failed", n_fail);
        $finish;
    end

    initial begin
        #(TCLK * 200000);
        $display("tb_ctrl: timeout");
        $fatal(1, "tb_ctrl: timeout");
    end
endmodule
