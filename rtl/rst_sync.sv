// rst_sync: reset for a second clock domain: asserted asynchronously with rst_n, released
// synchronously to clk_d through two flip-flops (rst_d_n rises at the second rising clk_d edge
// after rst_n rises, so the domain's flip-flops leave reset together and never on a metastable
// release). Used for the div_clk domain of nepilo_ctrl.
`default_nettype none

module rst_sync (
    input  wire logic clk_d,
    input  wire logic rst_n,
    output logic      rst_d_n
);
    logic r1;
    always_ff @(posedge clk_d or negedge rst_n) begin
        if (!rst_n) begin
            r1      <= 1'b0;
            rst_d_n <= 1'b0;
        end else begin
            r1      <= 1'b1;
            rst_d_n <= r1;
        end
    end
endmodule

`default_nettype wire
