// framing: the sequencer's FRAME mode: finds the post-injection frame code fp of the
// divider-framed edge generator (circuits/edge_gen_div.spice) whose window holds the injection
// with the most margin, from the block's framing sample fs.
//
// What it works from (edge_gen_div's header): for each 4-bit code X the block's window opens in
// a fixed clk1.6 cycle of the divider's count (625 ps cycles, 16 of them per 10 ns reference
// period on frequency) and lasts three cycles; code X + 1 opens one cycle later. fs is win
// (with sel = 1, the post-injection window at code fp) sampled at the injection pulse and held
// until the next pulse. With the oscillator injection-locked, the codes whose window holds the
// sample are three consecutive ones, mod 16, or four when the sample falls within about 50 ps
// (the window's extra width e) after an opening; the middle one of three (of four, either inner
// one) opens at least 625 + e ps before the sample and closes at least 625 ps after it.
//
// Timing of fs: it changes at the pulse plus the sampler's delay, 1.64 + 0.09 ns (fast), 1.93 +
// 0.12 ns (tt) to 2.30 + 0.23 ns (slow) after the rising reference edge (inj_pulse's delay and
// edge_gen_div's fs_delay), and holds for the 10 ns to the next pulse; it is read here at the
// rising clk edge (7.4 ns or more after its change, 1.7 ns or more before the next one), with no
// synchroniser: a timing rule, as for the TDC's outputs. A read at edge k is the
// pulse of period k - 1.
//
// Decision. At each code: the code is set (fp) at a rising edge k; the reads at edges k + 1
// and k + 2 are discarded (SETTLE = 2): the read at k + 1 is the pulse of period k, whose window
// may have been decoded with the old code (fp changes about 40 ps after edge k, and the block's
// pair register, loaded up to two clk1.6 cycles before a window's sampling edge, can load before
// it); the read at k + 2 is the first whole period with the new code, and it is discarded too,
// one period of margin for the sampler's first pulse on the new code. Then N = 8 reads (edges
// k + 3 .. k + 10); the code holds the sample when more than half of them (5 or more of 8) read
// fs = 1. With the tank injection-locked fs does not change from period to period but at a code
// whose window edge lies within the pulse's jitter of the sample (the outer codes of four); the
// majority takes whichever the edge gives more often. So each code takes SETTLE + N = 10
// periods.
// Sweep: codes 0 to 15 in order (160 periods), after START = 16 periods from the mode's entry
// (the injection, off in BAND, is on from the first FRAME period: sixteen pulses at an
// injection strength of 0.83 to 0.9 (osc_core's injection sweep, the model) leave (1 - 0.83)^16,
// below 1e-12, of the first pulse's phase error, so the tank sits at its lock point, off it only
// by the steady error of its frequency offset; and the block's pair registers and r1..r4 are
// flushed within eight clk1.6 cycles). The set of codes that held the sample qualifies when it has 3 or 4 codes and
// they are consecutive mod 16 (wrap-around allowed: one rising edge around the circle of 16
// bits). With a the first code of the run (the code that held, whose code - 1 did not): fp =
// a + 1 mod 16, the middle of three and the lower inner one of four (the inner one whose window
// opened earlier: it closes 625 + e ps or more after the sample, against 300 ps (opening) and
// 700 ps (closing, from the injection instant) that the block's header requires).
// Resolution: one code is one clk1.6 cycle, 625 ps; the choice is the middle code of the run, so
// the sample lies 625 + e to 1250 + e ps after its window's opening and 625 to 1250 ps before
// its close (the block's header).
// Open question for the loop (the trim deck on edge_gen_div, benches/trim_div.sp, by hand,
// docs/failures/trim-edge_gen_div.md): with the middle code the post window closes 381 to
// 917 ps after the pulse, on a clk1.6 edge that the divider still displaces by up to 12 ps
// while the tank recovers, and at the detector's zero the tank ran up to 0.136 ps a cycle off
// 312.5 ps (tt, one of four lock states); with the latest code of the run (a + 2 of three)
// the window closes past that transient and the error was +0.032 and +0.013 ps in the two
// states run.
// Its margin for the framing sample in every state is not yet known, so the rule stays a + 1
// until the windows are framed this way in the loop.
// No qualifying set (no code held, or the codes that held are not one run, or more than four,
// or fewer than three) at the DAC code in use: the retry below; when no try qualifies, fail = 1,
// the code shows 15 (the last tried), and the block stays idle (the sequencer keeps FRAME with
// injection off) until en falls, as band_search does.
// Retry at other DAC codes. The loop is off in FRAME, so the tank is injection-locked only when
// its frequency with the injection's pull lies within the lock range of 3.2 GHz (about 22 MHz at
// an injection strength of 0.9, below). The band search, made with injection off, leaves the
// band's mid-code frequency within about 8.5 MHz (half a band step) of 3.2 GHz; the pull with
// injection on (15 MHz or more, of either sign: not known to the logic) can put the mid code
// outside the lock range, and then no code holds the sample. So when the sweep at the code in use
// (try 0) finds no qualifying set, the block moves the DAC and sweeps again, at the quarter points
// and then at the two ends of the range, in a fixed order: try 1 code 64, try 2 code 192, try 3
// code 0, try 4 code 255 (dac_ld for one cycle with dac_code: nepilo_ctrl sets acc to
// dac_code << 12). The nearer codes first (a quarter of the range moves a band's frequency by
// about 9 MHz, the ends by about 15 below and 20 MHz above the mid code's; with the lock range
// of about 22 MHz the five codes cover a pull of up to about 35 MHz either way when the band's
// mid code is near 3.2 GHz, less its offset otherwise); of each pair the slower code first (the
// DAC's frequency rises with its code; the injection's pull in the model's rail case is upward,
// so the slower code is the likelier of the two). A code that qualifies ends the framing there:
// the DAC stays at that code (acc = code << 12) and TUNE starts from it, so the tank stays
// locked into tuning. Before each
// retry's sweep the block waits DAC_WAIT periods (512: 6.25 time constants of the DAC's RC
// filter, 0.82 us, as band_search's DAC_WAIT) with the injection on, so the tank settles and
// locks at the new code before its codes are read. A retry always sweeps all sixteen codes (no
// keep check). After a failure the DAC stays at the last code tried (255). A search restarted
// (en low, then high: a lost reference in FRAME) begins again at try 0, at the DAC code then in
// use.
// wait_dac (taken when a search starts, with keep): the first wait is DAC_WAIT periods instead of
// START: the sequencer sets it when the DAC code has just been moved at the mode's entry (the
// rail step's band step with acc back at mid code), so the keep check reads the codes with the
// tank settled at the code where tuning restarts.
// try: the try in progress or last made (0 at the code in use at the mode's entry, 1..4 the
// retries above; FRAME[11:9]).
// Reframe (keep = 1 when the mode is entered, the sequencer's rule after a loss or a rail step):
// the code in use is checked first: fp - 2, fp - 1, fp, fp + 1 and fp + 2 in that order, SETTLE + N
// periods each. fp is kept when fp - 1, fp and fp + 1 hold the sample and fp - 2 and fp + 2 do not
// both hold it: the five codes read 01110, 11110 or 01111, i.e. fp is the middle code of a set of
// three or an inner code of a set of four, as far as five codes show (at least one cycle of margin
// on both sides, the same as the sweep's choice; of four it may be the upper inner one, which the
// header of edge_gen_div allows as well). Kept: 50 periods after START. At the first of fp - 1, fp,
// fp + 1 that does not hold, or with all five held, the full sweep above runs. A kept code leaves
// map as it was.
// Time: START + 16 (SETTLE + N) = 176 periods (1.76 us) for a sweep; a reframe that keeps its
// code START + 5 (SETTLE + N) = 66 periods, one that does not at most 66 + 160 (plus the
// edges that enter and leave the mode: 178 and 68 in the unit bench); each retry DAC_WAIT + 160
// = 672 periods more (6.72 us; a failure after all four retries: 176 + 4 x 672 = 2864 periods,
// 28.6 us, from a band search); with wait_dac, DAC_WAIT - START = 496 periods more at the start.
// The tank must be injection-locked while the codes are read: the loop is off, so at the DAC
// code of the try its frequency (with the injection's pull) must lie within about 0.9 x 1/4
// output cycle a period (22 MHz) of 3.2 GHz; otherwise the sample slips from period to period
// and no set qualifies at that code (the next try).
//
// en: 1 while the sequencer is in FRAME; a 0 for one cycle or more stops and clears the search
// (fp keeps its value), and a rising en starts a new one. init: 1 in RESET (the code is the
// register preset then, held when RESET is left). done: a code was found (held while en stays
// 1). map: bit c set when code c held the sample in the last full sweep (0 before one; the last
// try's sweep).
// M: ff = fp + M mod 16 (nepilo_ctrl); it must be even (edge_gen_div's header: with M odd the two
// windows open on clk1.6 edges of opposite parity, which differ by 0.6 to 0.8 ps): an odd M
// stops the elaboration.
`default_nettype none

module framing #(
    parameter int M      = 10,  // free code ff = fp + M mod 16 (even)
    parameter int START  = 16,  // periods from the mode's entry to the first code
    parameter int SETTLE = 2,   // reads discarded after each code change
    parameter int N      = 8,   // reads of fs taken at each code
    parameter int DAC_WAIT = 512 // periods at a new DAC code before its codes are read
) (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        init,     // RESET: the code follows the preset
    input  wire logic  [3:0] preset,
    input  wire logic        en,
    input  wire logic        keep,     // taken when a search starts: check the code in use first
    input  wire logic        wait_dac, // taken when a search starts: first wait DAC_WAIT, not START
    input  wire logic        fs,
    output logic       [3:0] fp,
    output logic       [3:0] ff,
    output logic             done,
    output logic             fail,
    output logic      [15:0] map,
    output logic       [2:0] try_n,    // the try in progress or last made (0..4)
    output logic             dac_ld,   // one cycle: set the DAC (acc) to dac_code << 12
    output logic       [7:0] dac_code  // the retry's DAC code (try 1..4: 64, 192, 0, 255)
);
    if (M % 2 != 0) begin : g_m_odd
        $error("framing: M must be even (edge_gen_div: windows on clk1.6 edges of one parity)");
    end
    if (N < 1 || SETTLE < 0 || START < 1 || DAC_WAIT < 1) begin : g_bad_counts
        $error("framing: N, START and DAC_WAIT must be 1 or more, SETTLE 0 or more");
    end

    localparam int LAST = SETTLE + N - 1;           // the last read at a code
    localparam int TMAX = (START > LAST ? START : LAST) > DAC_WAIT
                          ? (START > LAST ? START : LAST) : DAC_WAIT;
    localparam int TW   = $clog2(TMAX + 1);
    localparam logic [TW-1:0] T_START = TW'(START - 1);
    localparam logic [TW-1:0] T_DAC   = TW'(DAC_WAIT - 1);
    localparam logic [2:0]    LAST_TRY = 3'd4;
    localparam logic [TW-1:0] T_LAST  = TW'(LAST);
    localparam logic [TW-1:0] T_FIRST = TW'(SETTLE);   // the first read that counts
    localparam int CWD = $clog2(N + 1);
    localparam logic [CWD-1:0] MAJ = CWD'(N / 2 + 1);  // reads of 1 that make a hold

    typedef enum logic [2:0] {F_IDLE, F_START, F_CHECK, F_SWEEP, F_DONE, F_FAIL} st_t;
    st_t            st;
    logic [3:0]     fp_r, base;
    logic [TW-1:0]  timer;
    logic [CWD-1:0] ones;
    logic [2:0]     idx;          // reframe check: 0..4 for fp - 2 .. fp + 2
    logic           end_hit;      // the check: fp - 2 held
    logic           keep_r;
    logic [2:0]     try_r;        // 0: the code in use; 1..4: the retries
    logic [15:0]    hits;         // the sweep so far

    // this code's decision at its last read
    logic [CWD-1:0] ones_next;
    logic           hit;
    assign ones_next = ones + ((timer >= T_FIRST) ? CWD'(fs) : CWD'(0));
    assign hit       = (ones_next >= MAJ);

    // the set at the end of the sweep (code 15 decided now): one run of 3 or 4 codes
    logic [15:0] fin;
    logic [4:0]  cnt;
    logic [4:0]  rises;
    logic [3:0]  first;
    logic        qual;
    always_comb begin
        fin = hits;
        fin[15] = hit;
        cnt = 5'd0;
        rises = 5'd0;
        first = 4'd0;
        for (int c = 0; c < 16; c++) begin
            cnt = cnt + 5'(fin[c]);
            if (fin[c] && !fin[(c + 15) % 16]) begin
                rises = rises + 5'd1;
                first = 4'(c);
            end
        end
        qual = (cnt == 5'd3 || cnt == 5'd4) && (rises == 5'd1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st     <= F_IDLE;
            fp_r   <= 4'd0;
            base   <= 4'd0;
            timer  <= '0;
            ones   <= '0;
            idx    <= 3'd0;
            end_hit <= 1'b0;
            keep_r <= 1'b0;
            try_r  <= 3'd0;
            dac_ld <= 1'b0;
            hits   <= 16'd0;
            map    <= 16'd0;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else if (init) begin
            st     <= F_IDLE;
            fp_r   <= preset;
            try_r  <= 3'd0;
            dac_ld <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
            map    <= 16'd0;
        end else if (!en) begin
            st     <= F_IDLE;
            dac_ld <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else begin
            dac_ld <= 1'b0;
            case (st)
                F_IDLE: begin
                    keep_r <= keep;
                    try_r  <= 3'd0;
                    timer  <= wait_dac ? T_DAC : T_START;
                    ones   <= '0;
                    st     <= F_START;
                end
                F_START: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        timer <= '0;
                        ones  <= '0;
                        hits  <= 16'd0;
                        if (keep_r) begin
                            base <= fp_r;
                            fp_r <= fp_r - 4'd2;
                            idx  <= 3'd0;
                            st   <= F_CHECK;
                        end else begin
                            fp_r <= 4'd0;
                            st   <= F_SWEEP;
                        end
                    end
                end
                F_CHECK: begin
                    if (timer != T_LAST) begin
                        timer <= timer + 1'b1;
                        ones  <= ones_next;
                    end else begin
                        timer <= '0;
                        ones  <= '0;
                        if (idx == 3'd0) begin
                            end_hit <= hit;          // fp - 2
                            fp_r    <= fp_r + 4'd1;
                            idx     <= 3'd1;
                        end else if ((!hit && idx != 3'd4) || (idx == 3'd4 && hit && end_hit)) begin
                            fp_r <= 4'd0;            // not kept: the full sweep
                            st   <= F_SWEEP;
                        end else if (idx == 3'd4) begin
                            fp_r <= base;            // 01110, 11110 or 01111: kept
                            done <= 1'b1;
                            st   <= F_DONE;
                        end else begin
                            fp_r <= fp_r + 4'd1;
                            idx  <= idx + 3'd1;
                        end
                    end
                end
                F_SWEEP: begin
                    if (timer != T_LAST) begin
                        timer <= timer + 1'b1;
                        ones  <= ones_next;
                    end else begin
                        timer <= '0;
                        ones  <= '0;
                        hits[fp_r] <= hit;
                        if (fp_r != 4'd15) begin
                            fp_r <= fp_r + 4'd1;
                        end else begin
                            map <= fin;
                            if (qual) begin
                                fp_r <= first + 4'd1;
                                done <= 1'b1;
                                st   <= F_DONE;
                            end else if (try_r != LAST_TRY) begin
                                // the next try: the DAC to its code, DAC_WAIT periods, a sweep
                                try_r  <= try_r + 3'd1;
                                dac_ld <= 1'b1;
                                keep_r <= 1'b0;
                                timer  <= T_DAC;
                                st     <= F_START;
                            end else begin
                                fail <= 1'b1;
                                st   <= F_FAIL;
                            end
                        end
                    end
                end
                default: ;   // F_DONE, F_FAIL: idle until en falls
            endcase
        end
    end

    assign fp = init ? preset : fp_r;
    assign ff = fp + 4'(M % 16);
    assign try_n = try_r;
    always_comb begin
        case (try_r)
            3'd1:    dac_code = 8'd64;
            3'd2:    dac_code = 8'd192;
            3'd3:    dac_code = 8'd0;
            default: dac_code = 8'd255;   // try 4 (try 0 loads nothing)
        endcase
    end
endmodule

`default_nettype wire
