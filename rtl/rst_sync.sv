// rst_sync: reset for the div_clk domain, asserted asynchronously with rst_n and released
// synchronously to clk_d.
//   rc_n (clk domain): cleared at once by rst_n, set at the first rising clk edge after rst_n
//   rises. r1, rst_d_n (clk_d domain): cleared at once by rc_n, released at the second rising
//   clk_d edge after rc_n rises, so the domain's flip-flops leave reset together and never on
//   a metastable release.
// rc_n is a register of clk's domain, not rst_n itself, so that the domain is reset in a
// simulation that starts with rst_n already low and releases it before clk_d's first edge (the
// co-simulation wrapper does): clk's first edge in reset clears rc_n, and that edge resets the
// clk_d flip-flops.
`default_nettype none

module rst_sync (
    input  wire logic clk,
    input  wire logic clk_d,
    input  wire logic rst_n,
    output logic      rst_d_n
);
    logic rc_n, r1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rc_n <= 1'b0;
        else        rc_n <= 1'b1;
    end
    always_ff @(posedge clk_d or negedge rc_n) begin
        if (!rc_n) begin
            r1      <= 1'b0;
            rst_d_n <= 1'b0;
        end else begin
            r1      <= 1'b1;
            rst_d_n <= r1;
        end
    end
endmodule

`default_nettype wire
