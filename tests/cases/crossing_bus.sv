// A test netlist for benches/crossings.py's bus rule (tests/test_crossings.py): a 4-bit count
// made in clock a's domain and used in clock b's.
//   MODE 0: its registered Gray copy through two flip-flops a bit (passes);
//   MODE 1: the binary count itself through two flip-flops a bit (the slip the check must
//           refuse: several bits change at once);
//   MODE 2: a toggle handshake: a's register hs holds a copy of the count, loaded only when the
//           acknowledge (b's toggle, synchronised back) equals the request; b synchronises the
//           request (three flip-flops, the third to compare) and captures hs when it changed
//           (passes);
//   MODE 3: as 2, but b captures hs on a flag of its own domain that no synchroniser makes
//           (fails).
// JOIN = 1 adds a gate joining a's and b's flip-flops on the output pin j (fails).
module crossing_bus #(parameter int MODE = 0, parameter bit JOIN = 0) (
    input  wire logic       clk_a,
    input  wire logic       clk_b,
    input  wire logic       rst_n,
    output logic      [3:0] y,
    output logic            j
);
    logic [3:0] cnt, cnt_next, gray, hs, s1, s2, q;
    logic req, a1, a2, r1, r2, r3, ack, tick;
    assign cnt_next = cnt + 4'd1;
    always_ff @(posedge clk_a or negedge rst_n)
        if (!rst_n) begin
            cnt <= '0; gray <= '0; hs <= '0; req <= 1'b0; a1 <= 1'b0; a2 <= 1'b0;
        end else begin
            cnt  <= cnt_next;
            gray <= cnt_next ^ (cnt_next >> 1);
            a1   <= ack;
            a2   <= a1;
            if (a2 == req) begin
                hs  <= cnt;
                req <= ~req;
            end
        end
    always_ff @(posedge clk_b or negedge rst_n)
        if (!rst_n) begin
            s1 <= '0; s2 <= '0; q <= '0; r1 <= 1'b0; r2 <= 1'b0; r3 <= 1'b0; ack <= 1'b0; tick <= 1'b0;
        end else begin
            tick <= ~tick;
            if (MODE <= 1) begin
                s1 <= (MODE == 0) ? gray : cnt;
                s2 <= s1;
            end else begin
                r1  <= req;
                r2  <= r1;
                r3  <= r2;
                ack <= r3;
                if ((MODE == 2) ? (r2 != r3) : tick) q <= hs;
            end
        end
    assign y = (MODE <= 1) ? s2 : q;
    assign j = JOIN ? (cnt[0] & tick) : tick;
endmodule
