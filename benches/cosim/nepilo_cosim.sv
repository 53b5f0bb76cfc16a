`timescale 1ps/1ps
// nepilo_cosim: nepilo_ctrl behind one input vector and one output vector, for ngspice's
// d_cosim (simulation="ivlng"). Not synthesised.
//
// ngspice's d_cosim maps the nodes of a vector port MSB first: the first node listed for a
// port on the A-line is that vector's highest bit. So the A-line lists, in this order:
//   din  (12 bits) = [ref div fs q3 q2 q1 q0 p4 p3 p2 p1 p0]
//        din[11] ref, din[10] div (the divided output, div_clk), din[9] fs (edge_gen_div's
//        framing sample), din[8:5] tdc_q[3:0], din[4:0] tdc_p[4:0] (p_i = ring node s_i)
//   dout (25 bits) = [inj_en sel b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0 locked
//                     fp3 fp2 fp1 fp0 ff3 ff2 ff1 ff0 dith]
//        dout[24] inj_en, dout[23] sel, dout[22:18] band[4:0], dout[17:10] dac[7:0],
//        dout[9] locked (the lock flag), dout[8:5] fp[3:0] (post-injection frame code),
//        dout[4:1] ff[3:0] (free frame code, fp + 12 mod 16), to edge_gen_div's code inputs,
//        dout[0] dith (the GRO's step dither, to gro_tdc's dith input: a pseudo-random bit that
//        changes at the falling edge after the rising edge that launches sel = 1, once a
//        pair; 0 in reset)
//
// Power-on reset: rst_n is 0 from time 0 and is released right after the first rising edge
// of ref (that edge still sees reset). Start ref low in the deck. The logic's timing from there
// (rtl/nepilo_ctrl.sv, "Timing"): falling edge 0 reads the TDC (a window framed in reset with
// sel = 0, inj_en = 0, not used) and launches sel = 1, inj_en = 1; rising edge 1 fires the first
// pulse (inj_pulse_edge); falling edge 1 reads P, falling edge 2 reads F, the correlator takes
// the pair at rising edge 4 and the accumulator its first step at rising edge 5. The GRO's count
// at falling edge 0 is the base of the
// first window's count, so PRESET_FINE no longer needs to match the ring's initial state (it is
// kept as the register's reset value).
// Start mode (RST_START = 1): out of reset straight to TUNE with the presets, no band search and
// no FRAME: the frame code is PRESET_FRAME (fp's register reset value, taken in start mode) and
// ff = fp + 12, held while the loop tunes. The framing (FRAME) runs only after a band search,
// a lost reference, or the rail rule's band step (1024 periods with the DAC code at a rail,
// beyond the decks' runs of tens of periods from a mid-range code), so in these decks fs is
// read only in FRAME and has no effect; it comes in so that the deck's A-line carries it.
// The register port is idle (reg_en = 0), so the registers keep their reset values.
//
// Presets are parameters, set per run (they become nepilo_ctrl's register reset values), e.g.
//   iverilog -g2012 -s nepilo_cosim -P nepilo_cosim.PRESET_BAND=16 -P nepilo_cosim.GAIN=116
//            -P nepilo_cosim.PRESET_FRAME=1 ...
// GAIN is the GAIN register: [3:0] the loop-gain shift s, [7:4] its mantissa m, the step
// (e * m) <<< s, m = 0 read as 1 (nepilo_ctrl); the default 0x74 (116) is the register's reset
// value, m = 7, s = 4; a value below 16 is the plain shift e <<< GAIN.
module nepilo_cosim #(
    parameter logic [4:0]  PRESET_BAND  = 5'd16,
    parameter logic [19:0] PRESET_ACC   = 20'h80000,   // DAC code 128, fraction 0
    parameter logic [7:0]  PRESET_FINE  = 8'd0,
    parameter logic [3:0]  PRESET_FRAME = 4'd2,        // fp in start mode (RST_FRAME)
    parameter logic [7:0]  GAIN         = 8'h74        // GAIN register: m [7:4], s [3:0]
) (
    input  wire  [11:0] din,
    output wire  [24:0] dout
);
    wire       clk = din[11];
    wire       div_clk = din[10];
    wire       fs = din[9];
    wire [3:0] tdc_q = din[8:5];
    wire [4:0] tdc_p = din[4:0];

    reg rst_n = 1'b0;
    always @(posedge clk) rst_n <= 1'b1;

    wire [15:0] reg_rdata;
    wire [4:0]  band;
    wire [7:0]  dac;
    wire        sel, inj_en, locked, cal_fail, dith;
    wire [2:0]  mode;
    wire [3:0]  fp, ff;

    nepilo_ctrl #(
        .RST_BAND  (PRESET_BAND),
        .RST_ACC   (PRESET_ACC),
        .RST_FINE  (PRESET_FINE),
        .RST_GAIN  (GAIN),
        .RST_FRAME (PRESET_FRAME),
        .RST_START (1'b1)
    ) u_ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .tdc_q     (tdc_q),
        .tdc_p     (tdc_p),
        .fs        (fs),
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
        .ff        (ff),
        .dith      (dith)
    );

    assign dout = {inj_en, sel, band, dac, locked, fp, ff, dith};
endmodule
