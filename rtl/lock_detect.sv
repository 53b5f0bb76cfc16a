// lock_detect: lock and loss-of-lock detector of Nepilo.
//
// Lock (clk domain): while en (the sequencer's TUNE or LOCKED, the loop running), each pair's
// error e (e_stb = 1) is in the window when |e| <= win (TDC counts) and e_fs = 1: the framing
// sample fs of the pair's P interval read 1, the pulse inside the post-injection window at fp.
// The pairs are taken in blocks of cnt_lim in-window pairs in a row (cnt_lim = 0 counts as 1);
// at the pair that ends a block, lock_ok = (|sum of e over the block| <= sum_lim), and the next
// block starts. A pair outside the window, or one whose P read fs = 0, clears lock_ok and the
// block at once; en = 0 clears them too.
// Why fs: a tank that slips against the reference (not injection-locked) gives pairs whose
// P - F averages near zero, so the sum alone can pass it. In TUNE and LOCKED sel toggles: in a
// P interval fs is 1 when the pulse lies inside the post window at fp, in an F interval it is 0
// (no post window). The window is framed by the divider's own count, so each slipped output
// cycle moves it against the pulse by 312.5 ps, and the sample leaves the window (2500 ps plus
// e) after 2 to 4 slips one way (the window at fp opens 625 to 1250 ps before the sample) and 5
// to 7 the other (it closes 1250 + e to 1875 + e ps after it; framing's header): fs of a P
// interval then reads 0. Off by df, the tank slips one cycle every 1 / df (every 17 periods at
// 6 MHz, the lock range's half width), so fs reads 1 in at most about 8 slips' worth of periods
// in a row (the window's width in cycles): about 67 pairs at 6 MHz, fewer further off, fewer than
// a block of 256 pairs (LOCK_CNT's reset value), and the flag stays low (reasoned from the
// window's figures; the unit bench's slipping cases read fs = 0 periodically). nepilo_ctrl
// takes fs at the falling edge of the P read (fs_n) and copies it with the read, and the
// correlator stores it with P and presents it with the pair (e_fs).
// Why a sum: one TDC count is about 50 ps, while the loop's own error at 1 MHz off is 3.1 ps a
// pair, so a window on single pairs (|e| <= 2) is met by a loop still tens of codes from its
// equilibrium. The accumulator moves by -(sum of e) * m * 2^s over a block (GAIN's mantissa m
// and shift s, nepilo_ctrl), so |sum| <= sum_lim says the DAC code moved by at most
// sum_lim * m * 2^s / 4096 codes over the block (64 * 7 * 2^4 / 4096 = 1.75 codes with the reset
// values): the tuning loop is no longer slewing. The TDC carries its ring phase from window to
// window, so a block's sum is the true mean error times cnt_lim within about +-2 counts
// (64 / 256 counts: a mean P - F within about 12.5 ps). A tighter sum (8) is a register setting,
// but with it the GRO's dead zone (docs/failures/model-tdc-deadzone.md) makes the flag rise and
// fall: in the model with the slow corner's parameters and a loop step of e * 256 it rose 19
// times in 600 us and never held for 300 us.
//
// Reference watch (div_clk domain): the reference is the logic's clock, so its absence is seen
// from div_clk, which keeps running. clk advances a 2-bit Gray counter (ref_g) at every rising
// edge; div_clk samples it through a synchroniser and counts its own edges since the sampled
// value last changed (miss). Sampled through a synchroniser, a value is the counter at that
// edge or the one before, and a Gray count modulo 4 cannot repeat after that, so with div_clk
// between 0.5 and 1.5 times clk no more than two samples in a row show no change while clk
// runs. alive falls when REF_TMO (3) samples in a row show none. Each fall of alive toggles
// lost_t, which clk's domain sees once clk is back (loss_evt, one cycle).
// Until the sampled count has been seen to change once after the domain's reset (rarmed), the
// limit is REF_START (16) samples instead, as in the oscillator watch below: the synchroniser's
// reset value 00 is no sample of the reference, and when the first sample after the reset also
// reads 00 the argument above does not hold for it (that sample and the reset value show no
// change, and two more samples may show none), so without the guard alive fell and lost_t
// toggled at power-up with the reference running (found by an Icarus probe: 4 of 16 start times
// of a late div_clk at each of 92, 100 and 108 MHz, and 5 of 20 phases of a div_clk running
// from t = 0 at 92 MHz; TUNE, HOLD, FRAME in start mode; the unit bench's case "reference
// watch at power-up", docs/failures/lock_detect-start-false-loss.md). A reference that stops
// before its first change is seen is still caught, REF_START div_clk edges after the domain
// leaves its reset.
//
// Oscillator watch (clk domain): the mirror of the reference watch. div_clk advances a 2-bit
// Gray counter (div_g); clk samples it through a synchroniser and counts its own edges since
// the sampled value last changed (dmiss). osc_ok falls when OSC_TMO (3) samples in a row show
// no change: the divided output has stopped (a dead oscillator, or a divider that has stopped).
// The same argument as above holds with the two clocks swapped (div_clk between 0.5 and 1.5
// times clk). Until the count has been seen to change once after reset (armed), the limit is
// OSC_START (16) samples instead: the div_clk domain leaves its reset two div_clk edges after
// rc_n, and its first change reaches the compare, counting the edges as above, about 8
// reference periods after reset is released (10 with div_clk at half the reference; reasoned,
// not measured), so a running oscillator never trips the
// watch at power-up (the lock blocks start as before), while one dead from power-up is caught
// 16 periods after the release. While osc_ok is 0 the lock blocks are cleared and lock_ok is
// held at 0: with no div_clk there are no windows, the TDC holds its count, and P = F = 0 would
// otherwise read as inside the lock window. osc_ok rises again once the count changes again
// and the lock flag's div_clk register, seen through its synchroniser (locked_s), is low (osc_ok
// low clears that register at once, below, so this holds osc_ok low at most the synchroniser's
// two clk edges after its fall).
//
// locked (the lock flag) is one div_clk register, locked_d (lock_ok, synchronised, and alive,
// and not stale), with an asynchronous clear from the clk domain's oscillator watch: osc_ok low
// clears os1 and os2 (two div_clk flip-flops, a reset synchroniser as rst_sync's) at once, and
// os2 clears locked_d; when osc_ok rises again os2 is released at the second div_clk edge after
// it, synchronously to div_clk, so locked_d leaves its clear on a div_clk edge with its D low
// (lock_ok has been held low while osc_ok was 0, and lk2 takes two div_clk edges to follow it).
// So the flag falls when either clock stops: when the reference stops, through alive in the
// div_clk domain; when div_clk stops, through osc_ok's clear, which needs no div_clk edge. The
// output pin comes from that one flip-flop (before, it was locked_d & osc_ok, a gate joining
// the two domains on an output pin).
// stale is set when alive falls and cleared once the synchronised lock_ok is seen low: while the
// reference is stopped, clk's domain is frozen with its lock_ok, and when the reference returns
// alive rises before clk's domain has seen the loss (HOLD, which clears lock_ok), so without
// stale the flag would rise again for two div_clk periods in HOLD. It falls:
//   - 2 to 3 div_clk periods after lock_ok falls (a pair outside the window);
//   - when the reference stops: after its last rising edge t0 the changed ref_g reaches the
//     second synchroniser stage at the second div_clk edge after t0 (the third if the first
//     stage resolves late), miss is 0 at the next, and alive and locked fall REF_TMO edges
//     later: at the 6th (7th) div_clk edge after t0, i.e. within 7 periods of 10 ns when
//     div_clk is on frequency; the last edge of the reference is t0, or its falling edge 5 ns
//     later.
//   - when div_clk stops: after its last rising edge t0, by the same count with the clocks
//     swapped, osc_ok falls at the 6th (7th) rising clk edge after t0, within 7 reference
//     periods of div_clk's last rising edge, and clears locked_d at once (os1, os2).
//
// Crossings (each a single bit, or a Gray code, through two flip-flops):
//   clk -> div_clk  ref_g[1:0] (Gray, one bit changes per clk edge)   rg1, rg2 (rg3 compares)
//   clk -> div_clk  lock_ok                                           lk1, lk2
//   div_clk -> clk  alive                                             al1, al2 -> alive_s
//   div_clk -> clk  alive (falling clk edges, for the TDC read)       an1, an2 -> alive_n
//   div_clk -> clk  lost_t (toggle; each change is one loss)          lt1, lt2 (lt3 compares)
//   div_clk -> clk  locked_d (for the STATUS register and osc_ok)     lf1, lf2 -> locked_s
//   div_clk -> clk  div_g[1:0] (Gray, one bit changes per div_clk edge) dg1, dg2 (dg3 compares)
//   clk -> div_clk  osc_ok (an asynchronous clear, released on div_clk)  os1, os2 -> locked_d
// The div_clk domain's reset rst_d_n comes from rst_sync: asserted with rst_n, released on
// div_clk. alive and osc_ok reset to 1.
`default_nettype none

module lock_detect #(
    parameter int REF_TMO = 3,  // div_clk edges with no reference edge seen: reference lost
    parameter int REF_START = 16, // the same, before the first reference edge has been seen
    parameter int OSC_TMO = 3,  // clk edges with no div_clk edge seen: divided output stopped
    parameter int OSC_START = 16 // the same, before the first div_clk edge has been seen
) (
    input  wire logic              clk,
    input  wire logic              rst_n,
    input  wire logic              div_clk,
    input  wire logic              rst_d_n,
    input  wire logic              en,
    input  wire logic signed [8:0] e,
    input  wire logic              e_stb,
    input  wire logic              e_fs,   // fs of the pair's P interval
    input  wire logic        [7:0] win,
    input  wire logic       [15:0] cnt_lim,
    input  wire logic       [15:0] sum_lim,
    output logic                   lock_ok,
    output logic                   locked,
    output logic                   locked_s,
    output logic                   alive_s,
    output logic                   alive_n,
    output logic                   loss_evt
);
    localparam int MW = $clog2(REF_START + 1);
    localparam logic [MW-1:0] TMO = MW'(REF_TMO);
    localparam logic [MW-1:0] RSTART = MW'(REF_START);
    localparam int OW = $clog2(OSC_START + 1);
    localparam logic [OW-1:0] OTMO = OW'(OSC_TMO);
    localparam logic [OW-1:0] OSTART = OW'(OSC_START);

    // ===================== clk domain =====================
    // ---- blocks of in-window pairs, and the sum of e over each ----
    logic [15:0]        run_r;      // in-window pairs so far in this block
    logic signed [24:0] sum_r;      // sum of e over them (|e| <= 255, 2^16 pairs)
    logic signed [24:0] sum_next;
    logic [24:0]        sum_mag;
    logic [8:0]         mag;
    logic               in_win, blk_end;
    logic [16:0]        lim;
    assign mag      = e[8] ? 9'(-e) : 9'(e);
    assign in_win   = (mag <= {1'b0, win}) & e_fs;
    assign lim      = (cnt_lim == 16'd0) ? 17'd1 : {1'b0, cnt_lim};
    assign sum_next = sum_r + 25'(e);
    assign sum_mag  = sum_next[24] ? 25'(-sum_next) : 25'(sum_next);
    assign blk_end  = ({1'b0, run_r} + 17'd1 >= lim);

    logic osc_ok;   // clk domain: div_clk seen running (oscillator watch below)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_r   <= 16'd0;
            sum_r   <= 25'sd0;
            lock_ok <= 1'b0;
        end else if (!en || !osc_ok) begin
            run_r   <= 16'd0;
            sum_r   <= 25'sd0;
            lock_ok <= 1'b0;
        end else if (e_stb) begin
            if (!in_win) begin
                run_r   <= 16'd0;
                sum_r   <= 25'sd0;
                lock_ok <= 1'b0;
            end else if (blk_end) begin
                run_r   <= 16'd0;
                sum_r   <= 25'sd0;
                lock_ok <= (sum_mag <= {9'd0, sum_lim});
            end else begin
                run_r   <= run_r + 16'd1;
                sum_r   <= sum_next;
            end
        end
    end

    // ---- the reference's own Gray count: 00 01 11 10 ----
    logic [1:0] ref_g;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ref_g <= 2'b00;
        else        ref_g <= {ref_g[0], ~ref_g[1]};
    end

    // ---- from the div_clk domain ----
    logic al1, al2, lt1, lt2, lt3, lf1, lf2;
    logic locked_d;     // div_clk domain: the lock flag's div_clk register
    logic lost_t;       // div_clk domain
    logic alive_r;      // div_clk domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            al1 <= 1'b1;
            al2 <= 1'b1;
            lt1 <= 1'b0;
            lt2 <= 1'b0;
            lt3 <= 1'b0;
            lf1 <= 1'b0;
            lf2 <= 1'b0;
        end else begin
            al1 <= alive_r;
            al2 <= al1;
            lt1 <= lost_t;
            lt2 <= lt1;
            lt3 <= lt2;
            lf1 <= locked_d;
            lf2 <= lf1;
        end
    end
    assign alive_s  = al2;

    // ---- alive again, through two falling-edge flip-flops, for the TDC read (nepilo_ctrl) ----
    // an1 takes alive at each falling clk edge, an2 one falling edge later: after falling edge
    // k + 1, an2 is alive as it stood at falling edge k, the edge of the read that the correlator
    // takes at rising edge k + 2 (nepilo_ctrl, "TDC read").
    logic an1, an2;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            an1 <= 1'b1;
            an2 <= 1'b1;
        end else begin
            an1 <= alive_r;
            an2 <= an1;
        end
    end
    assign alive_n = an2;
    assign loss_evt = lt2 ^ lt3;
    assign locked_s = lf2;

    // ---- oscillator watch: div_clk's Gray count, seen from clk ----
    logic [1:0]    div_g, dg1, dg2, dg3;
    logic [OW-1:0] dmiss, dmiss_next, dlim;
    logic          osc_next, armed;
    assign dlim       = armed ? OTMO : OSTART;
    assign dmiss_next = (dg2 != dg3) ? '0 : ((dmiss >= dlim) ? dlim : dmiss + 1'b1);
    assign osc_next   = (dmiss_next < dlim) ? (osc_ok | ~locked_s) : 1'b0;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dg1    <= 2'b00;
            dg2    <= 2'b00;
            dg3    <= 2'b00;
            dmiss  <= '0;
            osc_ok <= 1'b1;
            armed  <= 1'b0;
        end else begin
            dg1    <= div_g;
            dg2    <= dg1;
            dg3    <= dg2;
            dmiss  <= dmiss_next;
            osc_ok <= osc_next;
            if (dg2 != dg3) armed <= 1'b1;
        end
    end
    assign locked = locked_d;

    // ===================== div_clk domain =====================
    logic [1:0]    rg1, rg2, rg3;
    logic          lk1, lk2;
    logic [MW-1:0] miss, miss_next, rlim;
    logic          alive_next;
    logic          rarmed;      // the sampled reference count seen to change since the reset
    logic          stale;       // lk2 still holds the lock_ok of before a loss

    assign rlim       = rarmed ? TMO : RSTART;
    assign miss_next  = (rg2 != rg3) ? '0 : ((miss >= rlim) ? rlim : miss + 1'b1);
    assign alive_next = (miss_next < rlim);

    always_ff @(posedge div_clk or negedge rst_d_n) begin
        if (!rst_d_n) begin
            rg1     <= 2'b00;
            rg2     <= 2'b00;
            rg3     <= 2'b00;
            lk1     <= 1'b0;
            lk2     <= 1'b0;
            miss    <= '0;
            rarmed  <= 1'b0;
            alive_r <= 1'b1;
            lost_t  <= 1'b0;
            stale   <= 1'b0;
            div_g   <= 2'b00;
        end else begin
            rg1     <= ref_g;
            rg2     <= rg1;
            rg3     <= rg2;
            lk1     <= lock_ok;
            lk2     <= lk1;
            miss    <= miss_next;
            if (rg2 != rg3) rarmed <= 1'b1;
            alive_r <= alive_next;
            if (alive_r && !alive_next) lost_t <= ~lost_t;
            if (alive_r && !alive_next) stale <= 1'b1;
            else if (!lk2)              stale <= 1'b0;
            div_g   <= {div_g[0], ~div_g[1]};
        end
    end

    // ---- the lock flag: cleared at once while osc_ok is low, released on div_clk ----
    logic os_rn, os1, os2;
    assign os_rn = rst_d_n & osc_ok;
    always_ff @(posedge div_clk or negedge os_rn) begin
        if (!os_rn) begin
            os1 <= 1'b0;
            os2 <= 1'b0;
        end else begin
            os1 <= 1'b1;
            os2 <= os1;
        end
    end
    always_ff @(posedge div_clk or negedge os2) begin
        if (!os2) locked_d <= 1'b0;
        else      locked_d <= lk2 & alive_next & ~stale;
    end
endmodule

`default_nettype wire
