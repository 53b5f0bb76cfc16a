// correlator: per-window TDC count and the pair difference e = P - F.
//
// Each rising clk edge reads the GRO TDC (fine, fine_ok) once. The count of the window that
// just ended is diff = (fine - fine_prev) mod 160. The window read at rising edge k+1 was
// armed at rising edge k; its tags win_sel (the sel value edge_gen captured for it) and
// win_use (injection was enabled for its period, and the loop is tuning) come from
// nepilo_ctrl, which registers them at edge k.
//   win_use & win_sel = 1: a post-injection window, its count is stored as P.
//   win_use & win_sel = 0: a free window, count F; if a P is held, e = P - F is output for
//                          this edge (e_stb = 1) and the pair is consumed.
//   win_use = 0: no sample; a held P is dropped, so a pair never straddles a pause.
// Correlator weights: +1 for P, -1 for F, one output per pair (post-injection then free).
//
// Invalid TDC pattern (fine_ok = 0): fine_prev keeps its value (the previous fine count), this
// window is dropped, and so is the next one (its diff spans two windows); a held P is dropped.
// Nothing is flagged yet (a lock detector may count these later).
//
// init = 1 on the first active edge after reset: fine_prev is then taken from preset_fine
// (the TDC's fine count when the run starts), so the first window is counted right.
`default_nettype none

module correlator (
    input  wire logic              clk,
    input  wire logic              rst_n,
    input  wire logic              init,
    input  wire logic        [7:0] preset_fine,
    input  wire logic        [7:0] fine,
    input  wire logic              fine_ok,
    input  wire logic              win_sel,
    input  wire logic              win_use,
    output logic signed      [8:0] e,
    output logic                   e_stb
);
    logic [7:0] fine_prev_r;   // last good fine count
    logic [7:0] p_cnt_r;       // count of the last post-injection window
    logic       p_ok_r;        // p_cnt_r holds a P waiting for its F
    logic       skip_r;        // the previous read was invalid: this diff spans two windows

    logic [7:0] fine_prev;
    logic [8:0] d_raw;
    logic [7:0] diff;          // count of the window just read
    logic       sample_ok;

    assign fine_prev = init ? preset_fine : fine_prev_r;

    // (fine - fine_prev) mod 160, both in 0..159.
    assign d_raw = {1'b0, fine} - {1'b0, fine_prev};
    assign diff  = d_raw[8] ? 8'(d_raw + 9'd160) : d_raw[7:0];

    assign sample_ok = fine_ok & ~skip_r & win_use;
    assign e_stb     = sample_ok & ~win_sel & p_ok_r;
    assign e         = $signed({1'b0, p_cnt_r}) - $signed({1'b0, diff});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_prev_r <= 8'd0;
            p_cnt_r     <= 8'd0;
            p_ok_r      <= 1'b0;
            skip_r      <= 1'b0;
        end else begin
            fine_prev_r <= fine_ok ? fine : fine_prev;
            skip_r      <= ~fine_ok;
            if (!sample_ok) begin
                p_ok_r <= 1'b0;
            end else if (win_sel) begin
                p_cnt_r <= diff;
                p_ok_r  <= 1'b1;
            end else begin
                p_ok_r <= 1'b0;
            end
        end
    end
endmodule

`default_nettype wire
