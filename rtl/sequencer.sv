// sequencer: Nepilo's start-up and run modes, an explicit state machine in clk's domain.
//
// Modes (mode output and STATUS[2:0]) and what each drives:
//   0 RESET   in reset (rst_n low), or for one cycle after a CTRL.restart write. Loop off
//             (tune_en = 0); band and acc show the presets (run = 0: nepilo_ctrl's preset
//             multiplexers); injection wanted (inj_req) = start & ~inj_off, so that in start
//             mode the falling edge before the first active edge already sets inj_en = 1.
//   1 BAND    band search (band_en = 1): injection off, loop off, band and DAC code from
//             band_search (acc_mid: acc held at its code << 12: mid code 128 for the band
//             probes, then the DAC search of the band taken). Idle with injection off after a
//             failure (cal_fail), until a restart.
//   2 TUNE    injection on (unless CTRL.inj_off), loop on: the correlator uses the windows and
//             steps the accumulator, from the DAC code that FRAME left (acc = that code << 12:
//             the code the band search's DAC search took, or the framing's retry code) or the
//             presets (start mode). At a DAC rail, a band step through FRAME (below).
//   3 LOCKED  as TUNE (the loop keeps tracking); the lock detector's lock_ok is 1.
//   4 HOLD    injection on (unless CTRL.inj_off), loop frozen: the accumulator, hence the DAC
//             code (and the sigma-delta's mean), is kept; the lock detector is cleared.
//   5 FRAME   framing (fr_en = 1, rtl/framing.sv): injection on (unless CTRL.inj_off), loop off
//             (tune_en = 0: the accumulator is kept, but for the framing's retries: when no
//             set of codes qualifies at the DAC code c0 in use at the mode's entry, the framing
//             sets acc to (c0 - 16, c0 + 16, c0 - 32, c0 + 32, clamped) << 12 in turn and sweeps
//             again at each), sel = 1 in every period
//             (fr_sel), the frame code stepped by the framing block. Idle with injection off
//             after a failure (no code qualifies at any of the five DAC codes: fr_fail,
//             STATUS[6]), until a restart. Code 5, the next free one: 0..4 keep their meaning.
//
// Transitions (checked at each rising clk edge, in this order; rst_n low forces RESET):
//   any      -> RESET   restart (CTRL.restart written with 1)
//   RESET    -> TUNE    start = 1 (start mode: the preset band, acc and TDC fine count)
//   RESET    -> BAND    start = 0
//   BAND     -> BAND    loss (the reference was lost, seen on its return): the search restarts,
//                       unless it has failed (cal_fail stays, idle, until a restart)
//   BAND     -> FRAME   search done with a band and a DAC code (acc = that code << 12, the band
//                       found); the framing starts with a full sweep (fr_keep = 0)
//   FRAME    -> FRAME   loss: the framing restarts (with the same fr_keep), unless it has failed
//                       (fr_fail stays, idle, injection off, until a restart)
//   FRAME    -> TUNE    framing done (the frame code found, or kept), at the DAC code where it
//                       was found (acc kept from FRAME: the loop starts where the tank is locked)
//   TUNE     -> HOLD    loss, or hold (CTRL.hold = 1)
//   TUNE     -> FRAME   rail step: the band one towards the frequency, acc back to mid code; the
//                       framing checks the code in use first (fr_keep = 1) after DAC_WAIT
//                       periods for the DAC's move from the rail (fr_wait = 1)
//   TUNE     -> BAND    rail step at an end band (no band further that way): band search again
//   TUNE     -> LOCKED  lock_ok
//   LOCKED   -> HOLD    loss, or hold
//   LOCKED   -> FRAME   rail step, as from TUNE
//   LOCKED   -> BAND    rail step at an end band, as from TUNE
//   LOCKED   -> TUNE    !lock_ok (a pair's error left the lock window)
//   HOLD     -> TUNE    !hold and the reference steady: STEADY periods in a row with alive
//                       (the div_clk domain sees reference edges) and no loss, when no loss was
//                       seen since TUNE or LOCKED was left (HOLD from CTRL.hold alone)
//   HOLD     -> FRAME   the same, when a loss was seen in TUNE, LOCKED or HOLD (lost_r): the
//                       reframe, which checks the frame code in use first (fr_keep = 1)
// CTRL.hold does not act in BAND, FRAME or RESET (HOLD follows as soon as TUNE is entered);
// CTRL.start acts only when RESET is left.
//
// Reframe rule. The lock state (which of the tank's two lock points and which of the CML
// divider's two phases the loop holds, four states whose clk1.6 grids lie 156 ps apart against
// the reference; and the TSPC chain's count against the reference) decides which frame code's
// window holds the injection. The logic cannot see the lock state itself. What it sees: a loss
// of the reference (lock_detect's loss_evt, or alive = 0). While the reference is away there
// are no pulses, the oscillator runs free, and at its return the injection takes whichever
// lock state the phase then falls in, and the chain's count against the reference has moved
// by an unknown number of cycles: the state may have changed. So a loss sets lost_r, and HOLD
// is left through FRAME, whose framing checks fp - 2 .. fp + 2 first and keeps fp when it is
// still the second latest code of the run that holds the sample (fp - 2 .. fp + 1 hold it, fp + 2
// does not: the state, or one that puts the injection in the same cycle, is back), else sweeps
// all sixteen codes. The same check follows the rail step (below): the band
// step moves the tank by about a band step (13 to 21 MHz) at once and the DAC's return to mid
// code moves it back over its RC filter's time constant, which can change the lock state. What
// it does not see: a lock state change without a reference loss or a rail step (a slip of the
// tank to its other lock point under a disturbance, LOCKED -> TUNE on a pair outside the lock
// window, the oscillator stopping and running again): those stay in TUNE with the frame code
// they had. HOLD from CTRL.hold alone (injection and reference kept) is left to TUNE directly.
// Loss is lock_detect's loss_evt, or alive = 0: seen in the first cycles after the reference
// returns. It also gates tune_en at once (the cycle it is seen), so no pair straddling the gap
// steps the accumulator.
//
// Rail rule (TUNE and LOCKED): the DAC code at a rail means the band's fine-tune range does not
// hold the frequency that the loop settles on (with injection on it can differ from the band
// search's, made with injection off), or no longer holds it (a drift of the tank
// after lock). When acc[19:12] has been 0 (rail_lo: the oscillator fast even at the lowest
// code) or 255 (rail_hi: slow even at the top) for RAIL_WAIT clk periods in a row in TUNE or
// LOCKED, the sequencer steps the band towards the frequency: band + 1
// (slower) at code 0, band - 1 (faster) at code 255, for one cycle band_up or band_dn with
// acc_load (nepilo_ctrl sets acc to mid code 128 << 12) and tune_en = 0 (the correlator drops a
// held P, the lock detector its block), then FRAME in the new band: DAC_WAIT periods for the
// DAC's move from the rail to mid code (fr_wait), the check of the frame code in use
// (fr_keep), a full sweep when it no longer qualifies, the framing's retries at codes near mid
// code when no set qualifies there; then tuning again from the code FRAME ends at. At an
// end band (band 31 at code 0, band 0 at code 255) there is no band further: BAND, the band
// search again (acc_load too, so the DAC is at mid code from BAND's first cycle), then FRAME
// (a full sweep). The search, made with injection off, may take that end band again; the cycle
// then repeats (band search, framing, tuning to the rail, 1024 periods) with no flag set. Any
// edge not at the rail, or not in TUNE or LOCKED (HOLD, a loss, hold, a restart), restarts the
// count; TUNE -> LOCKED and LOCKED -> TUNE at the rail do not.
// The acc and the rail rule after FRAME: TUNE starts from acc as FRAME left it, which is the
// DAC code at which the framing found its set (acc = code << 12, fraction 0): the code FRAME
// was entered at (the band search's, or mid code after a rail step), or a retry's code near it.
// A start at code 0 or 255 is at a rail: the count runs from
// TUNE's first edge, so a loop that moves off the rail within RAIL_WAIT periods goes on tuning,
// and one that stays there steps the band as from any other start.
// RAIL_WAIT = 1024 (10.24 us): 12.5 time constants of the DAC's RC filter (0.82 us), so a code
// that touches the rail while the filter lags during a fast slew, or the sigma-delta's code
// dithering near the end of the range, does not trip it; and the count is a third of the loop's
// time constant (1 / (2 pi 5 kHz), 32 us), so a stuck loop loses little time. The transistor
// loop's run in start mode (28 reference periods from the model's settled code, mid-range)
// cannot reach it: it starts many codes from either rail, and the count alone is 1024 periods.
// So start mode is as before: RESET -> TUNE with the presets, no FRAME (a rail step in start
// mode, out of the co-simulation's reach, would go through FRAME like any other).
// A loop that settles within its lock sum at the rail goes to LOCKED and steps from there:
// injection-locked a few MHz past the rail's frequency, its pairs' mean error is a fraction of a
// TDC count, so the lock sum holds and the flag would stay high with no fine-tune range left
// (the rule acted in TUNE only until a logic-bench case with the model's drift showed it: the
// loop locked at code 81 of band 13, the tank drifted 8 MHz faster, and the flag held for 300 us
// at code 0 with the band unchanged; docs/failures/sequencer-rail-locked.md).
//
// rphase = 1 at an edge that enters RESET: nepilo_ctrl then restarts its sel toggle as from
// reset, so a restart in start mode has the first-edge timing of a power-up.
`default_nettype none

module sequencer #(
    parameter int STEADY = 64,     // reference periods the reference must be steady to leave HOLD
    parameter int RAIL_WAIT = 1024 // periods in TUNE with the DAC code at a rail before a band step
) (
    input  wire logic       clk,
    input  wire logic       rst_n,
    input  wire logic       start,
    input  wire logic       inj_off,
    input  wire logic       hold,
    input  wire logic       restart,
    input  wire logic       bs_done,
    input  wire logic       bs_fail,
    input  wire logic       lock_ok,
    input  wire logic       loss_evt,
    input  wire logic       alive,
    input  wire logic       rail_lo,   // acc[19:12] == 0
    input  wire logic       rail_hi,   // acc[19:12] == 255
    input  wire logic       band_min,  // band == 0 (the fastest)
    input  wire logic       band_max,  // band == 31 (the slowest)
    input  wire logic       fr_done,   // framing: a frame code found (or kept)
    input  wire logic       fr_fail,   // framing: no code qualifies
    output logic      [2:0] mode,
    output logic            run,
    output logic            band_en,
    output logic            acc_mid,
    output logic            inj_req,
    output logic            tune_en,
    output logic            band_up,   // rail step: band + 1 this edge
    output logic            band_dn,   // rail step: band - 1 this edge
    output logic            acc_load,  // rail step (either): acc to mid code this edge
    output logic            rphase,
    output logic            fr_en,     // framing running (FRAME)
    output logic            fr_keep,   // framing: check the code in use first (a reframe)
    output logic            fr_wait,   // framing: wait for the DAC first (after a rail step)
    output logic            fr_sel     // FRAME at this edge's end: the next period's sel is 1
);
    typedef enum logic [2:0] {
        M_RESET  = 3'd0,
        M_BAND   = 3'd1,
        M_TUNE   = 3'd2,
        M_LOCKED = 3'd3,
        M_HOLD   = 3'd4,
        M_FRAME  = 3'd5
    } mode_t;

    localparam int SW = $clog2(STEADY + 1);
    localparam logic [SW-1:0] S_MAX = SW'(STEADY);

    mode_t         st, st_next;
    logic          loss;
    logic [SW-1:0] steady_r;
    logic          steady;

    localparam int RW = $clog2(RAIL_WAIT + 1);
    localparam logic [RW-1:0] R_LAST = RW'(RAIL_WAIT - 1);
    logic [RW-1:0] rail_r;      // periods in a row in TUNE at a rail, before this one
    logic          at_rail, rail_step;

    assign loss   = loss_evt | ~alive;
    assign steady = (steady_r == S_MAX);
    assign at_rail   = ((st == M_TUNE) | (st == M_LOCKED)) & (rail_lo | rail_hi) & ~loss & ~hold & ~restart;
    assign rail_step = at_rail & (rail_r == R_LAST);

    // ---- the rail rule's count ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                      rail_r <= '0;
        else if (!at_rail || rail_step)  rail_r <= '0;
        else                             rail_r <= rail_r + 1'b1;
    end

    // ---- a loss seen since TUNE or LOCKED was left (the reframe rule) ----
    logic lost_r, keep_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                      lost_r <= 1'b0;
        else if (st_next == M_RESET || st_next == M_FRAME
                 || st_next == M_BAND)                   lost_r <= 1'b0;
        else if (loss && (st == M_TUNE || st == M_LOCKED || st == M_HOLD))
                                                         lost_r <= 1'b1;
    end
    // fr_keep: 1 when FRAME is entered from HOLD (a reframe) or from TUNE or LOCKED (a rail
    // step), 0 from BAND; fr_wait: 1 when entered from TUNE or LOCKED (the DAC moved from the rail
    // to mid code); both kept through FRAME
    logic wait_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            keep_r <= 1'b0;
            wait_r <= 1'b0;
        end else if (st_next == M_FRAME && st != M_FRAME) begin
            keep_r <= (st == M_HOLD) || (st == M_TUNE) || (st == M_LOCKED);
            wait_r <= (st == M_TUNE) || (st == M_LOCKED);
        end
    end

    // ---- reference steady: periods in a row with alive and no loss ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       steady_r <= S_MAX;
        else if (loss)    steady_r <= '0;
        else if (!steady) steady_r <= steady_r + 1'b1;
    end

    always_comb begin
        st_next = st;
        if (restart) begin
            st_next = M_RESET;
        end else begin
            case (st)
                M_RESET:  if (start) st_next = M_TUNE;
                          else       st_next = M_BAND;
                M_BAND:   if (bs_done && !loss) st_next = M_FRAME;
                M_FRAME:  if (fr_done && !loss) st_next = M_TUNE;
                M_TUNE, M_LOCKED:
                          if (loss || hold)     st_next = M_HOLD;
                          else if (rail_step) begin
                              if ((rail_lo && band_max) || (rail_hi && band_min))
                                                st_next = M_BAND;
                              else              st_next = M_FRAME;
                          end
                          else if (lock_ok)     st_next = M_LOCKED;
                          else                  st_next = M_TUNE;
                M_HOLD:   if (!hold && steady && !loss) begin
                              if (lost_r) st_next = M_FRAME;
                              else        st_next = M_TUNE;
                          end
                default:  st_next = M_RESET;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) st <= M_RESET;
        else        st <= st_next;
    end

    // outputs; rst_n gates those the outputs of nepilo_ctrl depend on, so they are known in
    // reset from time 0 of a simulation
    assign mode    = rst_n ? st : M_RESET;
    assign run     = rst_n & (st != M_RESET);
    assign band_en = rst_n & (st == M_BAND) & ~(loss & ~bs_fail);
    assign acc_mid = rst_n & (st == M_BAND);
    assign tune_en = rst_n & ((st == M_TUNE) | (st == M_LOCKED)) & ~loss & ~rail_step;
    assign band_up  = rst_n & rail_step & rail_lo & ~band_max;
    assign band_dn  = rst_n & rail_step & rail_hi & ~band_min;
    assign acc_load = rst_n & rail_step;   // also into BAND: mid code from its first cycle
    assign inj_req = rst_n & ~inj_off & ((st == M_RESET) ? start :
                                         ((st == M_TUNE) | (st == M_LOCKED) | (st == M_HOLD)
                                          | ((st == M_FRAME) & ~fr_fail)));
    assign rphase  = (st_next == M_RESET);
    assign fr_en   = rst_n & (st == M_FRAME) & ~(loss & ~fr_fail);
    assign fr_keep = keep_r;
    assign fr_wait = wait_r;
    assign fr_sel  = rst_n & (st_next == M_FRAME);
endmodule

`default_nettype wire
