// correlator: per-window TDC count and the pair difference e = P - F.
//
// Each rising clk edge takes one read of the GRO TDC (fine, fine_ok), decoded from the copy that
// nepilo_ctrl holds: the TDC is read at a falling clk edge, when no window is open, copied at the
// next rising edge and taken here at the second rising edge after its read. The count of the window
// that the read closes is diff = (fine - fine_prev) mod 160. Its tags come from nepilo_ctrl,
// read at the same falling edge: win_sel (the sel that selected edge_gen_div's window of the
// interval up to that edge) and win_use (injection was enabled at the interval's rising edge,
// the loop is tuning and the reference was there).
//   win_use & win_sel = 1: a post-injection window, its count is stored as P.
//   win_use & win_sel = 0: a free window, count F; if a P is held, e = P - F is output for
//                          this edge (e_stb = 1) and the pair is consumed.
//   win_use = 0: no sample; a held P is dropped, so a pair never straddles a pause.
// win_fs, the framing sample fs of the same interval (edge_gen_div's window at code fp sampled
// at the interval's pulse; nepilo_ctrl takes it at the falling edge of the TDC read and copies
// it with the read), is stored with P; e_fs is the stored P's fs, presented with its pair
// (e_stb): the lock detector's second condition.
// Correlator weights: +1 for P, -1 for F, one output per pair (post-injection then free).
//
// Invalid TDC pattern (fine_ok = 0): fine_prev keeps its value (the previous fine count), this
// window is dropped, and so is the next one (its diff spans two windows); a held P is dropped.
// Nothing is flagged yet (a lock detector may count these later).
//
// init = 1 on the first active edge after reset: fine_prev is then taken from preset_fine. In
// nepilo_ctrl that edge sees the read registers' reset value (p = 00000, an invalid pattern), so
// the next diff is dropped (skip_r) and fine_prev is then the read of falling edge 0: the first
// window used counts from the GRO's own count at that read, and preset_fine need not match the
// ring's start state (it stays as the register's reset value).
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
    input  wire logic              win_fs,
    output logic signed      [8:0] e,
    output logic                   e_stb,
    output logic                   e_fs
);
    logic [7:0] fine_prev_r;   // last good fine count
    logic [7:0] p_cnt_r;       // count of the last post-injection window
    logic       p_ok_r;        // p_cnt_r holds a P waiting for its F
    logic       p_fs_r;        // fs of that P's interval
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
    assign e_fs      = p_fs_r;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_prev_r <= 8'd0;
            p_cnt_r     <= 8'd0;
            p_ok_r      <= 1'b0;
            p_fs_r      <= 1'b0;
            skip_r      <= 1'b0;
        end else begin
            fine_prev_r <= fine_ok ? fine : fine_prev;
            skip_r      <= ~fine_ok;
            if (!sample_ok) begin
                p_ok_r <= 1'b0;
            end else if (win_sel) begin
                p_cnt_r <= diff;
                p_fs_r  <= win_fs;
                p_ok_r  <= 1'b1;
            end else begin
                p_ok_r <= 1'b0;
            end
        end
    end
endmodule

`default_nettype wire
