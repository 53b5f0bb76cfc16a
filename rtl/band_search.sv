// band_search: finds the coarse band whose range brackets 3.2 GHz, with injection off and the
// DAC at mid code (the sequencer's BAND mode holds both), by counting div_clk against clk.
//
// Bands: 0 the fastest, 31 the slowest (b4 the MSB, 1 = capacitor in); the frequency falls as
// the code rises. At 3.2 GHz div_clk (output / 32) is 100 MHz, the same as clk.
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
// Search: successive approximation on the five band bits, from band 16. A probe sets the band,
// waits (DAC_WAIT periods before the first probe, for the DAC's RC filter, 0.8 us time constant:
// 512 periods are 6.4 time constants; SETTLE periods after each band change, for the band's
// bias nodes, about 25 ns: 32 periods are 320 ns), then counts n over WIN periods. The target
// count is n0 = WIN (100 MHz). A probe answers "fast" when n >= n0 and the search keeps its bit
// set (the band sought is at that code or slower). After five probes c is the slowest band
// found fast, and c + 1 (the fastest found slow) was probed too; the band taken is whichever of
// the two has n nearer n0 (c on a tie). Every probe is at DAC mid code except the end probes.
//   No band found fast: band 0 is probed at mid code (a sixth probe); if it is fast, c = 0 as
//   above. If it is slow, band 0 is probed again with the DAC at its top code 255 (rail_hi, the
//   fastest point of its fine-tune range; DAC_WAIT periods for the filter, then WIN): if it is
//   fast there (n >= n0), band 0 brackets 3.2 GHz and is taken; if not, no band reaches
//   3.2 GHz: fail, every band too slow (fail_fast = 0).
//   Every band fast (c = 31): band 31 is probed again with the DAC at code 0 (rail_lo, the
//   slowest point of its range): if n <= n0 there, band 31 brackets 3.2 GHz and is taken; if
//   not, fail, every band too fast (fail_fast = 1).
// So fail = 1 means that no band brackets 3.2 GHz over its fine-tune range (the DAC's range, with
// injection off), to within one count (3.125 MHz at the output) at the end band's end code.
// On fail the search stays idle (the sequencer stays in BAND, the DAC back at mid code) until en
// falls; the band shows the end band probed last (0 too slow, 31 too fast).
//
// Resolution, WIN = 1024: one count is 100 MHz / 1024 = 97.7 kHz at div_clk, 3.125 MHz at
// 3.2 GHz, i.e. 0.24 of the smallest band step (13 MHz) and 0.15 of the largest (21 MHz). Each
// n is within one count of its band's mid-code frequency, so the band taken has its mid-code
// frequency within half a band step plus one count (0.74 of a band step at the 13 MHz steps,
// 0.65 at 21 MHz) of 3.2 GHz; when 3.2 GHz lies nearer one of the two neighbours by more than
// two counts, that neighbour is taken.
// Time: 512 + 1024 + 4 * (32 + 1024) = 5760 periods, 57.6 us, from the start of BAND to the
// band taken; a sixth probe (no band fast) adds 1056 (68.2 us in all), an end probe at the DAC's
// end code 1536 more (band 0: 83.5 us; band 31: 73.0 us).
//
// en: 1 while the sequencer is in BAND; a 0 for one cycle or more stops and clears the search,
// and a rising en starts a new one. done: the search ended with a band (held while en stays 1).
// band: the band probed, then the band taken (held after en falls, until the next search).
// rail_hi, rail_lo: the DAC wanted at code 255 / 0 for an end probe (registered; nepilo_ctrl holds
// the accumulator there instead of mid code). fail_fast: with fail, every band was too fast.
// cnt: n at the band taken at mid code, 0 before done.
`default_nettype none

module band_search #(
    parameter int WIN      = 1024,   // reference periods counted per probe
    parameter int SETTLE   = 32,     // reference periods after a band change
    parameter int DAC_WAIT = 512,    // reference periods before the first probe
    parameter int CW       = 13      // counter width: n < 2^CW (div_clk below 8 * 100 MHz)
) (
    input  wire logic          clk,
    input  wire logic          rst_n,
    input  wire logic          div_clk,
    input  wire logic          rst_d_n,
    input  wire logic          en,
    output logic      [4:0]    band,
    output logic               done,
    output logic               fail,
    output logic               fail_fast,
    output logic               rail_hi,
    output logic               rail_lo,
    output logic      [CW-1:0] cnt
);
    localparam logic [CW-1:0] N0 = CW'(WIN);
    localparam int TW = 16;           // timer width (WIN, SETTLE, DAC_WAIT below 2^16)
    localparam logic [TW-1:0] T_WIN    = TW'(WIN - 1);
    localparam logic [TW-1:0] T_SETTLE = TW'(SETTLE - 1);
    localparam logic [TW-1:0] T_DAC    = TW'(DAC_WAIT - 1);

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
    logic          have_yes, have_no, extra, at_rail;
    logic [CW-1:0] n_yes, n_no;  // n at c, and the largest n of a slow probe (at c + 1)
    logic [2:0]    bitn;         // bit being decided (4..0)

    logic [CW-1:0] n;
    logic          fast;
    assign n    = now_bin - n_start;
    assign fast = (n >= N0);

    // decision of this probe (combinational, used at the window's last edge)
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
            done     <= 1'b0;
            fail     <= 1'b0;
            fail_fast <= 1'b0;
            cnt      <= '0;
        end else if (!en) begin
            st       <= S_IDLE;
            done     <= 1'b0;
            fail     <= 1'b0;
            fail_fast <= 1'b0;
            rail_hi  <= 1'b0;
            rail_lo  <= 1'b0;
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
                    end else begin
                        timer    <= T_SETTLE;
                        if (at_rail) begin
                            // the end band at the DAC's end code: it brackets 3.2 GHz or none does
                            rail_hi <= 1'b0;
                            rail_lo <= 1'b0;
                            if (rail_hi ? fast : (n <= N0)) begin
                                band <= probe;
                                cnt  <= rail_hi ? n_no : n_yes;   // its count at mid code
                                done <= 1'b1;
                                st   <= S_DONE;
                            end else begin
                                fail      <= 1'b1;
                                fail_fast <= rail_lo;
                                st        <= S_FAIL;
                            end
                        end else begin
                            c        <= c_new;
                            have_yes <= yes_new;
                            have_no  <= no_new;
                            n_yes    <= nyes_new;
                            n_no     <= nno_new;
                            if (extra && !fast) begin
                                // band 0 slow at mid code: probe it at the DAC's top code
                                at_rail <= 1'b1;
                                rail_hi <= 1'b1;
                                timer   <= T_DAC;
                                st      <= S_WAIT;
                            end else if (extra) begin
                                band <= pick;
                                cnt  <= (pick == 5'd0) ? n : n_no;
                                done <= 1'b1;
                                st   <= S_DONE;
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
                            end else if (!no_new) begin
                                // every band fast at mid code (c = 31): probe band 31 at code 0
                                at_rail <= 1'b1;
                                rail_lo <= 1'b1;
                                timer   <= T_DAC;
                                st      <= S_WAIT;
                            end else begin
                                band <= pick;
                                cnt  <= (pick == c_new) ? nyes_new : nno_new;
                                done <= 1'b1;
                                st   <= S_DONE;
                            end
                        end
                    end
                end
                default: ;   // S_DONE, S_FAIL: idle until en falls
            endcase
        end
    end
endmodule

`default_nettype wire
