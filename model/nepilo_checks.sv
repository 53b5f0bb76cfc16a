`timescale 1fs/1fs
// nepilo_checks: assertions on the logic inside the model (model_top connects it to
// nepilo_ctrl's ports, to its accumulator and decoded TDC count, and to the model's window
// state and displayed TDC count). A failed assertion stops the
// run with $fatal: the model exits non-zero and prints "nepilo_model: assertion failed: ...".
//
// Mode order (modes 0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD, 5 FRAME), checked at every
// rising clk edge against the mode at the edge before:
//   RESET -> BAND (start = 0) or RESET -> TUNE (start mode: CTRL.start set when leaving RESET)
//   BAND  -> FRAME                 (no mode skipped: BAND never goes straight to TUNE or LOCKED)
//   FRAME -> TUNE                  (the framing done)
//   TUNE  -> LOCKED or HOLD; TUNE -> FRAME only as the rail rule's band step (the DAC code,
//            acc[19:12], at 0 or 255 at the edge before, and the band moved by one since: +1 from
//            code 0, -1 from code 255); TUNE -> BAND only as the rail rule at an end band (code 0
//            at band 31, or code 255 at band 0, at the edge before)
//   LOCKED -> TUNE or HOLD         (LOCKED only after TUNE); LOCKED -> FRAME and LOCKED -> BAND
//            as TUNE's (the rail rule acts in LOCKED too)
//   HOLD  -> FRAME only after a loss of the reference, HOLD -> TUNE only without one (HOLD
//            only from TUNE or LOCKED). The loss is the checks' own, from the reference that
//            the model makes (clk): a gap of 8 missing rising edges or more, ended while the mode
//            was TUNE, LOCKED or HOLD (the logic sees a loss when the reference returns, its
//            clock domain frozen in the mode it had), must be followed by FRAME when HOLD is
//            left; one of 2 or more may be (the reference watch's limit is 3 div_clk edges with
//            no change, so a gap of 2 or 3 periods can be seen as a loss); with none HOLD is left
//            to TUNE (CTRL.hold alone). A gap is forgotten when FRAME, BAND or RESET is entered
//            (the sequencer's lost_r).
//   any mode -> RESET              (reset or CTRL.restart)
// What each mode holds, at every rising clk edge out of reset (the values read at an edge are
// those of the cycle before it; "two edges in a row" means a whole cycle in that mode):
//   BAND:  injection off (inj_en = 0); from the second edge in a row in BAND, while the band
//          search probes its bands (band_search's dph low), the DAC code is the mid code 128, or
//          255 with band 0 shown, or 0 with band 31 shown, at this edge or one of the two before
//          (the band search's end probes: band 0 at the top code, band 31 at the bottom; the
//          code reaches the accumulator one edge after the band and the registered DAC code
//          two). This is the architecture page's rule, not the band search's own request, so a
//          request for the wrong code or at the wrong band fails. During its DAC search (dph
//          high) the DAC code is the one the search asks for (band_search's dac) at this edge or
//          one of the two before; that search's rule is the unit bench's to check
//          (tb/tb_ctrl.sv, its model of the rule at every probe).
//   outside BAND and RESET, two edges in a row: the band is held, but for the sequencer's rail
//          step, TUNE or LOCKED -> FRAME: one band slower (+1) when the DAC code was 0 (acc[19:12] = 0) at
//          the edge before, one faster (-1) when it was 255, with the accumulator back at mid code.
//   HOLD, two edges in a row: the accumulator is frozen (the same value at both). FRAME, two
//          edges in a row: the same, but for the framing's retry, which sets it to the DAC
//          code that the framing asks for (fr_code << 12: 16 and 32 codes either side of the
//          code FRAME was entered with; fr_try 1..4).
//   the model's window closed at every TDC read that the loop uses (the two reads of each pair
//   that steps the accumulator, e_stb: the logic reads at falling edges and takes a read two
//   rising edges later, so a step at rising edge n uses the F read of falling edge n - 2 and
//   the P read of falling edge n - 3, while the oscillator runs): the count read is that of a
//   whole window.
//   (With the divider-framed windows the window of a period opens where the chain's count puts
//   its code: in BAND, with the oscillator off frequency and injection off, and in FRAME, whose
//   codes step over all sixteen, a window may straddle a reference edge; the loop is off then.)
// The DAC code's mean (the sigma-delta and the DAC register): over every stretch of edges whose
//   cycle before was outside RESET and BAND with acc[19:12] within 1..253 (so that
//   acc[19:12] + the modulator's -1..+2 is never clamped), the sum of (dac - acc of the cycle
//   before, acc / 4096) stays within +-2 codes: MASH 1-1's output sums to its input's to within
//   stage 1's residue (< 1) and stage 2's carry (0 or 1), for any input sequence. A modulator
//   whose mean is not its input, or a DAC code taken from the wrong bits or cycle, walks off.
// The TDC read: from the third falling edge after reset on, the fine count the correlator takes
//   at each rising edge (tdc_decode of the read two falling edges back) is valid and equals the
//   count the model showed on tdc_q, tdc_p at that falling edge (model_fine): a read taken at
//   the wrong edge or stage, or a decode that maps a ring state wrongly, fails.
// Each of a_sdm_mean, a_tdc_read, a_band_dac and TUNE's two rules in a_mode_order was run against
//   a slip on a scratch copy of rtl/ (model, this work tree, 2026-12-21, tests/cases/model_tt.params):
//   the modulator's output without its second stage's delayed carry (a_sdm_mean stopped the cold
//   start at 59.66 us, the sum 2.5 codes off), tdc_decode on the first read stage instead of the
//   second (a_tdc_read at 62 ns), the band search's end codes swapped (a_band_dac at 68.31 us,
//   code 0 at band 0, the case band0_just_inside), the rail count without its rail condition
//   (a_mode_order, TUNE -> FRAME at 69.75 us); each passes on the design (the logic bench).
//   HOLD's exit tied to the loss (a_mode_order) was run the same way (2026-12-22): the sequencer
//   leaving HOLD to TUNE after a loss (lost_r ignored) stopped the case lost_reference at 123.18
//   us, and leaving it to FRAME always stopped the case registers (CTRL.hold alone) at 100.63 us.
// Removed, with the reason: the sigma-delta's output range -1..+2 and the decoded count's bound
//   0..159 followed from the RTL's structure (three carries; 10 q + index of a 4-bit q and a
//   0..9 index) and could not fail; the checks above test what those blocks compute. The mode's
//   range 0..5 (a_mode_range) could not fail either: the mode is the sequencer's state
//   register, loaded only from its next-state logic, whose every branch is one of the six
//   values (its default goes to RESET), and shown as RESET while rst_n is low; a_mode_order
//   checks the order of those values.
module nepilo_checks (
    input wire              clk,
    input wire              rst_n,
    input wire [2:0]        mode,
    input wire [4:0]        band,
    input wire [7:0]        dac,
    input wire [19:0]       acc,
    input wire [7:0]        fine,
    input wire              fine_ok,
    input wire              inj_en,
    input wire              win_open,   // the model: a window armed and not yet closed
    input wire              osc_run,    // the model: the oscillator runs (not held or stopped)
    input wire              e_stb,      // the logic's pair strobe: this edge's read ends a pair
    input wire [7:0]        fr_code,    // the framing's retry code (its try 1..4)
    input wire [2:0]        fr_try,     // the framing's try (0: the code in use at FRAME's entry)
    input wire              start_bit,  // CTRL.start as the bench last wrote it (or RST_START)
    input wire [7:0]        model_fine  // the model: the count tdc_q, tdc_p show now
);
    localparam logic [2:0] RESET = 3'd0, BAND = 3'd1, TUNE = 3'd2, LOCKED = 3'd3, HOLD = 3'd4,
                           FRAME = 3'd5;
    logic [2:0] prev = RESET;
    logic       prev_start = 1'b0;
    logic [4:0] prev_band = 5'd0;
    logic [19:0] prev_acc = 20'd0;
    logic [4:0] band1 = 5'd16, band2 = 5'd16;   // the band at the two edges before
    logic [7:0] bsd1 = 8'd128, bsd2 = 8'd128;   // the band search's requested code, the same
    real        sd_sum = 0.0;                   // the DAC code's sum less acc's, this stretch
    logic [19:0] acc_c = 20'd0;                 // acc of the cycle before this edge
    logic [2:0] mode_c = RESET;
    logic [7:0] fine_rd [3];                    // the model's count at the last falling edges
    int         n_neg = 0;                      // falling edges since reset
    always @(negedge clk) begin
        if (!rst_n) n_neg = 0;
        else n_neg++;
        fine_rd[2] = fine_rd[1];
        fine_rd[1] = fine_rd[0];
        fine_rd[0] = model_fine;
    end
    int         n_checked = 0;
    // the reference's gaps (missing rising edges), ended in TUNE, LOCKED or HOLD, since FRAME,
    // BAND or RESET was last entered: 2 or more (a loss the logic may see), 8 or more (one it
    // must see)
    localparam real TREF_FS = 10e6;             // the reference period, 10 ns, in fs
    realtime    t_rise = 0;                     // the last rising edge
    bit         rise_seen = 1'b0;
    bit         lost_any = 1'b0, lost_long = 1'b0;
    int         missing;
    logic [2:0] open_rd = 3'b000;   // a window open at the reads of the last three falling edges
    // a_win_closed's switch: the bench's slip case clears it (a tank that slips against the
    // reference moves its windows across the reads by construction) and counts those reads
    bit         win_check = 1'b1;
    int         win_open_reads = 0;  // pairs taken with a window open at one of their reads
    always @(negedge clk) open_rd <= {open_rd[1:0], osc_run && win_open};

    function automatic bit allowed(logic [2:0] a, logic [2:0] b, logic start, logic [7:0] code0,
                                   logic [4:0] band0, logic [4:0] band_now, bit lost_any, bit lost_long);
        if (a == b) return 1;
        if (b == RESET) return 1;
        case (a)
            RESET:  return (b == BAND && !start) || (b == TUNE && start);
            BAND:   return b == FRAME;
            FRAME:  return b == TUNE;
            TUNE, LOCKED:
                    return (b == LOCKED && a == TUNE) || (b == TUNE && a == LOCKED) || b == HOLD
                           || (b == FRAME && ((code0 == 8'd0 && band_now == band0 + 5'd1)
                                              || (code0 == 8'd255 && band_now == band0 - 5'd1)))
                           || (b == BAND && ((code0 == 8'd0 && band0 == 5'd31)
                                             || (code0 == 8'd255 && band0 == 5'd0)));
            HOLD:   return (b == TUNE && !lost_long) || (b == FRAME && lost_any);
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
            // a gap that ends at this edge, in the mode of the edge before
            missing = rise_seen ? int'(($realtime - t_rise) / TREF_FS + 0.5) - 1 : 0;
            if (prev == TUNE || prev == LOCKED || prev == HOLD) begin
                if (missing >= 2) lost_any = 1'b1;
                if (missing >= 8) lost_long = 1'b1;
            end
            a_mode_order: assert (allowed(prev, mode, prev_start, prev_acc[19:12], prev_band, band,
                                          lost_any, lost_long))
                else $fatal(1, "nepilo_model: assertion failed: mode %s -> %s at %0t fs%s", mname(prev), mname(mode), $time,
                            (prev == HOLD) ? (lost_long ? " (after a loss of the reference)"
                                              : (lost_any ? "" : " (no loss of the reference seen)")) : "");
            if (mode == FRAME || mode == BAND) begin
                lost_any = 1'b0;
                lost_long = 1'b0;
            end
            a_band_inj: assert (mode != BAND || !inj_en)
                else $fatal(1, "nepilo_model: assertion failed: injection on in BAND at %0t fs", $time);
            a_band_dac: assert (!(mode == BAND && prev == BAND)
                                || (model_top.u_ctrl.u_bs.dph === 1'b1
                                    && (dac == model_top.u_ctrl.bs_dac || dac == bsd1 || dac == bsd2))
                                || dac == 8'd128
                                || (dac == 8'd255 && (band == 5'd0 || band1 == 5'd0 || band2 == 5'd0))
                                || (dac == 8'd0 && (band == 5'd31 || band1 == 5'd31 || band2 == 5'd31)))
                else $fatal(1, "nepilo_model: assertion failed: DAC code %0d in BAND at band %0d at %0t fs",
                            dac, band, $time);
            a_band_held: assert (mode == BAND || mode == RESET || prev == BAND || prev == RESET
                                 || band == prev_band
                                 || ((prev == TUNE || prev == LOCKED) && mode == FRAME && acc == 20'h80000
                                     && ((prev_acc[19:12] == 8'd0 && band == prev_band + 5'd1)
                                         || (prev_acc[19:12] == 8'd255 && band == prev_band - 5'd1))))
                else $fatal(1, "nepilo_model: assertion failed: band %0d -> %0d in %s at %0t fs",
                            prev_band, band, mname(mode), $time);
            a_hold_acc: assert (!((mode == HOLD && prev == HOLD) || (mode == FRAME && prev == FRAME))
                                || acc == prev_acc
                                || (mode == FRAME && fr_try != 3'd0 && acc == {fr_code, 12'd0}))
                else $fatal(1, "nepilo_model: assertion failed: accumulator %0d -> %0d in %s at %0t fs",
                            prev_acc, acc, mname(mode), $time);
            if (e_stb && (open_rd[1] || open_rd[2])) win_open_reads++;
            a_win_closed: assert (!win_check || !e_stb || !(open_rd[1] || open_rd[2]))
                else $fatal(1, "nepilo_model: assertion failed: a window open at the TDC read at %0t fs", $time);
            // the DAC code's mean against acc (the cycle before's acc and mode)
            if (mode_c != RESET && mode_c != BAND && mode != RESET && mode != BAND
                && acc_c[19:12] >= 8'd1 && acc_c[19:12] <= 8'd253) begin
                sd_sum += real'(dac) - real'(acc_c[19:12]) - real'(acc_c[11:0]) / 4096.0;
                a_sdm_mean: assert (sd_sum <= 2.0 && sd_sum >= -2.0)
                    else $fatal(1, "nepilo_model: assertion failed: the DAC code's sum off acc's by %0.3f codes at %0t fs",
                                sd_sum, $time);
            end else sd_sum = 0.0;
            a_tdc_read: assert (n_neg < 3 || (fine_ok && fine == fine_rd[1]))
                else $fatal(1, "nepilo_model: assertion failed: TDC count %0d (valid %b) taken, the model showed %0d at the read at %0t fs",
                            fine, fine_ok, fine_rd[1], $time);
            prev = mode;
            band2 = band1;
            band1 = band;
            bsd2 = bsd1;
            bsd1 = model_top.u_ctrl.bs_dac;
            prev_band = band;
            prev_acc = acc;
            acc_c = acc;
            mode_c = mode;
        end else begin
            prev = RESET;
            mode_c = RESET;
            sd_sum = 0.0;
            lost_any = 1'b0;
            lost_long = 1'b0;
        end
        if (mode == RESET) begin
            lost_any = 1'b0;
            lost_long = 1'b0;
        end
        t_rise = $realtime;
        rise_seen = 1'b1;
        prev_start = start_bit;
    end
endmodule
