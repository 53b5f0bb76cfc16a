`timescale 1ps/1ps
// tb_reset: the reset test of the logic (Icarus): nepilo_ctrl from power-up through reset
// release, every output bit and every flip-flop checked for x or z.
//
// Two instances: the default configuration (RST_START = 0: BAND, the band search, then TUNE)
// and start mode (RST_START = 1, other reset values, as the co-simulation wrapper sets them).
// Power-up: every input driven from time 0 (the register port idle, the TDC inputs stepping
// through valid ring states, once a period), clk (100 MHz) and div_clk running (the default
// instance's from a band table, 3.47 GHz at band 0 and 16.5 MHz lower a band, plus 0.3 MHz a
// DAC code from mid code, so that its band search and the DAC search after it end in FRAME,
// then TUNE; the start-mode instance's 100.4 MHz), each at its own phase, the framing sample fs
// of each instance from its own frame code (1 for codes 3 to 6, set 0.3 ns after each rising
// clk edge (the pulse at the edge) from the code shown before it, 0 from time 0; the default
// instance's 0 while its DAC code is c0, the code its DAC search took, read from its accumulator
// when its FRAME starts), so that the default instance's framing finds no set at c0 and code 5 (the second
// latest of 3..6) at its first retry (DAC code c0 - 16), rst_n low from time 0, released 100 ps
// after the 10th rising clk edge (as the level above releases it, synchronous to clk). No
// flip-flop is given a value by the bench.
// After the release the outputs band, dac, sel, inj_en, locked, cal_fail, mode, fp, ff, dith and reg_rdata at
// every address (0 to 15, stepped on reg_addr, which the read is combinational of), and every
// flip-flop of both instances (the list ff_list.svh, which benches/reset_bench.py writes from
// the synthesised netlist, compiled in with FF_LIST), are checked for x or z at 19 points: just
// after the release, after 1, 2, 3, 5, 10, 30, 100, 600 and 2000 periods (band search running),
// after 8000 (the default instance's DAC search running: not there stops the bench with an
// error), 80 periods into the default instance's FRAME (after its band search and DAC search),
// 400 periods into it (its first retry, the DAC at code c0 - 16: not there stops the bench with
// an error), after 17000 and 17500 (tuning, after the searches and the framing), in HOLD
// (CTRL.hold written once, both instances in HOLD 20 periods later), after HOLD (hold cleared,
// back in TUNE after STEADY periods), once more 100 periods on, and 30 ns before the end. Not reaching HOLD stops the
// bench with an error (no figure); not leaving it is printed. Unknown state that no output
// shows yet (a counter that acts only in HOLD, say) is seen in its flip-flop.
// A third instance (u_c, the default configuration) has its own reset and no clock edge at all:
// its rst_n falls at 1 ns, and at 2 ns its outputs and flip-flops are checked (one more point,
// 20 in all): an asynchronous reset must set every flip-flop at once, so one without a reset
// shows there even when a clock edge in reset would load it with a known value.
// Prints one line per point with unknown bits (and each unknown flip-flop), then
// `unknown_bits = N`, N the number of unknown output and flip-flop bits seen over all points and
// both instances (each bit counted at each point where it is unknown), `reset_points = P`
// (points checked) and `flip_flop_bits = F` (flip-flop bits checked at each point, 0 without
// FF_LIST). Finishes normally (exit 0) whenever it ran; the script benches/reset_bench.py makes
// the figure of it.
module tb_reset;
    localparam int TCLK = 10000;

    logic        clk = 1'b0;
    logic        div_clk = 1'b0;     // start-mode instance: 100.4 MHz
    logic        div_a = 1'b0;       // default instance: from its band
    logic        rst_n = 1'b0;
    logic [3:0]  tdc_q = 4'd0;
    logic [4:0]  tdc_p = 5'b01011;     // ring state 0 (s0..s4 = 11010), p[i] = s_i
    logic        reg_en = 1'b0, reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;

    always #(TCLK/2) clk = ~clk;
    initial begin
        #3317;
        forever #4980 div_clk = ~div_clk;
    end
    // the default instance's oscillator / 32: 3.47 GHz at band 0, 16.5 MHz lower a band, 0.3 MHz
    // a DAC code from mid code (before the release, with the outputs at their reset values)
    wire [4:0] band_a;
    wire [7:0] dac_a;
    initial begin
        #2711;
        forever begin
            #(longint'(0.5e12 * 32.0 / (3.47e9 - 16.5e6 * real'(band_a)
                                        + 0.3e6 * (real'(dac_a) - 128.0))));
            div_a = ~div_a;
        end
    end

    // TDC inputs: a valid state, moved once a period mid-way (as the GRO's held nodes)
    logic [4:0] ring [10] = '{5'b01011, 5'b01001, 5'b01101, 5'b00101, 5'b10101,
                              5'b10100, 5'b10110, 5'b10010, 5'b11010, 5'b01010};
    int fine = 0;
    always begin
        @(posedge clk);
        #3000;
        fine = (fine + 37) % 160;
        tdc_q = 4'(fine / 10);
        tdc_p = ring[fine % 10];
    end

    wire [15:0] rd_a, rd_b;
    wire [4:0]  band_b;
    wire [7:0]  dac_b;
    wire        sel_a, sel_b, inj_a, inj_b, lk_a, lk_b, cf_a, cf_b;
    wire [2:0]  mode_b;
    wire [3:0]  fp_a, fp_b, ff_a, ff_b;
    wire        dith_a, dith_b;
    logic       fs_a = 1'b0, fs_b = 1'b0;
    // the framing sample: codes 3 to 6 hold the pulse; one period late, as the block; the
    // default instance's tank not locked at c0, its DAC code when FRAME starts (-1 before)
    logic [3:0] fpl_a = 4'd0, fpl_b = 4'd0;
    int         c0_a = -1;
    wire [2:0]  mode_a;
    always @(posedge clk) if (mode_a === 3'd5 && c0_a < 0) c0_a = int'(u_a.acc[19:12]);
    always @(negedge clk) begin
        fpl_a = fp_a;
        fpl_b = fp_b;
    end
    always begin
        logic [3:0] ca, cb;
        @(posedge clk);
        ca = fpl_a;
        cb = fpl_b;
        #300;
        fs_a = (ca >= 4'd3 && ca <= 4'd6) && c0_a >= 0 && int'(dac_a) != c0_a;   // not at c0
        fs_b = (cb >= 4'd3 && cb <= 4'd6);
    end

    nepilo_ctrl u_a (
        .clk(clk), .rst_n(rst_n), .div_clk(div_a), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(fs_a),
        .fp(fp_a), .ff(ff_a), .dith(dith_a),
        .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(rd_a), .band(band_a), .dac(dac_a), .sel(sel_a), .inj_en(inj_a),
        .locked(lk_a), .cal_fail(cf_a), .mode(mode_a));

    nepilo_ctrl #(.RST_BAND(5'd11), .RST_ACC(20'h6B123), .RST_FINE(8'd0), .RST_GAIN(8'h74),
                  .RST_START(1'b1)) u_b (
        .clk(clk), .rst_n(rst_n), .div_clk(div_clk), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(fs_b),
        .fp(fp_b), .ff(ff_b), .dith(dith_b),
        .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(rd_b), .band(band_b), .dac(dac_b), .sel(sel_b), .inj_en(inj_b),
        .locked(lk_b), .cal_fail(cf_b), .mode(mode_b));

    function automatic int n_unknown(input logic [63:0] v, input int w);
        int n = 0;
        for (int i = 0; i < w; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    int unknown_bits = 0, points = 0, ff_bits = 0;

`ifdef FF_LIST
    `include "ff_list.svh"
`else
    task automatic ff_check(output int n, output int bits);
        n = 0;
        bits = 0;
    endtask
    task automatic ff_check_c(output int n, output int bits);
        n = 0;
        bits = 0;
    endtask
