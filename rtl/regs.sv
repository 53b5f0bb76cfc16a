// regs: Nepilo's register block (16-bit registers, 4-bit address), clocked by clk.
//
// Interface (one synchronous port, clk domain):
//   reg_en, reg_we, reg_addr[3:0], reg_wdata[15:0] are sampled at the rising clk edge; a write
//   is reg_en = 1 and reg_we = 1 at that edge, and the register holds the new value from the
//   edge on. reg_rdata[15:0] is a combinational read of reg_addr (valid in the same cycle,
//   whatever reg_en); unused bits and unused addresses read 0. A write to a read-only register
//   or an unused address does nothing.
//
// Map (address: name, access, fields; reset values from the parameters):
//    0 CTRL        rw  [0] start    start mode: out of RESET straight to TUNE with the presets
//                                   (taken when leaving RESET; reset value RST_START)
//                      [1] inj_off  injection forced off (reset 0)
//                      [2] hold     force HOLD (reset 0)
//                      [3] restart  write 1: back to RESET, then calibrate again; reads 0
//    1 PRESET_BAND rw  [4:0]   band at start (RST_BAND)
//    2 PRESET_DAC  rw  [7:0]   accumulator's integer part acc[19:12] at start (RST_ACC[19:12])
//    3 PRESET_FRAC rw  [11:0]  accumulator's fraction acc[11:0] at start (RST_ACC[11:0])
//    4 PRESET_FINE rw  [7:0]   the TDC's fine count at start, 0..159 (RST_FINE): the correlator's
//                              first fine_prev, which the read of falling edge 0 replaces before
//                              any window is counted, so it need not match the ring's start
//    5 GAIN        rw  [3:0]   loop-gain shift s, [7:4] loop-gain mantissa m: the accumulator's
//                              step is (e * m) <<< s (nepilo_ctrl); m = 0 reads as 1, so a value
//                              with [7:4] = 0 gives the plain shift e <<< s (RST_GAIN: m = 7,
//                              s = 4, e * 112)
//    6 LOCK_WIN    rw  [7:0]   |e| (TDC counts) within which a pair counts as in lock
//                              (RST_LOCK_WIN)
//    7 LOCK_CNT    rw  [15:0]  in-window pairs in a row before the lock flag rises
//                              (RST_LOCK_CNT; 0 counts as 1)
//    8 STATUS      ro  [2:0] mode (0 RESET, 1 BAND, 2 TUNE, 3 LOCKED, 4 HOLD, 5 FRAME),
//                      [3] locked (the lock flag, synchronised into clk's domain), [4] cal_fail,
//                      [5] cal_fast (with cal_fail: every band too fast; 0: every band too slow),
//                      [6] frame_fail (the framing found no qualifying set of codes: FRAME idle,
//                      injection off, until a restart)
//    9 BAND        ro  [4:0]   band in use
//   10 DAC         ro  [7:0]   DAC code in use (acc[19:12])
//   11 SEARCH_CNT  ro  [12:0]  band search: div_clk edges counted over the window at the band
//                              it chose, at DAC mid code (the search window's length on
//                              frequency; after the DAC search's band step, that band's count at
//                              mid code); 0 before the band search has chosen its band, or when
//                              it failed
//   12 PRESET_FRAME rw [3:0]   post-injection frame code fp at start (RST_FRAME): taken in start
//                              mode with the band, DAC and TDC presets; in RESET fp shows it;
//                              the first code a reframe checks when no FRAME ran before
//   13 LOCK_SUM    rw  [15:0]  |sum of e| over each block of LOCK_CNT in-window pairs within
//                              which the loop counts as settled (RST_LOCK_SUM, 64; lock_detect)
//   14 FRAME       ro  [3:0]   fp in use (the framing's choice, or the preset), [7:4] ff in use
//                              (fp + M mod 16), [8] frame_fail (as STATUS[6]), [11:9] try: the
//                              framing's try in progress or last made (0 at the DAC code c0 in
//                              use when FRAME was entered, 1..4 its retries at DAC codes c0 - 16,
//                              c0 + 16, c0 - 32, c0 + 32, clamped to 0..255; 0 in RESET); a new
//                              field, bits 9 to 11 read 0 before it
//   15 FRAME_MAP   ro  [15:0]  bit c: code c held the pulse (fs = 1 in the majority of its
//                              reads) in the last full sweep of the framing; 0 before one
//   (12, 14 and 15 were unused before the framing; the other addresses are as they were)
//
// Every register resets asynchronously to its parameter. The outputs are the constants while
// rst_n is low (not only once a flip-flop has seen a reset edge), so the presets are known in
// reset from time 0 of a simulation; after reset they are the registers.
// restart is the write strobe itself (combinational from the port, for the edge that samples
// the write): the sequencer enters RESET at that edge.
`default_nettype none

module regs #(
    parameter logic [4:0]  RST_BAND       = 5'd16,
    parameter logic [19:0] RST_ACC        = 20'h80000,
    parameter logic [7:0]  RST_FINE       = 8'd0,
    parameter logic [7:0]  RST_GAIN       = 8'h74,
    parameter logic        RST_START      = 1'b0,
    parameter logic [7:0]  RST_LOCK_WIN   = 8'd2,
    parameter logic [15:0] RST_LOCK_CNT   = 16'd256,
    parameter logic [15:0] RST_LOCK_SUM   = 16'd64,
    parameter logic [3:0]  RST_FRAME      = 4'd2
) (
    input  wire logic        clk,
    input  wire logic        rst_n,
    // port
    input  wire logic        reg_en,
    input  wire logic        reg_we,
    input  wire logic [3:0]  reg_addr,
    input  wire logic [15:0] reg_wdata,
    output logic      [15:0] reg_rdata,
    // configuration out
    output logic             start,
    output logic             inj_off,
    output logic             hold,
    output logic             restart,
    output logic      [4:0]  preset_band,
    output logic      [19:0] preset_acc,
    output logic      [7:0]  preset_fine,
    output logic      [7:0]  gain,
    output logic      [7:0]  lock_win,
    output logic      [15:0] lock_cnt,
    output logic      [15:0] lock_sum,
    output logic      [3:0]  preset_frame,
    // status in
    input  wire logic [2:0]  mode,
    input  wire logic        locked,
    input  wire logic        cal_fail,
    input  wire logic        cal_fast,
    input  wire logic [4:0]  band,
    input  wire logic [7:0]  dac_code,
    input  wire logic [12:0] search_cnt,
    input  wire logic        frame_fail,
    input  wire logic [3:0]  fp,
    input  wire logic [3:0]  ff,
    input  wire logic [15:0] frame_map,
    input  wire logic [2:0]  frame_try
);
    localparam logic [3:0] A_CTRL = 4'd0, A_PBAND = 4'd1, A_PDAC = 4'd2, A_PFRAC = 4'd3,
                           A_PFINE = 4'd4, A_GAIN = 4'd5, A_LWIN = 4'd6, A_LCNT = 4'd7,
                           A_STATUS = 4'd8, A_BAND = 4'd9, A_DAC = 4'd10, A_SCNT = 4'd11,
                           A_LSUM = 4'd13, A_PFRAME = 4'd12, A_FRAME = 4'd14,
                           A_FMAP = 4'd15;

    logic        start_r, inj_off_r, hold_r;
    logic [4:0]  pband_r;
    logic [7:0]  pdac_r;
    logic [11:0] pfrac_r;
    logic [7:0]  pfine_r;
    logic [7:0]  gain_r;
    logic [7:0]  lwin_r;
    logic [15:0] lcnt_r;
    logic [15:0] lsum_r;
    logic [3:0]  pframe_r;

    logic wr;
    assign wr = reg_en & reg_we;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_r   <= RST_START;
            inj_off_r <= 1'b0;
            hold_r    <= 1'b0;
            pband_r   <= RST_BAND;
            pdac_r    <= RST_ACC[19:12];
            pfrac_r   <= RST_ACC[11:0];
            pfine_r   <= RST_FINE;
            gain_r    <= RST_GAIN;
            lwin_r    <= RST_LOCK_WIN;
            lcnt_r    <= RST_LOCK_CNT;
            lsum_r    <= RST_LOCK_SUM;
            pframe_r  <= RST_FRAME;
        end else if (wr) begin
            case (reg_addr)
                A_CTRL: begin
                    start_r   <= reg_wdata[0];
                    inj_off_r <= reg_wdata[1];
                    hold_r    <= reg_wdata[2];
                end
                A_PBAND: pband_r <= reg_wdata[4:0];
                A_PDAC:  pdac_r  <= reg_wdata[7:0];
                A_PFRAC: pfrac_r <= reg_wdata[11:0];
                A_PFINE: pfine_r <= reg_wdata[7:0];
                A_GAIN:  gain_r  <= reg_wdata[7:0];
                A_LWIN:  lwin_r  <= reg_wdata[7:0];
                A_LCNT:  lcnt_r  <= reg_wdata;
                A_LSUM:  lsum_r  <= reg_wdata;
                A_PFRAME: pframe_r <= reg_wdata[3:0];
                default: ;
            endcase
        end
    end

    // the constants while in reset, the registers after
    assign start       = rst_n ? start_r : RST_START;
    assign inj_off     = rst_n & inj_off_r;
    assign hold        = rst_n & hold_r;
    assign restart     = rst_n & wr & (reg_addr == A_CTRL) & reg_wdata[3];
    assign preset_band = rst_n ? pband_r : RST_BAND;
    logic [7:0]  pdac;
    logic [11:0] pfrac;
    assign pdac        = rst_n ? pdac_r : RST_ACC[19:12];
    assign pfrac       = rst_n ? pfrac_r : RST_ACC[11:0];
    assign preset_acc  = {pdac, pfrac};
    assign preset_fine = rst_n ? pfine_r : RST_FINE;
    assign gain        = rst_n ? gain_r : RST_GAIN;
    assign lock_win    = rst_n ? lwin_r : RST_LOCK_WIN;
    assign lock_cnt    = rst_n ? lcnt_r : RST_LOCK_CNT;
    assign lock_sum    = rst_n ? lsum_r : RST_LOCK_SUM;
    assign preset_frame = rst_n ? pframe_r : RST_FRAME;

    always_comb begin
        case (reg_addr)
            A_CTRL:   reg_rdata = {12'd0, 1'b0, hold, inj_off, start};
            A_PBAND:  reg_rdata = {11'd0, preset_band};
            A_PDAC:   reg_rdata = {8'd0, pdac};
            A_PFRAC:  reg_rdata = {4'd0, pfrac};
            A_PFINE:  reg_rdata = {8'd0, preset_fine};
            A_GAIN:   reg_rdata = {8'd0, gain};
            A_LWIN:   reg_rdata = {8'd0, lock_win};
            A_LCNT:   reg_rdata = lock_cnt;
            A_STATUS: reg_rdata = {9'd0, frame_fail, cal_fast, cal_fail, locked, mode};
            A_BAND:   reg_rdata = {11'd0, band};
            A_DAC:    reg_rdata = {8'd0, dac_code};
            A_SCNT:   reg_rdata = {3'd0, search_cnt};
            A_LSUM:   reg_rdata = lock_sum;
            A_PFRAME: reg_rdata = {12'd0, preset_frame};
            A_FRAME:  reg_rdata = {4'd0, frame_try, frame_fail, ff, fp};
            A_FMAP:   reg_rdata = frame_map;
            default:  reg_rdata = 16'd0;
        endcase
    end
endmodule

`default_nettype wire
