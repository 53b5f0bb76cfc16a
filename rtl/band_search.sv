// band_search: finds the coarse band whose range brackets 3.2 GHz, then the DAC code of that
// band whose free-running frequency lies just below 3.2 GHz + one count (3.125 MHz), with
// injection off (the sequencer's BAND mode), by counting div_clk against clk. It asks for the
// DAC code itself (dac; nepilo_ctrl holds the accumulator at that code in BAND).
//
// Bands: 0 the fastest, 31 the slowest (b4 the MSB, 1 = capacitor in); the frequency falls as
// the band code rises and rises with the DAC code. At 3.2 GHz div_clk (output / 32) is 100 MHz,
// the same as clk.
//
// Counting across the domains: div_clk drives a CW-bit binary counter in its own domain and a
// registered Gray copy of it (one bit changes per div_clk edge). clk samples the Gray copy
// through a two-flip-flop synchroniser (gs1, gs2) and converts it back to binary, so each
// sample is the count at that edge or one less, never a mix of bits. A measurement is the
// difference of two samples WIN clk periods apart: the synchroniser's delay is the same at both
// ends, so n = div_clk edges in WIN reference periods, to within one count (the interval's
// fractional part, plus an edge inside a flip-flop's aperture at either end).
//   Crossing: div_clk -> clk, the Gray count (CW bits), two-flip-flop synchroniser.
//   The div_clk domain's reset (rst_d_n) comes from rst_sync (released on div_clk).
//
// Band search: successive approximation on the five band bits, from band 16, with the DAC at
// mid code 128. A probe sets the band, waits (DAC_WAIT periods before the first probe, for the
// DAC's RC filter, 0.8 us time constant: 512 periods are 6.4 time constants; SETTLE periods
// after each band change, for the band's bias nodes, about 25 ns: 32 periods are 320 ns), then
// counts n over WIN periods. The target count is n0 = WIN (100 MHz). A probe answers "fast" when
// n >= n0 and the search keeps its bit set (the band sought is at that code or slower). After
// five probes c is the slowest band found fast, and c + 1 (the fastest found slow) was probed
// too; the band taken is whichever of the two has n nearer n0 (c on a tie). Every probe of the
// band search is at DAC mid code except the end probes.
//   No band found fast: band 0 is probed at mid code (a sixth probe); if it is fast, c = 0 as
//   above. If it is slow, band 0 is probed again with the DAC at its top code 255 (the fastest
//   point of its fine-tune range; DAC_WAIT periods for the filter, then WIN): if it is fast
//   there (n >= n0), band 0 brackets 3.2 GHz and is taken; if not, no band reaches 3.2 GHz:
//   fail, every band too slow (fail_fast = 0).
//   Every band fast (c = 31): band 31 is probed again with the DAC at code 0 (the slowest point
//   of its range): if n <= n0 there, band 31 brackets 3.2 GHz and is taken; if not, fail, every
//   band too fast (fail_fast = 1).
// So fail = 1 means that no band brackets 3.2 GHz over its fine-tune range (the DAC's range, with
// injection off), to within one count (3.125 MHz at the output) at the end band's end code.
// On fail the search stays idle (the sequencer stays in BAND, the DAC back at mid code) until en
// falls; the band shows the end band probed last (0 too slow, 31 too fast).
//
// DAC search, once the band is taken (the band held, injection still off): successive
// approximation on the eight DAC bits with the same counter. c = 0; for bit 7 down to 0 the
// probe t = c | bit: the DAC at t, DSETTLE periods (128, 1.28 us: 1.6 time constants of the
// DAC's filter), then n over WIN periods; n >= N_DAC (1025: 3.2 GHz + 3.125 MHz; the tank's
// injection-lock range on transistors at typical is about -3.2 to +7.8 MHz of free-running
// offset, band 13: docs/failures/framing-lock-range.md) is "fast" and leaves the bit clear, a
// slower probe sets c = t. The
// DSETTLE wait also covers the band's bias nodes after a band change. The count averages the
// filter's remaining tail: after a move of m codes about 0.2 m is left at the window's start,
// whose mean over the window is about 0.016 m codes (1 code after bit 6's move of 64 codes, 2
// after the 127-code return from an end probe); bit j's probe moves 2^j codes.
// End: c is the highest code that read slow, and c + 1 (c < 255) a probe that read fast (each
// SAR step keeps that).
//   The varactors' tuning curve is S-shaped: flat near the DAC's ends, steep between (on
//   transistors at typical, band 13: 1.5 MHz over codes 0 to 64, 27 MHz over 96 to 208,
//   0.2 MHz over 224 to 255). The loop settles within a few MHz of the code found, and where
//   the curve is flat its gain falls and the code runs to a rail. So:
//   c > D_HI (208; c = 255: even the top code slow): when band > 0 the band steps one faster
//   (band - 1, about 13 to 21 MHz up, putting the code found about a band step lower on that
//   band's curve) and the DAC search runs again from c = 0 in that band.
//   c < D_LO (96; c = 0: no code read slow): when band < 31 the band steps one slower (band + 1)
//   and the DAC search runs again.
//   At most one band step per search: in the search after a step, at band 0 (c > D_HI) and at
//   band 31 (c < D_LO) the code found is taken.
// The code taken is c; done rises with dac at that code.
//
// Resolution, WIN = 1024: one count is 100 MHz / 1024 = 97.7 kHz at div_clk, 3.125 MHz at
// 3.2 GHz, i.e. 0.24 of the smallest band step (13 MHz) and 0.15 of the largest (21 MHz). Each
// n is within one count of its band's mid-code frequency, so the band taken has its mid-code
// frequency within half a band step plus one count (0.74 of a band step at the 13 MHz steps,
// 0.65 at 21 MHz) of 3.2 GHz; when 3.2 GHz lies nearer one of the two neighbours by more than
// two counts, that neighbour is taken. The DAC code taken c (0 < c < 255) read slow and c + 1
// fast, each to within one count: c's free-running frequency lies below 3.2 GHz + 3.125 MHz and
// c + 1's above 3.2 GHz, so c lies at 3.2 GHz to 3.2 GHz + 3.125 MHz to within one code's step
// (about 0.25 to 0.4 MHz on the steep middle of a band's tuning curve, more at its flat ends).
// Time: the band search 512 + 1024 + 4 * (32 + 1024) = 5760 periods, 57.6 us, from the start of
// BAND to the band taken; a sixth probe (no band fast) adds 1056 (68.2 us in all), an end probe
// at the DAC's end code 1536 more (band 0: 83.5 us; band 31: 73.0 us). Then the DAC search,
// 8 * (DSETTLE + WIN) = 9216 periods (92.2 us): done 14976 periods (149.8 us) from the start of
// BAND when no band step follows; a band step and the search again 9216 more (24192 periods,
// 241.9 us, with the plain band search's 5760).
//
// en: 1 while the sequencer is in BAND; a 0 for one cycle or more stops and clears the search
// (the DAC code back to 128), and a rising en starts a new one. done: the search ended with a
// band and a DAC code (held while en stays 1). band: the band probed, then the band taken, then
// the band of the DAC search (held after en falls, until the next search). dac: the DAC code
// wanted (registered): 128 during the band probes, 255 / 0 for an end probe, the probe t during
// the DAC search, then the code taken; 128 after a failure. fail_fast: with fail, every band was
// too fast. cnt: n at mid code at the band in use: the band search's count at the band taken,
// from its choice on, replaced after a band step by the count of the DAC search's first probe
// there (code 128); 0 before.
`default_nettype none

module band_search #(
    parameter int WIN      = 1024,   // reference periods counted per probe
    parameter int SETTLE   = 32,     // reference periods after a band change
    parameter int DAC_WAIT = 512,    // reference periods before the first probe
    parameter int DSETTLE  = 128,    // reference periods at each DAC probe before its count
    parameter int N_DAC    = 1025,   // the DAC search's target count: n >= N_DAC is fast
    parameter int D_LO     = 96,     // the DAC search's code taken below this: the band one slower
    parameter int D_HI     = 208,    // and above this: the band one faster (once a search)
    parameter int CW       = 13      // counter width: n < 2^CW (div_clk below 8 * 100 MHz)
) (
    input  wire logic          clk,
    input  wire logic          rst_n,
    input  wire logic          div_clk,
    input  wire logic          rst_d_n,
    input  wire logic          en,
    output logic      [4:0]    band,
    output logic      [7:0]    dac,
    output logic               done,
    output logic               fail,
    output logic               fail_fast,
    output logic      [CW-1:0] cnt
);
    localparam logic [CW-1:0] N0 = CW'(WIN);
    localparam logic [CW-1:0] ND = CW'(N_DAC);
    localparam int TW = 16;           // timer width (WIN, SETTLE, DAC_WAIT, DSETTLE below 2^16)
    localparam logic [TW-1:0] T_WIN    = TW'(WIN - 1);
    localparam logic [TW-1:0] T_SETTLE = TW'(SETTLE - 1);
    localparam logic [TW-1:0] T_DAC    = TW'(DAC_WAIT - 1);
    localparam logic [TW-1:0] T_DSET   = TW'(DSETTLE - 1);
    localparam logic [7:0]    D_MID    = 8'd128;
    localparam logic [7:0]    C_LO     = 8'(D_LO);
    localparam logic [7:0]    C_HI     = 8'(D_HI);

    // ---- div_clk domain: binary counter and its registered Gray copy ----
    logic [CW-1:0] dcnt_r, dgray_r, dcnt_next;
    assign dcnt_next = dcnt_r + 1'b1;
    always_ff @(posedge div_clk or negedge rst_d_n) begin
        if (!rst_d_n) begin
            dcnt_r  <= '0;
            dgray_r <= '0;
        end else begin
            dcnt_r  <= dcnt_next;
            dgray_r <= dcnt_next ^ (dcnt_next >> 1);
        end
    end

    // ---- clk domain: synchroniser and Gray to binary ----
    logic [CW-1:0] gs1, gs2, now_bin;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gs1 <= '0;
            gs2 <= '0;
        end else begin
            gs1 <= dgray_r;
            gs2 <= gs1;
        end
    end
    assign now_bin[CW-1] = gs2[CW-1];
    for (genvar i = CW - 2; i >= 0; i--) begin : g_g2b
        assign now_bin[i] = now_bin[i+1] ^ gs2[i];
    end

    // ---- search ----
    typedef enum logic [2:0] {S_IDLE, S_WAIT, S_COUNT, S_DONE, S_FAIL} st_t;
    st_t           st;
    logic [TW-1:0] timer;
    logic [CW-1:0] n_start;      // sample at the window's start
    logic [4:0]    probe;        // band probed
    logic [4:0]    c;            // slowest band found fast
    logic          have_yes, have_no, extra, at_rail, rail_hi, rail_lo;
    logic [CW-1:0] n_yes, n_no;  // n at c, and the largest n of a slow probe (at c + 1)
    logic [2:0]    bitn;         // band bit being decided (4..0)
    logic          dph;          // 0: the band search; 1: the DAC search
    logic [7:0]    dac_r;        // the DAC code wanted (the DAC search's probe t)
    logic [7:0]    dc;           // DAC search: the highest code read slow so far (0: none)
    logic [2:0]    dbit;         // DAC bit being decided (7..0)
    logic          dstep;        // DAC search: its band step made

    logic [CW-1:0] n;
    logic          fast, dslow;
    assign n     = now_bin - n_start;
    assign fast  = (n >= N0);
    assign dslow = (n < ND);

    // decision of this band probe (combinational, used at the window's last edge)
    logic [4:0]    c_new;
    logic          yes_new, no_new;
    logic [CW-1:0] nyes_new, nno_new;
    always_comb begin
        c_new    = c;
        yes_new  = have_yes;
        no_new   = have_no;
        nyes_new = n_yes;
        nno_new  = n_no;
        if (fast) begin
            c_new    = probe;
            yes_new  = 1'b1;
            nyes_new = n;
        end else if (!have_no || n > n_no) begin
            no_new  = 1'b1;
            nno_new = n;
        end
    end

    // the band taken once c, n_yes, n_no are final (have_yes = 1, have_no = 1)
    logic [4:0]    pick;
    logic [CW-1:0] d_yes, d_no;
    always_comb begin
        d_yes = nyes_new - N0;              // nyes_new >= N0
        d_no  = N0 - nno_new;               // nno_new < N0
        pick  = (d_no < d_yes) ? c_new + 5'd1 : c_new;
    end

    // at a band probe's last edge: the band taken (take), which, and its count at mid code
    logic          take;
    logic [4:0]    take_band;
    logic [CW-1:0] take_cnt;
    always_comb begin
        take      = 1'b0;
        take_band = pick;
        take_cnt  = nno_new;
        if (at_rail) begin
            // the end band at the DAC's end code: it brackets 3.2 GHz or none does
            take      = rail_hi ? fast : (n <= N0);
            take_band = probe;
            take_cnt  = rail_hi ? n_no : n_yes;
        end else if (extra) begin
            take     = fast;
            take_cnt = (pick == 5'd0) ? n : n_no;
        end else if (bitn == 3'd0 && yes_new && no_new) begin
            take     = 1'b1;
            take_cnt = (pick == c_new) ? nyes_new : nno_new;
        end
    end

    // at a DAC probe's last edge: the highest code read slow so far
    logic [7:0] dc_new;
    assign dc_new = dslow ? dac_r : dc;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= S_IDLE;
            timer    <= '0;
            n_start  <= '0;
            probe    <= 5'd16;
            band     <= 5'd16;
            c        <= 5'd0;
            have_yes <= 1'b0;
            have_no  <= 1'b0;
            extra    <= 1'b0;
            at_rail  <= 1'b0;
            rail_hi  <= 1'b0;
            rail_lo  <= 1'b0;
            n_yes    <= '0;
            n_no     <= '0;
            bitn     <= 3'd4;
            dph      <= 1'b0;
            dac_r    <= D_MID;
            dc       <= 8'd0;
            dbit     <= 3'd7;
            dstep    <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
            fail_fast <= 1'b0;
            cnt      <= '0;
        end else if (!en) begin
            st       <= S_IDLE;
            dph      <= 1'b0;
            done     <= 1'b0;
            fail     <= 1'b0;
            fail_fast <= 1'b0;
            rail_hi  <= 1'b0;
            rail_lo  <= 1'b0;
            dac_r    <= D_MID;
        end else begin
            case (st)
                S_IDLE: begin
                    probe    <= 5'd16;
                    band     <= 5'd16;
                    c        <= 5'd0;
                    have_yes <= 1'b0;
                    have_no  <= 1'b0;
                    extra    <= 1'b0;
                    at_rail  <= 1'b0;
                    rail_hi  <= 1'b0;
                    rail_lo  <= 1'b0;
                    bitn     <= 3'd4;
                    dph      <= 1'b0;
                    dac_r    <= D_MID;
                    dstep    <= 1'b0;
                    cnt      <= '0;
                    timer    <= T_DAC;
                    st       <= S_WAIT;
                end
                S_WAIT: begin
                    if (timer == '0) begin
                        n_start <= now_bin;
                        timer   <= T_WIN;
                        st      <= S_COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                S_COUNT: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (dph) begin
                        // ---- the DAC search: this probe's decision ----
                        timer <= T_DSET;
                        st    <= S_WAIT;
                        if (dbit == 3'd7 && dstep) cnt <= n;   // code 128 after the band step
                        if (dbit != 3'd0) begin
                            dc    <= dc_new;
                            dbit  <= dbit - 3'd1;
                            dac_r <= dc_new | (8'd1 << (dbit - 3'd1));
                        end else if (dc_new > C_HI && band != 5'd0 && !dstep) begin
                            // on the flat top of the band's curve (slow even at the top code,
                            // at 255): one band faster, the DAC search again
                            band  <= band - 5'd1;
                            dstep <= 1'b1;
                            dc    <= 8'd0;
                            dbit  <= 3'd7;
                            dac_r <= D_MID;
                        end else if (dc_new < C_LO && band != 5'd31 && !dstep) begin
                            // on the flat bottom of the band's curve (fast even at code 0, at
                            // 0): one band slower, the DAC search again
                            band  <= band + 5'd1;
                            dstep <= 1'b1;
                            dc    <= 8'd0;
                            dbit  <= 3'd7;
                            dac_r <= D_MID;
                        end else begin
                            dac_r <= dc_new;         // the code taken
                            done  <= 1'b1;
                            st    <= S_DONE;
                        end
                    end else begin
                        // ---- the band search: this probe's decision ----
                        timer    <= T_SETTLE;
                        c        <= c_new;
                        have_yes <= yes_new;
                        have_no  <= no_new;
                        n_yes    <= nyes_new;
                        n_no     <= nno_new;
                        if (at_rail) begin
                            rail_hi <= 1'b0;
                            rail_lo <= 1'b0;
                        end
                        if (take) begin
                            // the band taken: the DAC search from c = 0 there
                            band  <= take_band;
                            cnt   <= take_cnt;
                            dph   <= 1'b1;
                            dc    <= 8'd0;
                            dbit  <= 3'd7;
                            dac_r <= D_MID;
                            timer <= T_DSET;
                            st    <= S_WAIT;
                        end else if (at_rail) begin
                            fail      <= 1'b1;
                            fail_fast <= rail_lo;
                            dac_r     <= D_MID;
                            st        <= S_FAIL;
                        end else if (extra) begin
                            // band 0 slow at mid code: probe it at the DAC's top code
                            at_rail <= 1'b1;
                            rail_hi <= 1'b1;
                            dac_r   <= 8'd255;
                            timer   <= T_DAC;
                            st      <= S_WAIT;
                        end else if (bitn != 3'd0) begin
                            probe <= c_new | (5'd1 << (bitn - 3'd1));
                            band  <= c_new | (5'd1 << (bitn - 3'd1));
                            bitn  <= bitn - 3'd1;
                            st    <= S_WAIT;
                        end else if (!yes_new) begin
                            probe <= 5'd0;
                            band  <= 5'd0;
                            extra <= 1'b1;
                            st    <= S_WAIT;
                        end else begin
                            // every band fast at mid code (c = 31): probe band 31 at code 0
                            at_rail <= 1'b1;
                            rail_lo <= 1'b1;
                            dac_r   <= 8'd0;
                            timer   <= T_DAC;
                            st      <= S_WAIT;
                        end
                    end
                end
                default: ;   // S_DONE, S_FAIL: idle until en falls
            endcase
        end
    end

    assign dac = dac_r;
endmodule

`default_nettype wire
