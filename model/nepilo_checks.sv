`timescale 1fs/1fs
// nepilo_checks: assertions on the logic inside the model (model_top connects it to
// nepilo_ctrl's ports and to its accumulator, sigma-delta output and decoded TDC count). A
// failed assertion stops the run with $fatal: the model exits non-zero and prints
// "nepilo_model: assertion failed: ...".
//
// Mode order (modes 0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD), checked at every rising clk
// edge against the mode at the edge before:
//   RESET -> BAND (start = 0) or RESET -> TUNE (start mode: CTRL.start set when leaving RESET)
//   BAND  -> TUNE                  (no mode skipped: BAND never goes straight to LOCKED)
//   TUNE  -> LOCKED or HOLD
//   LOCKED -> TUNE or HOLD         (LOCKED only after TUNE)
//   HOLD  -> TUNE                  (HOLD only from TUNE or LOCKED)
//   any mode -> RESET              (reset or CTRL.restart)
//   a mode outside 0..4 fails.
// Code ranges, at every rising clk edge out of reset: band 0..31, DAC code 0..255, the
// accumulator 0..2^20-1, the sigma-delta's output -1..+2, the decoded TDC fine count 0..159
// (when its pattern is valid).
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
    input wire              start_bit   // CTRL.start as the bench last wrote it (or RST_START)
);
    localparam logic [2:0] RESET = 3'd0, BAND = 3'd1, TUNE = 3'd2, LOCKED = 3'd3, HOLD = 3'd4;
    logic [2:0] prev = RESET;
    logic       prev_start = 1'b0;
    int         n_checked = 0;

    function automatic bit allowed(logic [2:0] a, logic [2:0] b, logic start);
        if (a == b) return 1;
        if (b == RESET) return 1;
        case (a)
            RESET:  return (b == BAND && !start) || (b == TUNE && start);
            BAND:   return b == TUNE;
            TUNE:   return b == LOCKED || b == HOLD;
            LOCKED: return b == TUNE || b == HOLD;
            HOLD:   return b == TUNE;
            default: return 0;
        endcase
    endfunction

    function automatic string mname(logic [2:0] m);
        case (m)
            RESET: return "RESET"; BAND: return "BAND"; TUNE: return "TUNE";
            LOCKED: return "LOCKED"; HOLD: return "HOLD";
            default: return $sformatf("mode %0d", m);
        endcase
    endfunction

    always @(posedge clk) begin
        if (rst_n) begin
            n_checked++;
            a_mode_range: assert (mode <= HOLD)
                else $fatal(1, "nepilo_model: assertion failed: mode %0d outside 0..4 at %0t fs", mode, $time);
            a_mode_order: assert (allowed(prev, mode, prev_start))
                else $fatal(1, "nepilo_model: assertion failed: mode %s -> %s at %0t fs", mname(prev), mname(mode), $time);
            // band, DAC code and accumulator are checked although their widths bound them: a
            // wider port or signal in the logic would show here
            /* verilator lint_off CMPCONST */
            a_band: assert (band <= 5'd31)
                else $fatal(1, "nepilo_model: assertion failed: band %0d", band);
            a_dac: assert (dac <= 8'd255)
                else $fatal(1, "nepilo_model: assertion failed: DAC code %0d", dac);
            a_acc: assert (acc <= 20'hFFFFF)
                else $fatal(1, "nepilo_model: assertion failed: accumulator %0d", acc);
            /* verilator lint_on CMPCONST */
            a_sdm: assert (sd_y >= -3'sd1 && sd_y <= 3'sd2)
                else $fatal(1, "nepilo_model: assertion failed: sigma-delta output %0d outside -1..+2 at %0t fs", sd_y, $time);
            a_fine: assert (!fine_ok || fine <= 8'd159)
                else $fatal(1, "nepilo_model: assertion failed: TDC fine count %0d outside 0..159", fine);
            prev = mode;
        end else begin
            prev = RESET;
        end
        prev_start = start_bit;
    end
endmodule
