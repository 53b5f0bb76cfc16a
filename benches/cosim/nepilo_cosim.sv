`timescale 1ps/1ps
// nepilo_cosim: nepilo_ctrl behind one input vector and one output vector, for ngspice's
// d_cosim (simulation="ivlng"). Not synthesised.
//
// ngspice's d_cosim maps the nodes of a vector port MSB first: the first node listed for a
// port on the A-line is that vector's highest bit. So the A-line lists, in this order:
//   din  (11 bits) = [ref div q3 q2 q1 q0 p4 p3 p2 p1 p0]
//        din[10] ref, din[9] div (the divided output, div_clk), din[8:5] tdc_q[3:0],
//        din[4:0] tdc_p[4:0] (p_i = ring node s_i)
//   dout (16 bits) = [inj_en sel b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 locked]
//        dout[15] inj_en, dout[14] sel, dout[13:9] band[4:0], dout[8:1] dac[7:0],
//        dout[0] locked (the lock flag)
//
// Power-on reset: rst_n is 0 from time 0 and is released right after the first rising edge
// of ref (that edge still sees reset), so that edge arms window 0 with sel = 0 and inj_en = 0
// and the GRO's state at that time must be PRESET_FINE. Start ref low in the deck.
// Start mode (RST_START = 1): out of reset straight to TUNE with the presets, no band search.
// The register port is idle (reg_en = 0), so the registers keep their reset values.
// Framing: the loop's decks frame the TDC windows with edge_gen (armed by the reference), not with
// the divider-framed edge_gen_div, and start mode enters FRAME only through the rail rule's band
// step (1024 periods with the DAC code at a rail, beyond the decks' runs of tens of periods from a
// mid-range code), so the logic's framing is not exercised here: its input fs is tied to 0 (no
// framing sample; it would only be read in FRAME) and its outputs fp, ff (the frame codes, the
// PRESET_FRAME reset value and fp + 10) go to no node. din and dout, hence the decks' d_cosim
// A-lines, are as before.
//
// Presets are parameters, set per run (they become nepilo_ctrl's register reset values), e.g.
//   iverilog -g2012 -s nepilo_cosim -P nepilo_cosim.PRESET_BAND=16 -P nepilo_cosim.GAIN=8 ...
module nepilo_cosim #(
    parameter logic [4:0]  PRESET_BAND = 5'd16,
    parameter logic [19:0] PRESET_ACC  = 20'h80000,   // DAC code 128, fraction 0
    parameter logic [7:0]  PRESET_FINE = 8'd0,
    parameter logic [3:0]  GAIN        = 4'd8
) (
    input  wire  [10:0] din,
    output wire  [15:0] dout
);
    wire       clk = din[10];
    wire       div_clk = din[9];
    wire [3:0] tdc_q = din[8:5];
    wire [4:0] tdc_p = din[4:0];

    reg rst_n = 1'b0;
    always @(posedge clk) rst_n <= 1'b1;

    wire [15:0] reg_rdata;
    wire [4:0]  band;
    wire [7:0]  dac;
    wire        sel, inj_en, locked, cal_fail;
    wire [2:0]  mode;
    wire [3:0]  fp, ff;   // frame codes: no node in the loop's decks (edge_gen, not edge_gen_div)

    nepilo_ctrl #(
        .RST_BAND  (PRESET_BAND),
        .RST_ACC   (PRESET_ACC),
        .RST_FINE  (PRESET_FINE),
        .RST_GAIN  (GAIN),
        .RST_START (1'b1)
    ) u_ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .tdc_q     (tdc_q),
        .tdc_p     (tdc_p),
        .fs        (1'b0),
        .reg_en    (1'b0),
        .reg_we    (1'b0),
        .reg_addr  (4'd0),
        .reg_wdata (16'd0),
        .reg_rdata (reg_rdata),
        .band      (band),
        .dac       (dac),
        .sel       (sel),
        .inj_en    (inj_en),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .mode      (mode),
        .fp        (fp),
        .ff        (ff)
    );

    assign dout = {inj_en, sel, band, dac, locked};
endmodule
