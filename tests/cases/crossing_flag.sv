// A test netlist for benches/crossings.py (tests/test_crossings.py): a flag made in clock a's
// domain and used in clock b's. ONE_FLOP = 1 takes it through one flip-flop of b's domain (the
// slip the check must refuse), ONE_FLOP = 0 through two (passes). RST_ONE = 1 releases b's
// reset through one flip-flop instead of two.
module crossing_flag #(parameter bit ONE_FLOP = 0, parameter bit RST_ONE = 0) (
    input  wire logic clk_a,
    input  wire logic clk_b,
    input  wire logic rst_n,
    input  wire logic d,
    output logic      y
);
    logic flag_a, s1, s2, rc_n, r1, rst_b_n, cnt;
    always_ff @(posedge clk_a or negedge rst_n)
        if (!rst_n) begin flag_a <= 1'b0; rc_n <= 1'b0; end
        else begin flag_a <= d; rc_n <= 1'b1; end
    always_ff @(posedge clk_b or negedge rc_n)
        if (!rc_n) begin r1 <= 1'b0; rst_b_n <= 1'b0; end
        else begin r1 <= 1'b1; rst_b_n <= RST_ONE ? 1'b1 : r1; end
    always_ff @(posedge clk_b or negedge rst_b_n)
        if (!rst_b_n) begin s1 <= 1'b0; s2 <= 1'b0; cnt <= 1'b0; end
        else begin
            s1 <= flag_a;
            s2 <= s1;
            cnt <= cnt ^ (ONE_FLOP ? s1 : s2);   // the flag's use in b's domain
        end
    assign y = cnt;
endmodule
