// nepilo_ctrl: the logic of Nepilo, top level: sequencer, band search, framing, lock and
// loss-of-lock detector, register block, TDC decode, correlator, accumulator and sigma-delta into
// the DAC.
//
// Clocks: clk, the 100 MHz reference, clocks everything but the lock flag's div_clk register and
// the counters that watch the domains (band_search's div_clk counter, lock_detect's reference
// watch and the Gray count that its oscillator watch samples), which div_clk clocks: the divided
// output, 100 MHz on frequency, running when the reference stops.
// The crossings are listed in band_search and lock_detect; the architecture page, "Clock domains
// and crossings", has them all.
// rst_n: active low, asserted asynchronously; its release must be synchronous to clk, between a
// rising edge and the next falling edge (the level above synchronises it; the co-simulation
// wrapper releases it just after the first rising edge). The div_clk domain's reset is rst_n
// released on div_clk (rst_sync). Every flip-flop resets to a constant (the kit's library has
// reset flip-flops only); the presets (register reset values RST_*) reach the state and the
// outputs through `run` multiplexers, and the outputs are gated with rst_n, so band, dac, mode
// and reg_rdata show their reset values and sel = inj_en = cal_fail = 0 from the moment rst_n is
// low, even before any flip-flop has seen a reset edge.
//
// Parameters: RST_BAND, RST_ACC, RST_FINE, RST_GAIN, RST_START, RST_LOCK_WIN, RST_LOCK_CNT,
// RST_LOCK_SUM: the register block's reset values (see regs). SEARCH_WIN, SEARCH_SETTLE,
// SEARCH_DAC_WAIT, SEARCH_DSETTLE: band_search's window and waits, in reference periods;
// SEARCH_N_DAC: its DAC search's target count (band_search). RST_FRAME: the frame
// code's reset value (regs). FRAME_M: ff = fp + FRAME_M mod 16, even (framing). FRAME_START,
// FRAME_SETTLE, FRAME_N: the framing's wait at the mode's entry, reads discarded and reads
// taken at each code; FRAME_DAC_WAIT: its wait at a new DAC code (a retry, or the entry after a
// rail step) before the codes are read (framing, whose header gives why each). RST_DITH: the step
// dither's LFSR state in reset (any nonzero value; bit 14, dith's first value, is 0). STEADY: periods the
// reference must be steady to leave HOLD. RAIL_WAIT: periods in TUNE with the DAC code at a rail
// before the sequencer steps the band (sequencer). REF_TMO: div_clk periods with no reference edge
// before the reference counts as lost.
//
// Ports
//   in  clk               100 MHz reference
//   in  rst_n             reset, active low
//   in  div_clk           divided output (osc / 32)
//   in  tdc_q[3:0]        GRO TDC count (wrapping count of rising edges of ring node s0)
//   in  tdc_p[4:0]        GRO TDC held ring nodes, tdc_p[i] = s_i
//   in  fs                framing sample of edge_gen_div: its window at the last injection
//                         pulse, held until the next; taken at the falling clk edge, read
//                         by the framing at the next rising edge
//   in  reg_en, reg_we, reg_addr[3:0], reg_wdata[15:0]   register port, sampled at posedge clk
//   out reg_rdata[15:0]   combinational read of reg_addr (map in regs)
//   out band[4:0]         coarse band to osc_core (b4 the MSB, 1 = capacitor in)
//   out dac[7:0]          DAC code to dac_r2r8 (d7 the MSB)
//   out sel               window select to edge_gen_div: 1 post-injection, 0 free; a register
//                         output, it changes just after a rising clk edge, so it selects the
//                         window whose match comes before the next rising edge: the window of
//                         the interval from the falling edge in between to the falling edge after
//                         it (the post window's match precedes the rising edge, the free
//                         window's follows the falling edge)
//   out inj_en            injection enable to inj_pulse_edge: 0 in reset; the sequencer's
//                         inj_req, launched on the falling clk edge (half a period from the
//                         rising edge at which inj_pulse_edge takes it)
//   out locked            lock flag (lock_detect): one div_clk register, cleared at once by the
//                         clk domain's oscillator watch, so it falls when either clock stops
//   out cal_fail          band search found no band that brackets 3.2 GHz over its fine-tune
//                         range (the DAC's range; STATUS[5] tells which way, band_search)
//   out mode[2:0]         0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD, 5 FRAME (sequencer)
//   out fp[3:0]           post-injection frame code to edge_gen_div (fp0 the LSB): the preset
//                         in RESET (PRESET_FRAME), the framing's code in FRAME, then held;
//                         a register output, it changes just after a rising clk edge
//   out ff[3:0]           free frame code, fp + FRAME_M mod 16 (combinational from fp)
//   out dith              the GRO's step dither to gro_tdc (1 = its switched load on ring node
//                         s2, the step about 0.4 % longer): bit 14 of a 15-bit maximal-length
//                         LFSR (x^15 + x^14 + 1, period 32767: the recurrence stepped from
//                         RST_DITH until it came back, in Python), stepped at each falling clk
//                         edge that starts a P interval (sel = 1), so that it holds over the two windows of
//                         a pair (a P and the F after it) and changes after the F's read, with
//                         no window open (below, "Timing"); 0 in reset (gated with rst_n), the
//                         LFSR's reset state RST_DITH
//
// Modes (sequencer): from reset with CTRL.start = 0, BAND (injection off: the band search at
// DAC mid code, then the DAC search of the band taken, band_search), then FRAME (injection on,
// loop off, sel = 1: the framing steps fp over 0..15 and takes the second latest of the 4 or 5
// codes whose window held the pulse; no qualifying set at the code c0 that the DAC search took:
// the same sweep with the DAC at c0 - 16, c0 + 16, c0 - 32 and c0 + 32 (clamped to 0..255) in
// turn; none at any: STATUS[6] frame_fail, idle with injection off until a restart), then TUNE
// from the band found at the DAC code where the framing found its set (acc = that code << 12);
// in TUNE, a DAC code held at 0 or 255 for RAIL_WAIT periods steps the band one towards the
// frequency, sets acc to mid code and goes through FRAME (the code in use checked first) before
// tuning again (at an end band: BAND again); LOCKED when the lock detector says so, back to TUNE
// when a pair leaves the lock window or its P interval's fs reads 0; HOLD (loop frozen) while
// the reference was lost or CTRL.hold is set, back to TUNE when the reference is steady again /
// hold is cleared; when the reference was lost, HOLD is left through FRAME (the reframe: the
// code in use is checked first and kept when it still qualifies). With CTRL.start = 1 (reset
// value RST_START): out of reset straight to TUNE with the preset band, acc, fine count and frame
// code. cal_fail: BAND stays idle, injection off, until a restart.
//
// Timing (architecture page, "Timing of one reference period"). edge_gen_div frames the TDC's
// windows from the divider chain's own state at the frame codes fp and ff = fp + FRAME_M, four
// clk1.6 cycles each; inj_pulse_edge fires 0.115 to 0.21 ns after rising edge k when inj_en is
// high at that edge. The post-injection window of period k (sel = 1) opens 0.25 to 1.05 ns before
// rising edge k and closes by about 2.3 ns after it; the free window (sel = 0) opens 6.45 to
// 7.25 ns after edge k and closes by about 9.8 ns. So the interval between falling edges k - 1
// and k holds exactly one window, the one that sel selects: P (the window that holds rising edge
// k and its pulse) when sel = 1, F when sel = 0. edge_gen_div's comparator takes sel at the
// window's match only (the state register holds the divider state, not a match): P's match is
// sampled 0.25 ns or more before rising edge k, F's comes 0.87 ns or more after falling edge
// k - 1, both in the half period from falling edge k - 1 to rising edge k. sel is launched at
// rising edge k - 1 and changes again just after rising edge k, after P's match and 4.5 ns or
// more before the next free match (after falling edge k); its change comes 0.04 ns after the
// rising edge in the co-simulation and up to about 1.4 ns after it behind the routed clock tree.
// The TDC is read at the FALLING edge that ends the interval, with the tags of its window taken
// at the same edge: sel (which window: sel_n, sel's copy at falling edge k - 1) and inj_en
// (injection on at the pulse of rising edge k, launched at falling edge k - 1), both as they
// stood through the interval.
// The read of falling edge k is copied at rising edge k + 1 (rd2_*: half a period with no logic
// between the two registers) and taken by the correlator at rising edge k + 2, so that the TDC
// decode, the correlator, the lock detector and the pair's product for the accumulator have a
// whole period (the accumulator adds the product's step at the edge after the pair's); it is taken
// together with the reference watch's alive as it stood at falling edge k
// (lock_detect's alive_n, through two falling-edge flip-flops): a read across a stop of the
// reference counts every window that edge_gen_div made while the reference was away (the
// divider runs on), and the div_clk domain's alive is low at the first falling edge after the
// reference returns (it rises two div_clk edges or more after the first reference edge), so
// that read is dropped, with a held P; the sequencer sees the loss from the next rising edge.
// fs taken at falling edge k (fs_n) is the sample at the pulse of rising edge k, the pulse of the
// interval read at that edge: the framing reads fs_n at rising edge k + 1; for the lock detector
// it is copied with the read (rd2_fs, rising edge k + 1) and the correlator stores it with a P
// (rising edge k + 2) and presents it as e_fs with that P's pair (e_stb at rising edge k + 3,
// the F read at falling edge k + 1): the fs of the pair's P interval, 1 when the pulse lay inside
// the post window at fp. An F interval's fs is 0 (no post window at its pulse: sel = 0 at its
// match), and no pair uses it.
// Step dither (dith): the ring holds its phase from window to window, so when a pair's advance
// (P + F less twice the ring's dead time, in steps) is near a whole number or a simple fraction
// the residues repeat and the mean of e is biased (the dead zone, architecture page, "GRO TDC
// code"). dith changes the step by about 0.4 % from pair to pair at random, which spreads the
// residues; within a pair the step is the same in both windows, so e carries no dither of its
// own. The LFSR steps at the falling edge that opens the interval of a P (sel = 1 since the
// rising edge before), the edge that reads the last interval's window (an F in TUNE): no window is open at a
// falling edge (the P window closed by about 2.3 ns after the rising edge before it, the F window
// opens 6.45 ns or more after it), and the next P opens about 4 ns later. The correlator pairs an
// F with the interval just before it, a P interval, which began at the edge that stepped the
// LFSR: both windows of every pair see one dith value. In FRAME (sel = 1 every period) it
// steps every period; nothing pairs there.
// Sequence from reset in start mode (released just after rising edge 0): falling edge 0 reads a
// window framed in reset (sel = 0, inj_en = 0: not used) and sets inj_en = 1; sel is 1 from
// the release (sel_p's reset value; no window's match lies between the release and falling
// edge 0, so the first that sees it is the P match before rising edge 1); edge 1
// leaves RESET for TUNE and fires the first pulse; falling edge 1 reads P (its window holds
// edge 1), falling edge 2 reads F; the correlator takes them at edges 3 and 4 (the first pair,
// e_stb, at edge 4), and the accumulator takes its first step at edge 5; from then on one step
// every second edge. A
// CTRL.restart written at edge r repeats this with edge r in the place of edge 0 (sel restarts
// at 1 at rising edge r, for the interval read at falling edge r + 1).
//
// Loop (architecture page, "Correlated double sampling and the loop"): e = P - F per pair;
// acc <= sat(acc - ((e * m) <<< s)), saturating at 0 and 2^20 - 1, with GAIN's mantissa
// m = GAIN[7:4] (1..15; 0 reads as 1, so [7:4] = 0 gives the plain shift e <<< s) and shift
// s = GAIN[3:0], so a slow oscillator (P < F) raises the DAC code. The product e * m is
// registered at the pair's edge and the step taken at the next edge, when the loop still runs
// then (tune_en; a loss seen or the mode left in between drops it). The sigma-delta (sdm2,
// MASH 1-1) takes acc[11:0]; its output (-1..+2) is added to acc[19:12], clamped to 0..255 and
// registered into dac every clk.
// Loop gain per pair of periods (one fine count about 50 ps, so a 1 MHz error gives
// 3.125 ps = 0.0625 counts a period):
//   L = 0.0625 * Kdac * m * 2^s / 4096 (Kdac in MHz a code); bandwidth = L / (2 pi * 20 ns).
//   The bandwidth follows from the measured oscillator gain Kdac at the settled code: the
//   band's S-shaped curve is steepest there on its middle (about 0.35 MHz a code at tt on
//   transistors, against about 0.13 from a parabola through the band's ends and middle), so
//   the plain shift by 8 ran the loop at about 10.7 kHz at tt (the model, its dense points).
//   RST_GAIN defaults to m = 7, s = 4 (GAIN = 0x74: a step of e * 112, 0.4375 of e * 256).
// In BAND the accumulator is held at the band search's code << 12 (band_search's dac: mid code
// 128 during the band probes, 255 or 0 while it probes an end band at the DAC's end code, the
// DAC search's probe, then the code it took), and FRAME starts from there (acc kept); in HOLD,
// FRAME and RESET it does not step (tune_en = 0); in FRAME the framing's retry sets it to its
// DAC code << 12 (fr_dac_ld, one cycle), and TUNE goes on from there.
// sel in FRAME: 1 in every period (the framing samples the post-injection window at code fp);
// from the edge that leaves FRAME it toggles again: that edge launches sel = 0 (the next
// interval's F).
// The correlator takes each read two rising edges after its falling edge, so the reads of
// FRAME's last intervals (P windows with injection on) reach it in TUNE: each is held as P, the
// next replacing it, and the first F (the interval after the edge that leaves FRAME) pairs with
// the last of them, a P and F of consecutive intervals as in TUNE; the first pair comes at the
// third rising edge after the edge that leaves FRAME, its step at the fourth. A read taken in
// FRAME's earlier periods reaches the correlator while tune_en is 0 and is dropped.
//
// TDC read: fine = 10*q + index(p) (tdc_decode); an invalid p pattern holds the previous fine
// value, and that window and the next are left out of the pairs (correlator). Nothing is
// flagged. tdc_q and tdc_p cross from the ring's domain in binary with no synchroniser: they
// are taken only at falling clk edges, when the ring is held (win low), by the timing rule of
// the architecture page ("Clock domains and crossings"). fs (edge_gen_div's framing sample)
// crosses the same way: it changes at the pulse plus the sampler's delay (0.2 to 0.45 ns after
// the rising edge) and is taken at the falling edge, 4.5 ns or more from either change.
`default_nettype none

module nepilo_ctrl #(
    parameter logic [4:0]  RST_BAND        = 5'd16,
    parameter logic [19:0] RST_ACC         = 20'h80000,
    parameter logic [7:0]  RST_FINE        = 8'd0,
    parameter logic [7:0]  RST_GAIN        = 8'h74,
    parameter logic        RST_START       = 1'b0,
    parameter logic [7:0]  RST_LOCK_WIN    = 8'd2,
    parameter logic [15:0] RST_LOCK_CNT    = 16'd256,
    parameter logic [15:0] RST_LOCK_SUM    = 16'd64,
    parameter int          SEARCH_WIN      = 1024,
    parameter int          SEARCH_SETTLE   = 32,
    parameter int          SEARCH_DAC_WAIT = 512,
    parameter int          SEARCH_DSETTLE  = 128,
    parameter int          SEARCH_N_DAC    = 1025,
    parameter int          STEADY          = 64,
    parameter int          RAIL_WAIT       = 1024,
    parameter int          REF_TMO         = 3,
    parameter logic [3:0]  RST_FRAME       = 4'd2,
    parameter int          FRAME_M         = 12,
    parameter int          FRAME_START     = 16,
    parameter int          FRAME_SETTLE    = 2,
    parameter int          FRAME_N         = 8,
    parameter int          FRAME_DAC_WAIT  = 512,
    parameter logic [14:0] RST_DITH        = 15'h2B5D
) (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic        div_clk,
    input  wire logic [3:0]  tdc_q,
    input  wire logic [4:0]  tdc_p,
    input  wire logic        fs,
    input  wire logic        reg_en,
    input  wire logic        reg_we,
    input  wire logic [3:0]  reg_addr,
    input  wire logic [15:0] reg_wdata,
    output logic      [15:0] reg_rdata,
    output logic      [4:0]  band,
    output logic      [7:0]  dac,
    output logic             sel,
    output logic             inj_en,
    output logic             locked,
    output logic             cal_fail,
    output logic      [2:0]  mode,
    output logic      [3:0]  fp,
    output logic      [3:0]  ff,
    output logic             dith
);
    localparam logic [19:0] ACC_MAX = 20'hFFFFF;
    localparam logic [19:0] ACC_MID = 20'h80000;   // DAC mid code 128, fraction 0

    // ---- registers ----
    logic        start, inj_off, hold, restart;
    logic [4:0]  preset_band;
    logic [19:0] preset_acc_r;
    logic [7:0]  preset_fine;
    logic [7:0]  gain;
    logic [7:0]  lock_win;
    logic [15:0] lock_cnt;
    logic [15:0] lock_sum;
    logic        locked_s;
    logic [12:0] search_cnt;
    logic [19:0] acc;
    logic        bs_fail_fast;                          // band search (below)
    logic [7:0]  bs_dac;
    logic [3:0]  preset_frame;
    logic        fr_done, fr_fail;                       // framing (below)
    logic [15:0] fr_map;
    logic [2:0]  fr_try;
    logic        fr_dac_ld;
    logic [7:0]  fr_dac_code;

    regs #(
        .RST_BAND(RST_BAND), .RST_ACC(RST_ACC), .RST_FINE(RST_FINE), .RST_GAIN(RST_GAIN),
        .RST_START(RST_START), .RST_LOCK_WIN(RST_LOCK_WIN), .RST_LOCK_CNT(RST_LOCK_CNT),
        .RST_LOCK_SUM(RST_LOCK_SUM), .RST_FRAME(RST_FRAME)
    ) u_regs (
        .clk         (clk),
        .rst_n       (rst_n),
        .reg_en      (reg_en),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .start       (start),
        .inj_off     (inj_off),
        .hold        (hold),
        .restart     (restart),
        .preset_band (preset_band),
        .preset_acc  (preset_acc_r),
        .preset_fine (preset_fine),
        .gain        (gain),
        .lock_win    (lock_win),
        .lock_cnt    (lock_cnt),
        .lock_sum    (lock_sum),
        .preset_frame (preset_frame),
        .mode        (mode),
        .locked      (locked_s),
        .cal_fail    (cal_fail),
        .cal_fast    (bs_fail_fast & rst_n),
        .band        (band),
        .dac_code    (acc[19:12]),
        .search_cnt  (search_cnt),
        .frame_fail  (fr_fail & rst_n),
        .fp          (fp),
        .ff          (ff),
        .frame_map   (fr_map),
        .frame_try   (fr_try)
    );

    // ---- div_clk domain reset ----
    logic rst_d_n;
    rst_sync u_rst_d (.clk(clk), .clk_d(div_clk), .rst_n(rst_n), .rst_d_n(rst_d_n));

    // ---- sequencer ----
    logic run;       // 0 in RESET: band and acc are the presets
    logic band_en;   // band search running (BAND)
    logic acc_mid;   // acc held at the band search's code (BAND)
    logic inj_req;   // injection wanted
    logic tune_en;   // correlator and accumulator active (TUNE, LOCKED)
    logic rphase;    // entering RESET: sel restarts as from reset
    logic bs_done, bs_fail;
    logic band_up, band_dn, acc_load;   // rail step (sequencer)
    logic lock_ok, alive_s, loss_evt;
    logic fr_en, fr_keep, fr_wait, fr_sel;   // framing (sequencer)

    sequencer #(.STEADY(STEADY), .RAIL_WAIT(RAIL_WAIT)) u_seq (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .inj_off  (inj_off),
        .hold     (hold),
        .restart  (restart),
        .bs_done  (bs_done),
        .bs_fail  (bs_fail),
        .lock_ok  (lock_ok),
        .loss_evt (loss_evt),
        .alive    (alive_s),
        .rail_lo  (acc[19:12] == 8'd0),
        .rail_hi  (acc[19:12] == 8'd255),
        .band_min (band == 5'd0),
        .band_max (band == 5'd31),
        .mode     (mode),
        .run      (run),
        .band_en  (band_en),
        .acc_mid  (acc_mid),
        .inj_req  (inj_req),
        .tune_en  (tune_en),
        .band_up  (band_up),
        .band_dn  (band_dn),
        .acc_load (acc_load),
        .rphase   (rphase),
        .fr_done  (fr_done),
        .fr_fail  (fr_fail),
        .fr_en    (fr_en),
        .fr_keep  (fr_keep),
        .fr_wait  (fr_wait),
        .fr_sel   (fr_sel)
    );

    // ---- sel: launched at the rising edge; inj_en: decided at the rising edge, launched at the
    // falling edge ----
    // sel_p is sel itself: it toggles at every active rising edge and is 1 out of reset (and from
    // an edge that enters RESET), so the interval read at falling edge 1 has sel = 1; 1 at every
    // edge that ends in FRAME (the framing's periods all have sel = 1). edge_gen_div's comparator
    // uses sel only at its two matches of a period, the post window's (before the rising edge)
    // and the free window's (0.87 ns or more after the falling edge), both between a falling edge
    // and the next rising edge, where sel_p equals its falling-edge copy sel_n: each window gets
    // the same sel as from a falling-edge launch, and sel's changes come after the post window's
    // sampling edge (0.25 ns or more before the rising edge) and 4.5 ns or more before the free
    // match (the architecture page, "Timing of one reference period").
    // sel_n, the falling-edge copy, is the window's tag for the TDC read (rd_sel), and inj_n is
    // launched at the falling edge: inj_pulse_edge takes en at the rising edge, half a period
    // from either change. The falling-edge flops only copy rising-edge state, so they are
    // defined at their first edge even without a reset edge.
    logic sel_p, sel_n, inj_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      sel_p <= 1'b1;
        else if (rphase || fr_sel) sel_p <= 1'b1;
        else             sel_p <= ~sel_p;
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_n <= 1'b0;
            inj_n <= 1'b0;
        end else begin
            sel_n <= sel_p;
            inj_n <= inj_req;
        end
    end
    assign sel    = sel_p & rst_n;
    assign inj_en = inj_n & rst_n;

    // ---- step dither: a 15-bit maximal-length LFSR, stepped at the falling edge that starts a
    // P interval (sel = 1 since the rising edge before: the start of a pair), so that dith holds
    // over the pair's two windows; it stays on the falling edge, when no window is open ----
    logic [14:0] dith_sr;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)     dith_sr <= RST_DITH;
        else if (sel_p) dith_sr <= {dith_sr[13:0], dith_sr[14] ^ dith_sr[13]};
    end
    assign dith = dith_sr[14] & rst_n;

    // ---- the TDC read at the falling edge, with its window's tags ----
    // rd_*: taken at falling edge k (the ring held: win low between the windows); sel_n and
    // inj_n are then still the values copied at falling edge k - 1, those of the window read
    // (sel itself, sel_p, changed at rising edge k, after the window's match).
    // rd2_*: the same read copied at rising edge k + 1 (half a period, no logic between), held
    // to rising edge k + 2, where the correlator, the lock detector and the accumulator's product
    // register take tdc_decode's fine count of it, together with lock_detect's alive_n, which
    // shows alive as it stood at falling edge k: decode and arithmetic get a whole period.
    logic [3:0] rd_q, rd2_q;
    logic [4:0] rd_p, rd2_p;
    logic       rd_sel, rd_inj, rd2_sel, rd2_inj;
    logic       fs_n;    // framing sample, taken at the falling edge
    logic       rd2_fs;  // fs_n copied with the read (the lock detector's fs of a P interval)
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd_q    <= 4'd0;
            rd_p    <= 5'd0;
            rd_sel  <= 1'b0;
            rd_inj  <= 1'b0;
            fs_n    <= 1'b0;
        end else begin
            rd_q    <= tdc_q;
            rd_p    <= tdc_p;
            rd_sel  <= sel_n;
            rd_inj  <= inj_n;
            fs_n    <= fs;
        end
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd2_q   <= 4'd0;
            rd2_p   <= 5'd0;
            rd2_sel <= 1'b0;
            rd2_inj <= 1'b0;
            rd2_fs  <= 1'b0;
        end else begin
            rd2_q   <= rd_q;
            rd2_p   <= rd_p;
            rd2_sel <= rd_sel;
            rd2_inj <= rd_inj;
            rd2_fs  <= fs_n;
        end
    end

    // ---- TDC decode and pair correlation ----
    logic [7:0]        fine;
    logic              fine_ok;
    logic signed [8:0] e;
    logic              e_stb;
    logic              e_fs;      // fs of the pair's P interval (correlator)
    logic              alive_n;   // lock_detect: alive at the read's falling edge

    tdc_decode u_dec (
        .q     (rd2_q),
        .p     (rd2_p),
        .fine  (fine),
        .valid (fine_ok)
    );

    correlator u_corr (
        .clk         (clk),
        .rst_n       (rst_n),
        .init        (~run),
        .preset_fine (preset_fine),
        .fine        (fine),
        .fine_ok     (fine_ok),
        .win_sel     (rd2_sel),
        .win_use     (rd2_inj & tune_en & alive_n),
        .win_fs      (rd2_fs),
        .e           (e),
        .e_stb       (e_stb),
        .e_fs        (e_fs)
    );

    // ---- band search ----
    logic [4:0] bs_band;
    band_search #(
        .WIN(SEARCH_WIN), .SETTLE(SEARCH_SETTLE), .DAC_WAIT(SEARCH_DAC_WAIT),
        .DSETTLE(SEARCH_DSETTLE), .N_DAC(SEARCH_N_DAC), .CW(13)
    ) u_bs (
        .clk     (clk),
        .rst_n   (rst_n),
        .div_clk (div_clk),
        .rst_d_n (rst_d_n),
        .en      (band_en),
        .band    (bs_band),
        .dac     (bs_dac),
        .done    (bs_done),
        .fail    (bs_fail),
        .fail_fast (bs_fail_fast),
        .cnt     (search_cnt)
    );

    assign cal_fail = bs_fail & rst_n;

    // ---- framing: the frame code (FRAME), the preset in RESET ----
    framing #(
        .M(FRAME_M), .START(FRAME_START), .SETTLE(FRAME_SETTLE), .N(FRAME_N),
        .DAC_WAIT(FRAME_DAC_WAIT)
    ) u_fr (
        .clk    (clk),
        .rst_n  (rst_n),
        .init   (~run),
        .preset (preset_frame),
        .en     (fr_en),
        .keep   (fr_keep),
        .wait_dac (fr_wait),
        .fs     (fs_n),
        .dac_in (acc[19:12]),
        .fp     (fp),
        .ff     (ff),
        .done   (fr_done),
        .fail   (fr_fail),
        .map    (fr_map),
        .try_n  (fr_try),
        .dac_ld (fr_dac_ld),
        .dac_code (fr_dac_code)
    );

    // ---- lock and loss-of-lock detector ----
    lock_detect #(.REF_TMO(REF_TMO)) u_lock (
        .clk      (clk),
        .rst_n    (rst_n),
        .div_clk  (div_clk),
        .rst_d_n  (rst_d_n),
        .en       (tune_en),
        .e        (e),
        .e_stb    (e_stb),
        .e_fs     (e_fs),
        .win      (lock_win),
        .cnt_lim  (lock_cnt),
        .sum_lim  (lock_sum),
        .lock_ok  (lock_ok),
        .locked   (locked),
        .locked_s (locked_s),
        .alive_s  (alive_s),
        .alive_n  (alive_n),
        .loss_evt (loss_evt)
    );

    // ---- band: the preset in RESET, the search's probe in BAND, then held ----
    logic [4:0] band_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       band_r <= 5'd0;
        else if (band_en) band_r <= bs_band;
        else if (band_up) band_r <= band + 5'd1;
        else if (band_dn) band_r <= band - 5'd1;
        else              band_r <= band;
    end
    assign band = run ? band_r : preset_band;

    // ---- accumulator: acc <= sat(acc - ((e * m) <<< s)) once per pair ----
    // The pair's product e * m is registered at the edge of its e_stb (em_r, em_stb) and the
    // accumulator takes the step (e * m) <<< s at the next edge, while the loop still runs
    // (tune_en: a step whose next cycle is outside TUNE and LOCKED, or sees a loss, is dropped):
    // the decode, the pair's difference and the product have the period of the pair's edge, the
    // shift, the sum and its saturation the next.
    // The preset is the registers' in start mode, the mid code otherwise (BAND follows RESET).
    logic        [19:0] acc_r, preset_acc;
    logic        [3:0]  g_m, g_s;  // GAIN's mantissa (0 reads as 1) and shift
    logic signed [13:0] e_m, em_r; // |e| <= 159, m <= 15: |e * m| <= 2385 < 2^13
    logic               em_stb;    // em_r holds a pair's product, to be added at this edge
    logic signed [28:0] step;      // 2385 * 2^15 < 2^27
    logic signed [29:0] acc_sum;
    logic        [19:0] acc_next;

    assign preset_acc = start ? preset_acc_r : ACC_MID;
    assign acc      = run ? acc_r : preset_acc;
    assign g_m      = (gain[7:4] == 4'd0) ? 4'd1 : gain[7:4];
    assign g_s      = gain[3:0];
    assign e_m      = 14'(e) * $signed({1'b0, g_m});
    assign step     = 29'(em_r) <<< g_s;
    assign acc_sum  = $signed({10'b0, acc}) - 30'(step);
    // below 0: bit 29 (the sign); above 2^20 - 1: a bit of 28..20 set
    assign acc_next = acc_sum[29]     ? 20'd0   :
                      |acc_sum[28:20] ? ACC_MAX : acc_sum[19:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            em_r   <= 14'sd0;
            em_stb <= 1'b0;
        end else begin
            em_stb <= e_stb;
            if (e_stb) em_r <= e_m;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       acc_r <= 20'd0;
        else if (acc_mid) acc_r <= {bs_dac, 12'd0};         // the band search's code (BAND)
        else if (acc_load) acc_r <= ACC_MID;
        else if (fr_dac_ld) acc_r <= {fr_dac_code, 12'd0};   // the framing's retry (FRAME)
        else if (em_stb && tune_en) acc_r <= acc_next;      // the pair of the edge before
        else              acc_r <= acc;
    end

    // ---- second-order sigma-delta into the 8-bit DAC ----
    logic signed [2:0] sd_y;
    logic signed [9:0] dac_sum;
    logic        [7:0] dac_r;

    sdm2 #(.W(12)) u_sdm (
        .clk   (clk),
        .rst_n (rst_n),
        .x     (acc[11:0]),
        .y     (sd_y)
    );

    // in BAND the code is acc[19:12], the band search's code, itself: the modulator's residues
    // from an earlier run would otherwise dither it (with a zero mean) while the search counts
    assign dac_sum = $signed({2'b00, acc[19:12]}) + (acc_mid ? 10'sd0 : 10'(sd_y));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   dac_r <= 8'd0;
        else if (dac_sum < 0)         dac_r <= 8'd0;
        else if (dac_sum > 10'sd255)  dac_r <= 8'd255;
        else                          dac_r <= dac_sum[7:0];
    end
    assign dac = run ? dac_r : preset_acc[19:12];
endmodule

`default_nettype wire
