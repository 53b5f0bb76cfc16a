// sdm2: second-order sigma-delta modulator, MASH 1-1, W-bit input.
//
// Two cascaded W-bit accumulators. Stage 1 adds x to s1 (carry c1); stage 2 adds stage 1's
// new residue to s2 (carry c2). Output y = c1 + c2 - c2(previous cycle), in -1..+2, so that
// y = x/2^W + (1 - z^-1)^2 * E2 with E2 stage 2's quantization error. For a constant x the sum
// of y over 2^W cycles is x to within +-1 (stage 1's carries sum to x exactly over 2^W cycles;
// stage 2's part telescopes), i.e. the mean is x/2^W to within 1/2^W.
// Combinational output from the registers and x; the caller registers it into the DAC code.
`default_nettype none

module sdm2 #(
    parameter int W = 12
) (
    input  wire logic                clk,
    input  wire logic                rst_n,
    input  wire logic        [W-1:0] x,
    output logic signed      [2:0]   y
);
    logic [W-1:0] s1_r, s2_r;
    logic         c2_d_r;
    logic [W:0]   sum1, sum2;

    assign sum1 = {1'b0, s1_r} + {1'b0, x};
    assign sum2 = {1'b0, s2_r} + {1'b0, sum1[W-1:0]};
    assign y    = $signed({2'b00, sum1[W]}) + $signed({2'b00, sum2[W]}) - $signed({2'b00, c2_d_r});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1_r   <= '0;
            s2_r   <= '0;
            c2_d_r <= 1'b0;
        end else begin
            s1_r   <= sum1[W-1:0];
            s2_r   <= sum2[W-1:0];
            c2_d_r <= sum2[W];
        end
    end
endmodule

`default_nettype wire