`endif

    // ---- u_c: reset asserted with no clock edge ----
    logic        rst_c = 1'b1;
    wire  [15:0] rd_c;
    wire  [4:0]  band_c;
    wire  [7:0]  dac_c;
    wire         sel_c, inj_c, lk_c, cf_c;
    wire  [2:0]  mode_c;
    wire  [3:0]  fp_c, ff_c;
    wire         dith_c;
    nepilo_ctrl u_c (
        .clk(1'b0), .rst_n(rst_c), .div_clk(1'b0), .tdc_q(tdc_q), .tdc_p(tdc_p), .fs(1'b0),
        .fp(fp_c), .ff(ff_c), .dith(dith_c),
        .reg_en(1'b0), .reg_we(1'b0), .reg_addr(reg_addr), .reg_wdata(16'd0),
        .reg_rdata(rd_c), .band(band_c), .dac(dac_c), .sel(sel_c), .inj_en(inj_c),
        .locked(lk_c), .cal_fail(cf_c), .mode(mode_c));
    int ff_bits_c = 0;
    initial begin
        int n, nf;
        #1000 rst_c = 1'b0;
        #1000;
        n = n_unknown({27'd0, band_c}, 5) + n_unknown({24'd0, dac_c}, 8)
            + n_unknown({28'd0, sel_c, inj_c, lk_c, cf_c}, 4) + n_unknown({29'd0, mode_c}, 3)
            + n_unknown({16'd0, rd_c}, 16) + n_unknown({55'd0, fp_c, ff_c, dith_c}, 9);
        ff_check_c(nf, ff_bits_c);
        n += nf;
        points++;
        unknown_bits += n;
        if (n != 0) $display("reset point reset asserted, no clock edge (u_c): %0d unknown output and flip-flop bits", n);
    end

    task automatic check_point(input string at);
        int n = 0;
        n += n_unknown({27'd0, band_a}, 5) + n_unknown({24'd0, dac_a}, 8);
        n += n_unknown({28'd0, sel_a, inj_a, lk_a, cf_a}, 4) + n_unknown({29'd0, mode_a}, 3);
        n += n_unknown({27'd0, band_b}, 5) + n_unknown({24'd0, dac_b}, 8);
        n += n_unknown({46'd0, fp_a, ff_a, fp_b, ff_b, dith_a, dith_b}, 18);
        n += n_unknown({28'd0, sel_b, inj_b, lk_b, cf_b}, 4) + n_unknown({29'd0, mode_b}, 3);
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #1;
            n += n_unknown({16'd0, rd_a}, 16) + n_unknown({16'd0, rd_b}, 16);
        end
        reg_addr = 4'd0;
        begin
            int nf;
            ff_check(nf, ff_bits);
            n += nf;
        end
        points++;
        unknown_bits += n;
        if (n != 0)
            $display("reset point %s: %0d unknown output and flip-flop bits (mode %b/%b, band %b/%b, dac %b/%b, sel %b%b inj %b%b locked %b%b cal_fail %b%b)",
                     at, n, mode_a, mode_b, band_a, band_b, dac_a, dac_b, sel_a, sel_b,
                     inj_a, inj_b, lk_a, lk_b, cf_a, cf_b);
    endtask

    int after [12] = '{1, 2, 3, 5, 10, 30, 100, 600, 2000, 8000, 17000, 17500};

    // register port write at a rising edge (both instances share the port)
    task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        reg_en = 1'b1; reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(posedge clk);
        #100;
        reg_en = 1'b0; reg_we = 1'b0; reg_wdata = 16'd0;
    endtask

    initial begin
        repeat (10) @(posedge clk);
        #100;
        rst_n = 1'b1;
        check_point("release");
        foreach (after[i]) begin
            int np;
            np = after[i] - ((i == 0) ? 0 : after[i-1]);
            if (after[i] == 17000) begin
                // the default instance's FRAME (after its band search and DAC search): a point 80
                // periods in
                while (mode_a !== 3'd5 && np > 100) begin
                    @(posedge clk);
                    np--;
                end
                if (mode_a !== 3'd5) $fatal(1, "reset bench: the default instance never entered FRAME");
                repeat (80) @(posedge clk);
                np -= 80;
                #2000;
                check_point($sformatf("FRAME (default instance, %0d periods, DAC code %0d)", 17000 - np, c0_a));
                // its first retry: no set at c0, the DAC at code c0 - 16
                repeat (320) @(posedge clk);
                np -= 320;
                #2000;
                if (mode_a !== 3'd5 || u_a.u_fr.try_n !== 3'd1 || int'(dac_a) != c0_a - 16)
                    $fatal(1, "reset bench: the default instance's framing not at its first retry (mode %0d, DAC %0d, c0 %0d)",
                           mode_a, dac_a, c0_a);
                check_point($sformatf("FRAME retry at DAC code %0d (default instance, %0d periods)", c0_a - 16, 17000 - np));
            end
            repeat (np) @(posedge clk);
            #2000;
            if (after[i] == 8000 && (mode_a !== 3'd1 || u_a.u_bs.dph !== 1'b1))
                $fatal(1, "reset bench: the default instance not in its DAC search after 8000 periods (mode %0d)", mode_a);
            check_point($sformatf("%0d periods", after[i]));
        end
        // HOLD once: CTRL.hold (start stays as each instance left RESET; it acts only there)
        reg_write(4'd0, 16'h0004);
        repeat (20) @(posedge clk);
        #2000;
        if (mode_a !== 3'd4 || mode_b !== 3'd4)
            $fatal(1, "reset bench: not in HOLD after CTRL.hold (modes %0d, %0d)", mode_a, mode_b);
        check_point("HOLD");
        reg_write(4'd0, 16'h0000);
        repeat (100) @(posedge clk);
        #2000;
        if (mode_a === 3'd4 || mode_b === 3'd4)
            $display("reset bench: still in HOLD 100 periods after hold cleared (modes %0d, %0d)", mode_a, mode_b);
        check_point("after HOLD");
        repeat (100) @(posedge clk);
        #2000;
        check_point("100 periods after HOLD");
        repeat (20) @(posedge clk);
        #(TCLK - 3000);
        check_point("end");
        $display("modes at the end: %0d (default), %0d (start mode)", mode_a, mode_b);
        $display("frame codes at the end: fp %0d ff %0d (default), fp %0d ff %0d (start mode)", fp_a, ff_a, fp_b, ff_b);
        $display("reset_points = %0d", points);
        $display("flip_flop_bits = %0d", (ff_bits_c > 0) ? ff_bits : 0);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end
endmodule
