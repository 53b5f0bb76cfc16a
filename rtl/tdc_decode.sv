// tdc_decode: GRO TDC code to fine count (combinational).
//
// The gated ring has five inverting stages s0 -> s1 -> s2 -> s3 -> s4 -> s0 and a 4-bit
// wrapping counter q of rising edges of s0 (architecture page, "GRO TDC code"). After a
// rising edge of s0 the held nodes pass through ten states, index 0 to 9 (written below as
// s0 s1 s2 s3 s4, as on the architecture page); then back to index 0 with q one higher.
//   fine = 10*q + index, 0..159 (the modulo 160 is implicit: q <= 15, index <= 9).
// Any other node pattern (22 of the 32) is invalid: valid = 0 and fine = 10*q (a value the
// caller must not use; nepilo_ctrl then holds its previous fine value).
//
// Ports: q[3:0] the count, p[4:0] the held ring nodes (p[i] = s_i); fine[7:0]; valid.
`default_nettype none

module tdc_decode (
    input  wire logic [3:0] q,
    input  wire logic [4:0] p,
    output logic      [7:0] fine,
    output logic            valid
);
    logic [4:0] s;       // s0 s1 s2 s3 s4, left to right as on the architecture page
    logic [3:0] index;

    assign s = {p[0], p[1], p[2], p[3], p[4]};

    always_comb begin
        valid = 1'b1;
        case (s)
            5'b11010: index = 4'd0;
            5'b10010: index = 4'd1;
            5'b10110: index = 4'd2;
            5'b10100: index = 4'd3;
            5'b10101: index = 4'd4;
            5'b00101: index = 4'd5;
            5'b01101: index = 4'd6;
            5'b01001: index = 4'd7;
            5'b01011: index = 4'd8;
            5'b01010: index = 4'd9;
            default: begin
                index = 4'd0;
                valid = 1'b0;
            end
        endcase
    end

    // 10*q = 8*q + 2*q, at most 150; plus index at most 9.
    assign fine = {1'b0, q, 3'b000} + {3'b000, q, 1'b0} + {4'b0000, index};
endmodule

`default_nettype wire
