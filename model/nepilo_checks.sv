`timescale 1fs/1fs
// nepilo_checks: assertions on the logic inside the model (model_top connects it to
// nepilo_ctrl's ports, to its accumulator, sigma-delta output, decoded TDC count and the band
// search's end-code requests, and to the model's window state). A failed assertion stops the
// run with $fatal: the model exits non-zero and prints "nepilo_model: assertion failed: ...".
//
// Mode order (modes 0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD, 5 FRAME), checked at every
// rising clk edge against the mode at the edge before:
//   RESET -> BAND (start = 0) or RESET -> TUNE (start mode: CTRL.start set when leaving RESET)
//   BAND  -> FRAME                 (no mode skipped: BAND never goes straight to TUNE or LOCKED)
//   FRAME -> TUNE                  (the framing done)
//   TUNE  -> LOCKED or HOLD, or FRAME (the rail rule's band step), or BAND (the rail rule at an
//            end band: band search again)
//   LOCKED -> TUNE or HOLD         (LOCKED only after TUNE)
//   HOLD  -> TUNE or FRAME         (HOLD only from TUNE or LOCKED; FRAME after a loss)
//   any mode -> RESET              (reset or CTRL.restart)
//   a mode outside 0..5 fails.
// What each mode holds, at every rising clk edge out of reset (the values read at an edge are
// those of the cycle before it; "two edges in a row" means a whole cycle in that mode):
//   BAND:  injection off (inj_en = 0); from the second edge in a row in BAND the DAC code is
//          the mid code 128, or the end code that the band search asks for (255 with rail_hi,
//          0 with rail_lo) at this edge or one of the two before (the request reaches the
//          accumulator one edge later and the registered DAC code two).
//   outside BAND and RESET, two edges in a row: the band is held, but for the sequencer's rail
//          step, TUNE -> FRAME: one band slower (+1) when the DAC code was 0 (acc[19:12] = 0) at
//          the edge before, one faster (-1) when it was 255, with the accumulator back at mid code.
//   HOLD, two edges in a row: the accumulator is frozen (the same value at both). FRAME, two
//          edges in a row: the same, but for the framing's retry, which sets it to the DAC
//          code that the framing asks for (fr_code << 12: 64, 192, 0 or 255; fr_try 1..4).
//   the model's window closed at every TDC read that the loop uses (the two reads of each pair
//   that steps the accumulator, e_stb: the logic reads at falling edges and takes a read two
//   rising edges later, so a step at rising edge n uses the F read of falling edge n - 2 and
//   the P read of falling edge n - 3, while the oscillator runs): the count read is that of a
//   whole window.
//   (With the divider-framed windows the window of a period opens where the chain's count puts
//   its code: in BAND, with the oscillator off frequency and injection off, and in FRAME, whose
//   codes step over all sixteen, a window may straddle a reference edge; the loop is off then.)
// Ranges: the sigma-delta's output -1..+2, the decoded TDC fine count 0..159 (when its pattern
// is valid).
module nepilo_checks (
    input wire              clk,
    input wire              rst_n,
    input wire [2:0]        mode,
    input wire [4:0]        band,
    input wire [7:0]        dac,
    input wire [19:0]       acc,
    input wire signed [2:0] sd_y,
    input wire [7:0]        fine,
    input wire              fine_ok,
    input wire              inj_en,
    input wire              rail_hi,    // band search: DAC wanted at 255 (end probe of band 0)
    input wire              rail_lo,    // band search: DAC wanted at 0 (end probe of band 31)
    input wire              win_open,   // the model: a window armed and not yet closed
    input wire              osc_run,    // the model: the oscillator runs (not held or stopped)
    input wire              e_stb,      // the logic's pair strobe: this edge's read ends a pair
    input wire [7:0]        fr_code,    // the framing's retry code (its try 1..4)
    input wire [2:0]        fr_try,     // the framing's try (0: the code in use at FRAME's entry)
    input wire              start_bit   // CTRL.start as the bench last wrote it (or RST_START)
);
    localparam logic [2:0] RESET = 3'd0, BAND = 3'd1, TUNE = 3'd2, LOCKED = 3'd3, HOLD = 3'd4,
                           FRAME = 3'd5;
    logic [2:0] prev = RESET;
    logic       prev_start = 1'b0;
    logic [4:0] prev_band = 5'd0;
    logic [19:0] prev_acc = 20'd0;
    logic [7:0] want = 8'd128, want1 = 8'd128, want2 = 8'd128;   // DAC code asked, now and before
    int         n_checked = 0;
    logic [2:0] open_rd = 3'b000;   // a window open at the reads of the last three falling edges
    always @(negedge clk) open_rd <= {open_rd[1:0], osc_run && win_open};

    function automatic bit allowed(logic [2:0] a, logic [2:0] b, logic start);
        if (a == b) return 1;
        if (b == RESET) return 1;
        case (a)
            RESET:  return (b == BAND && !start) || (b == TUNE && start);
            BAND:   return b == FRAME;
            FRAME:  return b == TUNE;
            TUNE:   return b == LOCKED || b == HOLD || b == BAND || b == FRAME;
            LOCKED: return b == TUNE || b == HOLD;
            HOLD:   return b == TUNE || b == FRAME;
            default: return 0;
        endcase
    endfunction

    function automatic string mname(logic [2:0] m);
        case (m)
            RESET: return "RESET"; BAND: return "BAND"; TUNE: return "TUNE";
            LOCKED: return "LOCKED"; HOLD: return "HOLD"; FRAME: return "FRAME";
            default: return $sformatf("mode %0d", m);
        endcase
    endfunction

    always @(posedge clk) begin
        if (rst_n) begin
            n_checked++;
            a_mode_range: assert (mode <= FRAME)
                else $fatal(1, "nepilo_model: assertion failed: mode %0d outside 0..5 at %0t fs", mode, $time);
            a_mode_order: assert (allowed(prev, mode, prev_start))
                else $fatal(1, "nepilo_model: assertion failed: mode %s -> %s at %0t fs", mname(prev), mname(mode), $time);
            want2 = want1;
            want1 = want;
            want  = rail_hi ? 8'd255 : (rail_lo ? 8'd0 : 8'd128);
            a_band_inj: assert (mode != BAND || !inj_en)
                else $fatal(1, "nepilo_model: assertion failed: injection on in BAND at %0t fs", $time);
            a_band_dac: assert (!(mode == BAND && prev == BAND) || dac == want || dac == want1 || dac == want2)
                else $fatal(1, "nepilo_model: assertion failed: DAC code %0d in BAND (asked %0d) at %0t fs",
                            dac, want, $time);
            a_band_held: assert (mode == BAND || mode == RESET || prev == BAND || prev == RESET
                                 || band == prev_band
                                 || (prev == TUNE && mode == FRAME && acc == 20'h80000
                                     && ((prev_acc[19:12] == 8'd0 && band == prev_band + 5'd1)
                                         || (prev_acc[19:12] == 8'd255 && band == prev_band - 5'd1))))
                else $fatal(1, "nepilo_model: assertion failed: band %0d -> %0d in %s at %0t fs",
                            prev_band, band, mname(mode), $time);
            a_hold_acc: assert (!((mode == HOLD && prev == HOLD) || (mode == FRAME && prev == FRAME))
                                || acc == prev_acc
                                || (mode == FRAME && fr_try != 3'd0 && acc == {fr_code, 12'd0}))
                else $fatal(1, "nepilo_model: assertion failed: accumulator %0d -> %0d in %s at %0t fs",
                            prev_acc, acc, mname(mode), $time);
            a_win_closed: assert (!e_stb || !(open_rd[1] || open_rd[2]))
                else $fatal(1, "nepilo_model: assertion failed: a window open at the TDC read at %0t fs", $time);
            a_sdm: assert (sd_y >= -3'sd1 && sd_y <= 3'sd2)
                else $fatal(1, "nepilo_model: assertion failed: sigma-delta output %0d outside -1..+2 at %0t fs", sd_y, $time);
            a_fine: assert (!fine_ok || fine <= 8'd159)
                else $fatal(1, "nepilo_model: assertion failed: TDC fine count %0d outside 0..159", fine);
            prev = mode;
            prev_band = band;
            prev_acc = acc;
        end else begin
            prev = RESET;
        end
        prev_start = start_bit;
    end
endmodule
