// nepilo_ctrl: the digital tuning path of Nepilo (first landing: no sequencer yet).
//
// Clock clk: the 100 MHz reference. rst_n: active low, asserted asynchronously; its release
// must be synchronous to clk, between a rising edge and the next falling edge (the level
// above synchronises it; the co-simulation wrapper releases it just after the first rising
// edge). Every flip-flop resets to a constant (the kit's library has reset flip-flops only);
// the preset codes reach the state and the outputs through `run` multiplexers, and the
// outputs are gated with rst_n, so band and dac show the presets and sel = inj_en = 0 from
// the moment rst_n is low, even before any flip-flop has seen a reset edge.
// The presets are static configuration: they are used while in reset and at the first
// active edge, and ignored after it.
//
// Ports
//   in  clk               100 MHz reference
//   in  rst_n             reset, active low
//   in  tdc_q[3:0]        GRO TDC count (wrapping count of rising edges of ring node s0)
//   in  tdc_p[4:0]        GRO TDC held ring nodes, tdc_p[i] = s_i
//   in  preset_band[4:0]  band code while in reset and at start
//   in  preset_acc[19:0]  accumulator at start: [19:12] DAC code, [11:0] fraction
//   in  preset_fine[7:0]  the TDC's fine count at start, 0..159
//   in  gain[3:0]         loop-gain shift: each pair moves acc by -(P - F) * 2^gain
//   out band[4:0]         coarse band to osc_core (b4 the MSB, 1 = capacitor in)
//   out dac[7:0]          DAC code to dac_r2r8 (d7 the MSB)
//   out sel               window select to edge_gen: 1 post-injection, 0 free; changes on the
//                         falling clk edge, so it is steady around each rising edge
//   out inj_en            injection enable to inj_pulse: 0 in reset, 1 after; changes on the
//                         falling clk edge like sel
//
// Timing (architecture page, "Timing of one reference period"). Rising edge k arms the
// window of period k; edge_gen captures sel just after edge k, so the window is framed by
// the sel value present at edge k, and inj_pulse injects in period k if inj_en was high at
// edge k. At edge k+1 the TDC is read: its count is that window's. So at each rising edge
// win_sel_r <= sel and win_inj_r <= inj_en register the tags of the window being armed, and
// the next edge reads the count together with those tags.
// Sequence from reset (released just after rising edge 0): window 0 is armed with sel = 0,
// inj_en = 0 and is not used; falling edge 0 sets inj_en = 1, sel = 1; window 1 gives P
// (read at edge 2), window 2 gives F (read at edge 3), and the accumulator takes its first
// step at edge 3; from then on one step every second edge.
//
// Loop (architecture page, "Correlated double sampling and the loop"): e = P - F per pair;
// acc <= sat(acc - (e <<< gain)), saturating at 0 and 2^20 - 1, so a slow oscillator
// (P < F) raises the DAC code. The sigma-delta (sdm2, MASH 1-1) takes acc[11:0]; its output
// (-1..+2) is added to acc[19:12], clamped to 0..255 and registered into dac every clk.
// Loop gain per pair of periods, with the figures of the loop-gain estimate (one fine count
// about 50 ps; a 1 MHz error gives 3.125 ps = 0.0625 counts a period; 0.12 to 0.19 MHz a code):
//   L = 0.0625 * Kdac * 2^gain / 4096 (Kdac in MHz a code); bandwidth = L / (2 pi * 20 ns).
//   gain 8: L = 4.7e-4 to 7.4e-4, 3.7 to 5.9 kHz around the 5 kHz target (6.3e-4);
//   gain 7 gives half of that and gain 9 twice. The co-simulation wrapper defaults to 8.
//
// TDC read: fine = 10*q + index(p) (tdc_decode); an invalid p pattern holds the previous fine
// value, and that window and the next are left out of the pairs (correlator). Nothing is
// flagged yet.
//
// Hooks for the sequencer (reset, band search, tune, locked, hold): inj_req (injection wanted),
// tune_en (the correlator may use windows and step acc), band_r (band search writes it).
`default_nettype none

module nepilo_ctrl (
    input  wire logic        clk,
    input  wire logic        rst_n,
    input  wire logic [3:0]  tdc_q,
    input  wire logic [4:0]  tdc_p,
    input  wire logic [4:0]  preset_band,
    input  wire logic [19:0] preset_acc,
    input  wire logic [7:0]  preset_fine,
    input  wire logic [3:0]  gain,
    output logic      [4:0]  band,
    output logic      [7:0]  dac,
    output logic             sel,
    output logic             inj_en
);
    localparam logic [19:0] ACC_MAX = 20'hFFFFF;

    // ---- run: 0 in reset, 1 from the first rising edge after reset ----
    // Gated with rst_n as well, so the outputs are the presets (and sel = inj_en = 0) as soon as
    // rst_n is low, even before any flip-flop has seen a reset edge (simulation from time 0).
    logic run_r, run;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run_r <= 1'b0;
        else        run_r <= 1'b1;
    end
    assign run = run_r & rst_n;

    // ---- sequencer hooks (constant in this landing) ----
    logic inj_req;   // injection wanted (0 during band search)
    logic tune_en;   // correlator and accumulator active (0 during band search and hold)
    assign inj_req = 1'b1;
    assign tune_en = 1'b1;

    // ---- sel and inj_en: decided at the rising edge, launched at the falling edge ----
    // sel_p is the sel value for the next period: it toggles at every active rising edge and is
    // 1 out of reset, so falling edge 0 launches sel = 1. The falling-edge flops only copy
    // rising-edge state, so they are defined at their first edge even without a reset edge.
    logic sel_p, sel_n, inj_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sel_p <= 1'b1;
        else        sel_p <= ~sel_p;
    end
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_n <= 1'b0;
            inj_n <= 1'b0;
        end else begin
            sel_n <= sel_p;
            inj_n <= inj_req;
        end
    end
    assign sel    = sel_n & rst_n;
    assign inj_en = inj_n & rst_n;

    // ---- tags of the window armed at this rising edge, used when it is read at the next ----
    logic win_sel_r, win_inj_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win_sel_r <= 1'b0;   // sel in reset: window 0 is framed by it
            win_inj_r <= 1'b0;   // inj_en in reset
        end else begin
            win_sel_r <= sel;
            win_inj_r <= inj_en;
        end
    end

    // ---- TDC decode and pair correlation ----
    logic [7:0]        fine;
    logic              fine_ok;
    logic signed [8:0] e;
    logic              e_stb;

    tdc_decode u_dec (
        .q     (tdc_q),
        .p     (tdc_p),
        .fine  (fine),
        .valid (fine_ok)
    );

    correlator u_corr (
        .clk         (clk),
        .rst_n       (rst_n),
        .init        (~run),
        .preset_fine (preset_fine),
        .fine        (fine),
        .fine_ok     (fine_ok),
        .win_sel     (win_sel_r),
        .win_use     (win_inj_r & tune_en),
        .e           (e),
        .e_stb       (e_stb)
    );

    // ---- band ----
    logic [4:0] band_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) band_r <= 5'd0;
        else        band_r <= band;
    end
    assign band = run ? band_r : preset_band;

    // ---- accumulator: acc <= sat(acc - (e <<< gain)) once per pair ----
    logic        [19:0] acc_r, acc;
    logic signed [24:0] step;      // |e| <= 159, 159 * 2^15 < 2^24
    logic signed [25:0] acc_sum;
    logic        [19:0] acc_next;

    assign acc      = run ? acc_r : preset_acc;
    assign step     = 25'(e) <<< gain;
    assign acc_sum  = $signed({6'b000000, acc}) - 26'(step);
    assign acc_next = acc_sum[25]                          ? 20'd0   :
                      (acc_sum > $signed({6'b0, ACC_MAX})) ? ACC_MAX : acc_sum[19:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     acc_r <= 20'd0;
        else if (e_stb) acc_r <= acc_next;
        else            acc_r <= acc;
    end

    // ---- second-order sigma-delta into the 8-bit DAC ----
    logic signed [2:0] sd_y;
    logic signed [9:0] dac_sum;
    logic        [7:0] dac_r;

    sdm2 #(.W(12)) u_sdm (
        .clk   (clk),
        .rst_n (rst_n),
        .x     (acc[11:0]),
        .y     (sd_y)
    );

    assign dac_sum = $signed({2'b00, acc[19:12]}) + 10'(sd_y);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   dac_r <= 8'd0;
        else if (dac_sum < 0)         dac_r <= 8'd0;
        else if (dac_sum > 10'sd255)  dac_r <= 8'd255;
        else                          dac_r <= dac_sum[7:0];
    end
    assign dac = run ? dac_r : preset_acc[19:12];
endmodule

`default_nettype wire
