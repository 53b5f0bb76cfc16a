// framing: the sequencer's FRAME mode: finds the post-injection frame code fp of the
// divider-framed edge generator (circuits/edge_gen_div.spice) whose window holds the injection
// with the most margin, from the block's framing sample fs.
//
// What it works from (edge_gen_div's header): for each 4-bit code X the block's window opens in
// a fixed clk1.6 cycle of the divider's count (625 ps cycles, 16 of them per 10 ns reference
// period on frequency) and lasts four cycles (2500 ps plus e, the window's extra width, 33 to
// 64 ps); code X + 1 opens one cycle later. fs is win (with sel = 1, the post-injection window
// at code fp) sampled at the injection pulse and held until the next pulse.
// The rule (the same in edge_gen_div's header and in the model, nepilo_model (4a)): with the
// oscillator injection-locked, the codes whose window holds the sample are four consecutive
// ones, a..a+3 mod 16, or five, a..a+4, when the sample falls within e after an opening (e.g.
// at slow, in one lock state); the framing takes the second latest code of the run, the one
// before the latest-opening one: a + 2 of four, a + 3 of five. Its window opened 625 to 1250 ps
// before the sample and closes 1250 + e to 1875 + e ps after it. Runs of other lengths (fewer
// than four codes, more than five) and two runs or more are no qualifying set.
//
// Timing of fs: it changes at the pulse plus the sampler's delay, about 0.2 to 0.45 ns after the
// rising reference edge (inj_pulse_edge's 0.115 to 0.21 ns and edge_gen_div's fs_delay, 86 to
// 169 ps), and holds for the 10 ns to the next pulse; nepilo_ctrl takes it at the falling clk
// edge (4.5 ns or more from either change), with no synchroniser: a timing rule, as for the TDC's
// outputs; this block reads that copy at the next rising edge. A read at rising edge k is the
// pulse of period k - 1.
//
// Decision. At each code: the code is set (fp) at a rising edge k; the reads at edges k + 1
// and k + 2 are discarded (SETTLE = 2): the read at k + 1 is the pulse of period k, whose window
// was decoded with the old code (it opens 0.25 to 1.05 ns before edge k, and the block's match
// on the selected code, which starts it, comes before that opening); the read at k + 2 is the first whole period with the new code, and it is discarded too,
// one period of margin for the sampler's first pulse on the new code. Then N = 8 reads (edges
// k + 3 .. k + 10); the code holds the sample when more than half of them (5 or more of 8) read
// fs = 1. With the tank injection-locked fs does not change from period to period but at a code
// whose window edge lies within the pulse's jitter of the sample (the outer codes of a run); the
// majority takes whichever the edge gives more often. So each code takes SETTLE + N = 10
// periods, and the set is judged one period after the last code (F_EVAL).
// Sweep: the sixteen codes in steps of 5 mod 16 (0, 5, 10, 15, 4, 9, 14, 3, 8, 13, 2, 7, 12, 1, 6,
// 11: 160 periods), after START = 16 periods from the mode's entry
// (the injection, off in BAND, is on from the first FRAME period: sixteen pulses at an
// injection strength of 0.83 to 0.9 (osc_core's injection sweep, the model) leave (1 - 0.83)^16,
// below 1e-12, of the first pulse's phase error, so the tank sits at its lock point, off it only
// by the steady error of its frequency offset; and the block's state register and r1..r5 are
// flushed within ten clk1.6 cycles). Why steps of 5: a tank that is not injection-locked slips
// against the reference, so its sample moves along the codes from period to period; with
// four-cycle windows and the codes read in order (code X + 1 one cycle later, 10 periods
// later), a slip of about one clk1.6 cycle in 10 periods (74 ps a period: 23.7 MHz off, the
// model's rail case at mid code) kept pace with the sweep and made a run of four or five codes
// (the logic bench, model with tests/cases/model_dac_rail.params: a set found at mid code, then
// tuning with the window across the read). In steps of 5 such a slip scatters the codes that
// hold; a hand count of the rule on a uniformly slipping sample (slips of 0.015 to 1 clk1.6
// cycle a period, 20 phases each) gave a run of 4 or 5 in 203 of 3940 sweeps in order and in
// 27 in steps of 5, all of those at slips of 0.03 cycle a period or less (6 MHz off or less,
// inside the injection's lock range). A locked tank gives the same set in either order.
// The set of codes that held the sample qualifies when it has
// 4 or 5 codes and they are consecutive mod 16 (wrap-around allowed: one rising edge around the
// circle of 16 bits). With a the first code of the run (the code that held, whose code - 1 did
// not) and n its length: fp = a + n - 2 mod 16, the second latest (a + 2 of four, a + 3 of
// five). Against the injection instant t_i = t_s - D_s its window opens 625 - D_s ps or more
// before (at least 456 ps at slow) and closes 1250 + e + D_s ps or more after (at least 1369 ps
// at fast), against the 300 ps and 700 ps that the block's header requires, in every lock
// state; its closing clk1.6 edge comes past the edges that the CML divider displaces while the
// tank recovers from the pulse (edge_gen_div's header).
// Resolution: one code is one clk1.6 cycle, 625 ps.
// No qualifying set (no code held, or the codes that held are not one run, or more than five,
// or fewer than four) at the DAC code in use: the retry below; when no try qualifies, fail = 1,
// the code shows 11 (the last tried), and the block stays idle (the sequencer keeps FRAME with
// injection off) until en falls, as band_search does.
// Retry at other DAC codes. The loop is off in FRAME, so the tank is injection-locked only when
// its free-running frequency at the DAC code in use lies within the injection's lock range (on
// transistors at typical: a free-running frequency, injection off, of about -3 to +9 MHz from
// 3.2 GHz; about +-6 MHz around the frequency the tank runs at with injection on, about 2.5 MHz
// below the free-running one). The band search's DAC
// search leaves the code c0 at which FRAME is entered at 3.2 GHz to 3.2 GHz + 3.125 MHz free
// running, to within one code (band_search), but the pull with injection on differs from part to
// part and corner to corner (not known to the logic), and a reframe or a rail step enters at
// the code then in use. So when the sweep at the code in use (try 0) finds no qualifying set,
// the block moves the DAC to codes near c0 and sweeps again, in a fixed order: try 1 c0 - 16,
// try 2 c0 + 16, try 3 c0 - 32, try 4 c0 + 32, each clamped to 0..255 (dac_ld for one cycle
// with dac_code: nepilo_ctrl sets acc to dac_code << 12). c0 is dac_in (acc[19:12]) as it stands
// when the search starts. 16 codes move a band's frequency by about 4 to 6.4 MHz on the steep
// middle of its tuning curve (0.25 to 0.4 MHz a code), less than the lock range's 12 MHz, so
// the tries' lock ranges overlap from c0 - 32 to c0 + 32 there (a code moves the frequency less
// on the curve's flat ends).
// Of each pair the slower code first (the DAC's frequency rises with its code). A code that
// qualifies ends the framing there: the DAC stays at that code (acc = code << 12) and TUNE
// starts from it, so the tank stays locked into tuning. Before each retry's sweep the block
// waits DAC_WAIT periods (512: 6.25 time constants of the DAC's RC filter, 0.82 us, as
// band_search's DAC_WAIT) with the injection on, so the tank settles and locks at the new code
// before its codes are read. A retry always sweeps all sixteen codes (no keep check). After a
// failure the DAC stays at the last code tried (c0 + 32, clamped). A search restarted (en low,
// then high: a lost reference in FRAME) begins again at try 0, at the DAC code then in use,
// which becomes its c0.
// wait_dac (taken when a search starts, with keep): the first wait is DAC_WAIT periods instead of
// START: the sequencer sets it when the DAC code has just been moved at the mode's entry (the
// rail step's band step with acc back at mid code), so the keep check reads the codes with the
// tank settled at the code where tuning restarts.
// try: the try in progress or last made (0 at the code in use at the mode's entry, c0; 1..4 the
// retries above; FRAME[11:9]).
// Reframe (keep = 1 when the mode is entered, the sequencer's rule after a loss or a rail step):
// the code in use is checked first: fp - 2, fp - 1, fp, fp + 1 and fp + 2 in that order, SETTLE + N
// periods each. fp is kept when fp - 2, fp - 1, fp and fp + 1 hold the sample and fp + 2 does not:
// the five codes read 11110, i.e. fp is the second latest code of a run of four or more, as far
// as five codes show (a run of four a..a+3 with fp = a + 2, or of five a..a+4 with fp = a + 3:
// the sweep's choice, with the same margins). Kept: 50 periods after START. At the first of
// fp - 2 .. fp + 1 that does not hold, or with fp + 2 held, the full sweep above runs. A kept code
// leaves map as it was.
// Time: START + 16 (SETTLE + N) + 1 = 177 periods (1.77 us) for a sweep (the last period
// judges the set, F_EVAL); a reframe that keeps its code START + 5 (SETTLE + N) = 66 periods,
// one that does not at most 66 + 161 (plus the edges that enter and leave the mode: 179 and 68
// in the unit bench); each retry DAC_WAIT + 161 = 673 periods more (6.73 us; a failure after all
// four retries: 177 + 4 x 673 = 2869 periods, 28.7 us, from a band search); with wait_dac,
// DAC_WAIT - START = 496 periods more at the start.
// The tank must be injection-locked while the codes are read: the loop is off, so at the DAC
// code of the try its free-running frequency must lie within the lock range above; otherwise
// the sample slips from period to period and no set qualifies at that code (the next try).
//
// en: 1 while the sequencer is in FRAME; a 0 for one cycle or more stops and clears the search
// (fp keeps its value), and a rising en starts a new one. init: 1 in RESET (the code is the
// register preset then, held when RESET is left). done: a code was found (held while en stays
// 1). map: bit c set when code c held the sample in the last full sweep (0 before one; the last
// try's sweep).
// M: ff = fp + M mod 16 (nepilo_ctrl); it must be even (edge_gen_div's header: the chain's clk1.6
// rising edges alternate by +-0.17 to +-0.30 ps about their mean, and with M even both windows
// open and close on edges of one parity); an odd M stops the elaboration. M = 12 with the pulse
// at the reference edge (inj_pulse_edge): the free window then opens 6.45 to 7.25 ns after the
// rising edge, after the falling edge's read, and closes by about 9.8 ns, before the next pulse
// and before sel's change at the next rising edge; M = 10 would open it from 5.24 ns (fast),
// just after the read, and M = 14 would close it after the next pulse.
`default_nettype none

module framing #(
    parameter int M      = 12,  // free code ff = fp + M mod 16 (even)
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
    input  wire logic  [7:0] dac_in,   // the DAC code in use (acc[19:12]): c0 when a search starts
    output logic       [3:0] fp,
    output logic       [3:0] ff,
    output logic             done,
    output logic             fail,
    output logic      [15:0] map,
    output logic       [2:0] try_n,    // the try in progress or last made (0..4)
    output logic             dac_ld,   // one cycle: set the DAC (acc) to dac_code << 12
    output logic       [7:0] dac_code  // the retry's DAC code (try 1..4: c0 -16, +16, -32, +32)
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

    typedef enum logic [2:0] {F_IDLE, F_START, F_CHECK, F_SWEEP, F_EVAL, F_DONE, F_FAIL} st_t;
    st_t            st;
    logic [3:0]     fp_r, base;
    logic [TW-1:0]  timer;
    logic [CWD-1:0] ones;
    logic [2:0]     idx;          // reframe check: 0..4 for fp - 2 .. fp + 2
    logic           keep_r;
    logic [2:0]     try_r;        // 0: the code in use; 1..4: the retries
    logic [7:0]     c0_r;         // the DAC code in use when the search started
    logic [15:0]    hits;         // the sweep so far
    logic [3:0]     slot;         // the sweep's step: code = 5 x slot mod 16

    // this code's decision at its last read
    logic [CWD-1:0] ones_next;
    logic           hit;
    assign ones_next = ones + ((timer >= T_FIRST) ? CWD'(fs) : CWD'(0));
    assign hit       = (ones_next >= MAJ);

    // the set at the end of the sweep, judged in F_EVAL one period after the last code's
    // decision (11) went into hits, so that the count over the sixteen codes starts from
    // registers: fs's copy is taken at the falling edge, and its path through this code's
    // majority into that count and the next state did not fit the half period at the slow
    // corner (docs/failures/flow-fs-half-period.md). One run of 4 or 5 codes.
    logic [15:0] fin;
    logic [4:0]  cnt;
    logic [4:0]  rises;
    logic [3:0]  first;
    logic        qual;
    always_comb begin
        fin = hits;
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
        qual = (cnt == 5'd4 || cnt == 5'd5) && (rises == 5'd1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st     <= F_IDLE;
            fp_r   <= 4'd0;
            base   <= 4'd0;
            timer  <= '0;
            ones   <= '0;
            idx    <= 3'd0;
            keep_r <= 1'b0;
            try_r  <= 3'd0;
            c0_r   <= 8'd128;
            dac_ld <= 1'b0;
            hits   <= 16'd0;
            slot   <= 4'd0;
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
                    c0_r   <= dac_in;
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
                            slot <= 4'd0;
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
                        if ((!hit && idx != 3'd4) || (hit && idx == 3'd4)) begin
                            fp_r <= 4'd0;            // not kept: the full sweep
                            slot <= 4'd0;
                            st   <= F_SWEEP;
                        end else if (idx == 3'd4) begin
                            fp_r <= base;            // 11110: kept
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
                        if (slot != 4'd15) begin
                            fp_r <= fp_r + 4'd5;
                            slot <= slot + 4'd1;
                        end else begin
                            st <= F_EVAL;
                        end
                    end
                end
                F_EVAL: begin
                    map <= fin;
                    if (qual) begin
                        fp_r <= first + cnt[3:0] - 4'd2;   // a + 2 of 4, a + 3 of 5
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
                default: ;   // F_DONE, F_FAIL: idle until en falls
            endcase
        end
    end

    assign fp = init ? preset : fp_r;
    assign ff = fp + 4'(M % 16);
    assign try_n = try_r;
    // the retry's code: c0 + offset, clamped to 0..255
    logic signed [9:0] rc;
    always_comb begin
        case (try_r)
            3'd1:    rc = $signed({2'b00, c0_r}) - 10'sd16;
            3'd2:    rc = $signed({2'b00, c0_r}) + 10'sd16;
            3'd3:    rc = $signed({2'b00, c0_r}) - 10'sd32;
            default: rc = $signed({2'b00, c0_r}) + 10'sd32;   // try 4 (try 0 loads nothing)
        endcase
    end
    // rc lies within -32..287: bit 9 set below 0, bit 8 set (bit 9 clear) above 255
    assign dac_code = rc[9] ? 8'd0 : (rc[8] ? 8'd255 : rc[7:0]);
endmodule

`default_nettype wire
