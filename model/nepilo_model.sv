`timescale 1fs/1fs
// nepilo_model: the analog part of Nepilo as real numbers, around the logic (nepilo_ctrl).
// Not synthesised; run in Verilator with --timing. Times are in seconds (t), phases in output
// cycles (th); the simulator's time unit is 1 fs and $realtime is read back into t at every
// event. Event driven: the model wakes only at reference edges, the window and injection
// instants that follow them, div_clk's edges and the logic's code changes (never once an output
// cycle): a cold start of 600 us of model time took 0.7 s.
// Start: held (hold_req) from t = 0 until the rising reference edge at which the bench asks it
// to start (start_at_rise), then from th0, the GRO at fine0 and vtune settled at the code the
// logic shows just after that edge.
//
// Parameters: a text file of "key = value" lines (read by the package model_params,
// model_params.sv); the key that each equation uses is named beside it, with the block whose
// figure gives it.
//
// Equations
//  (1) Oscillator (osc_core with its loads; tuning sweep of the blocks bench):
//        dth/dt = f(band, vtune) + pull(f) * inj_en
//        f(b, v) = the straight lines between band b's measured points (v_i, f_i), in the
//                  order of v: its three points (vtune_lo_v, f_lo_hz.b), (vmid, f_mid_hz.b),
//                  (vtune_hi_v, f_hi_hz.b), vmid = (vtune_lo_v + vtune_hi_v)/2, and the
//                  points f_code_hz.b.C that the sweep measured at DAC codes C (at v =
//                  vdac(C), (2)); held at the end points' frequency past them. A band's
//                  varactor curve is S-shaped (flat near the DAC's ends, steep between), so
//                  three points miss it between them by up to about 12 MHz; the sweep gives
//                  dense points to the bands where the loop runs.
//        pull(f) = inj_pull_hz + inj_pull_slope * (f - inj_pull_f_hz): the injection's pull on
//                  the frequency between injections, measured by the trim deck at two codes
//                  (inj_pull_hz at the free-running frequency inj_pull_f_hz, and its slope
//                  against the free-running frequency: the pulses leave on the coupling
//                  capacitors a charge that grows with the phase error they correct).
//        So with injection on dth/dt = (1 + inj_pull_slope) f + inj_pull_hz
//                                      - inj_pull_slope * inj_pull_f_hz.
//      A band change takes effect at once (its bias nodes settle in about 25 ns, osc_core).
//  (1b) Drift (a slow move of the tank, as with temperature; set by a case, none by default):
//        f(b, v, t) = f(b, v) + drift(t),
//        drift(t) = drift_hz * min(max((t - drift_start_s) / drift_time_s, 0), 1),
//      a ramp of drift_hz over drift_time_s from drift_start_s, then held; its phase, the
//      integral D(t) of drift from drift_start_s, is added to (1)'s exactly:
//        D(t) = drift_hz (t - s)^2 / (2 T) for s <= t <= s + T, drift_hz (t - s - T/2) after,
//      s = drift_start_s, T = drift_time_s (and with injection on times (1 + inj_pull_slope),
//      as the rest of f).
//  (2) DAC (dac_r2r8): vdac(code) = vtune_lo_v + code * (vtune_hi_v - vtune_lo_v)/255,
//        filtered: dv/dt = (vdac - v)/dac_tau_s; between code changes
//        v(t) = vdac + (v0 - vdac) exp(-(t - t0)/dac_tau_s),
//      and (1) is integrated exactly over that exponential (phase_gain below). The sigma-delta's
//      dither reaches the oscillator through this filter only.
//      The code is the logic's dac in every mode: in BAND the DAC search's probes, in FRAME
//      the framing's retries (16 and 32 codes either side of the code FRAME was entered with)
//      move vtune too, and the tank locks at a code when its frequency there, with the pull,
//      lies within the lock range of (3).
//  (3) Injection (inj_pulse_edge into osc_core's switch): at t_inj = t_ref + t_inj_s after each
//      rising reference edge at which inj_en is high (t_inj_s about 0.15 ns: the pulse at the
//      reference edge), the phase error against the nearer of the two lock points (the switch
//      shorts the differential tank, so they repeat every half output cycle) is cut by the
//      injection strength:
//        x  = th(t_inj) + inj_lead_s * f - (lock point) - u, wrapped to [-1/4, 1/4) cycle,
//        c  = min(max(inj_strength e + inj_curv e^2, -inj_cmax_slow), inj_cmax_fast),
//        e = x - inj_mem_self * inj_mem_gain * c,
//        th <- th - c,   u <- u + inj_mem_gain * c   (c the root that is the plain law's,
//        inj_strength x + inj_curv x^2, with no memory, then limited),
//      the pulse's correction limited to inj_cmax_fast (retarding: a tank that runs fast) and
//      inj_cmax_slow (advancing): the largest correction the tank takes from one pulse in
//      lock, so that it locks only while its frequency with the pull lies within
//      -inj_cmax_slow / 10 ns .. +inj_cmax_fast / 10 ns of 3.2 GHz (the lock range), and
//      slips outside it; defaults 1 (no limit: the wrap alone),
//      inj_strength the strength in lock (the pull deck's corrections at two codes against
//      the tank's phase there), inj_curv the injection sweep's curvature about the lock point
//      scaled to it (the step grows faster on the side where the pulse comes late), and the
//      limits the lock-range runs' shares of the sweep's largest steps (benches/model_params.py).
//      The lock points are th(t_inj + inj_lead_s) = 0 or 1/2 mod 1 (output rising or falling
//      zero crossing inj_lead_s after the injection instant); which one the run holds is
//      lock_half (0 or 1).
//  (3a) Memory of the injection switch's coupling capacitors (osc_core's xcip, xcin, 18.2 pF,
//      biased through xrip, xrin): each pulse leaves on them a charge that grows with the
//      correction c it makes, and the next pulses realign the tank to the phase where its
//      voltage meets that charge: the lock point is moved by u (cycles; u > 0 holds the
//      output ahead, as a correction c > 0 has retarded it), set
//      at each injection as in (3) and leaking between them:
//        u(t) = u(t0) exp(-(t - t0) / inj_mem_tau_s);
//      the pulse realigns to where its own charge puts the lock point as it makes it, a share
//      inj_mem_self of inj_mem_gain c (e in (3)): a large correction leaves more of the error
//      than the single-pulse sweep's law (at slow the pull-step deck's first pulse after the
//      31.25 ps step left 4.47 ps where the law leaves 1.32).
//      Locked, every pulse corrects c_ss (the static pull of (1), unchanged: the memory moves
//      no frequency, so the settled code does not move with it), and u before a pulse holds
//      u_ss = inj_mem_gain c_ss a / (1 - a), a = exp(-10 ns / inj_mem_tau_s): the locked phase
//      lies u_ss + inj_mem_self inj_mem_gain c_ss ahead of where it lies without it. After a reference step the step's own corrections
//      charge u, and the phase follows its decay (the step's slow tail); from the start u
//      builds up to u_ss (the capacitors start uncharged, as the transistor decks start
//      them). inj_mem_gain (cycles of lock point a cycle of correction), inj_mem_tau_s and
//      inj_mem_self:
//      the pull-step deck (benches/pull_step.sp, the pull deck's circuit with a 31.25 ps
//      reference step), its phase before each pulse less the pull deck's run at the same
//      code, fitted by this recursion with (3)'s slope and curvature about the pull's own
//      steady correction (benches/model_params.py, memory_fit). Defaults 0, 100 ns, 0: none.
//      The loop bench measures them at its corner and, in this state, hands the model none:
//      fitted at pull_op's code they bring slow's settling within 15.5 % of the transistors'
//      but take tt and fast past 20 % (the failure note on the coupling capacitors' memory).
//  (4) Windows, framed by the divider's own state at a frame code (edge_gen_div, its header):
//      clk1.6's rising edges are at even th, th = 2 j (j counts them from the model's phase
//      origin; which of two output cycles they fall on is the CML divider's phase, folded into
//      the lock state below). The TSPC chain's count after edge j is C(j) = (j + chain0) mod 16
//      (C = 15 - S, S the chain's state c8 + 2 c4 + 4 c2 + 8 div, counting down). Code X opens
//      its window frame_open_s after the edge at which C becomes X + 3 (the edge that ends the
//      cycle C = X + 2) and closes frame_open_s + win_extra_s after the edge at which C becomes
//      X + 7 (the edge that ends C = X + 6): four clk1.6 cycles, 8 output cycles; code X + 1
//      opens one clk1.6 cycle later. frame_open_s (the opening after the tank's crossing that
//      makes the clk1.6 edge: edge_gen_div_open1_clk_ps, 388 ps at tt, the divider's and
//      cml2cmos's own delay left out) only places the windows in time.
//      Each falling reference edge takes one window, for the interval up to the next falling
//      edge: code fp if sel (launched at the rising edge before, taken 1 ps after the falling
//      edge, after the logic's TDC read; the same value between a falling edge and the next
//      rising edge, where the comparator uses it) is 1 (P, post-injection: on lock it opens 0.35 to 1.0 ns before the
//      next rising edge and holds its pulse), ff if it is 0 (F: it opens 6.5 to 7.25 ns after
//      the rising edge before), the first opening of that code at or after the falling edge:
//      th_open = 2 j, the first j with 2 j >= th(t_fall) - frame_open_s f and C(j) = X + 3.
//      When the window of the interval before has not closed yet (a code whose window
//      straddles the falling edge: an unlocked oscillator, a wrong code), the edge takes none
//      (windows_skipped). Its width is the time the oscillator takes over the phase span
//      [th_open, th_open + 8] (the injection's jump included), plus what the generator adds to
//      both windows (win_extra_s: its closing edge is slower than its opening edge) and the
//      detector offset det_offset_s for a P window:
//        w = t(th_open + 8) - t(th_open) + win_extra_s + det_offset_s * sel.
//      The TDC's count changes when the window has closed in time (frame_open_s + win_extra_s
//      after the phase th_open + 8); the logic reads it at the falling edge that ends the
//      interval. inj_outside_p counts P windows, taken while the loop runs (loop_on: TUNE,
//      LOCKED), that did not hold their injection: the injection instant t_i inside
//      [t(th_open) + frame_open_s, t(th_open + 8) + frame_open_s + win_extra_s].
//  (4a) Framing sample fs (edge_gen_div's sampler): at each injection, win at code fp (with
//      sel = 1 at the rising edge; 0 with sel = 0, the free window being elsewhere) at the
//      instant t_s = t_i + fs_delay_s, held until the next injection (set at t_i). With th_s the
//      phase at t_s - frame_open_s (the phase before the injection's jump, moved on at f) and
//      j0 = floor(th_s / 2), phi = th_s / 2 - j0, C* = C(j0): code X holds the sample when
//      C* - X - 3 mod 16 is 0, 1, 2 or 3, or 4 with phi * 2 / f <= win_extra_s (the window's
//      extra width: five codes). The framing rule (the logic's, rtl/framing.sv, and
//      edge_gen_div's header): the second latest code of the run, a + 2 of four a..a+3, a + 3 of
//      five a..a+4; both are C* - 4, the code that opened one clk1.6 cycle before the latest.
//      model_frame_map is that set at the last injection, and model_frame_fp the rule's code;
//      frame_open_ps and frame_close_ps say how long before the last injection instant t_i the
//      window of code fp (the logic's) opened and how long after it it closes (edge_gen_div's
//      header requires 300 and 700 ps).
//  (4b) Lock states: the tank's two lock points (th at the lock instant t_i + inj_lead_s is 0
//      or 1/2 mod 1) times the CML divider's two phases (which of two output cycles a clk1.6
//      edge follows) put the lock instant at four places on the clk1.6 grid, half an output
//      cycle (156 ps) apart: lock_state = round(2 ((th(t_i) + inj_lead_s f) mod 2)) mod 4 =
//      2 (divider phase) + (tank lock point). Which one a run takes follows from its phase at
//      the first injection after a gap (no injection in the period before: the first of FRAME
//      after the band search, the first after the reference came back). A bench can choose it
//      there: force_state (0..3, -1 none) moves th forward by less than 2 cycles so that this
//      injection meets that state's lock point with no error; force_code (0..15, -1 none) sets
//      chain0 so that the rule's code of the set above is that code (the chain's count against
//      the tank is arbitrary at power-up); force_state2 and force_code2 do the same at the
//      gaps after the first (the reference's return).
//  (5) GRO TDC (gro_tdc): the ring runs for w - tdc_offset_s in each window and holds its phase
//      between windows, so the quantisation error is carried; the step is lengthened by the
//      share tdc_dith_frac while the logic's dith is 1 (gro_tdc's switched load on ring node s2;
//      dith taken when the window is armed, 1 ps after the falling edge, with sel: the logic
//      changes it only at the falling edge after the rising edge that launches sel = 1, so
//      both windows of a pair see
//      one value). With r the ring's phase in steps beyond its last count:
//        lsb = tdc_lsb_s * (1 + tdc_dith_frac * dith)
//        n = floor(r + (w - tdc_offset_s) / lsb),  r <- r + (w - tdc_offset_s) / lsb - n
//        fine <- (fine + n) mod 160, tdc_q = fine / 10, tdc_p = ring state (fine mod 10)
//      (the held phase is the ring's state, so it is carried in steps, not in time, across a
//      change of the step)
//      (architecture page, "GRO TDC code"), set when the window closes and read by the logic at
//      the next falling reference edge.
//  (6) Divided output (divider chain): div_clk toggles at th = 16 k, i.e. f/32, from the
//      oscillator's own phase (injection jumps included); it keeps running when the reference
//      stops.
//  (7) Reference: rising edges at t_first_s + k * 10 ns (+ ref_step_s for k >= ref_step_edge),
//      falling edges 5 ns later; none for ref_stop_edge <= k < ref_back_edge.
//  (8) Stopped oscillator (a dead tank, set by the bench): from osc_stop_t on the phase no
//      longer advances, so div_clk, the windows and the injections stop; the GRO holds its
//      count (the logic reads the same tdc_q, tdc_p at every edge).
//  While the reference is stopped (7) the model takes no window (it arms them at falling
//      edges); edge_gen_div would go on making one a period, which the logic drops by its
//      alive rule (rtl/nepilo_ctrl.sv, "Timing"): the model does not imitate those windows.
// Parameter keys whose meaning changed with edge_gen_div and inj_pulse_edge (model_params.sv):
//      t_inj_s the pulse after the rising edge (inj_pulse_edge_delay, about 0.15 ns);
//      det_offset_s edge_gen_div's P - F window difference (edge_gen_div_diff_ps);
//      win_extra_s edge_gen_div's window width less four 625 ps cycles (edge_gen_div_width0_ps
//      - 2500); win_aperture_s no longer used (nothing samples the reference), read if given.
//
// Outputs to the logic: clk (the reference), div_clk, tdc_q, tdc_p, fs. Inputs: band, dac, sel,
// inj_en, fp, ff, dith; loop_on (the logic's tune_en) only for the inj_outside_p count. The bench (model_top) sets the parameters and the reference's schedule and sets go.
module nepilo_model (
    output logic       clk,
    output logic       div_clk,
    output logic [3:0] tdc_q,
    output logic [4:0] tdc_p,
    output logic       fs,
    input  wire  [4:0] band,
    input  wire  [7:0] dac,
    input  wire        sel,
    input  wire        inj_en,
    input  wire  [3:0] fp,
    input  wire  [3:0] ff,
    input  wire        dith,
    input  wire        loop_on
);
    localparam real TREF = 10e-9;
    localparam real INF  = 1.0e30;

    // ---- parameters (set by the bench before go) ----
    real f_lo [32], f_mid [32], f_hi [32];
    real f_code [32][256];        // (1) f_code_hz.b.C (0: not measured)
    real vtune_lo, vtune_hi, dac_tau, tdc_lsb, tdc_offset, det_offset, win_extra;
    real inj_strength, inj_curv, inj_pull, inj_pull_slope, inj_pull_f, t_inj, inj_lead, win_aperture;
    real inj_cmax_fast = 1.0;     // (3) inj_cmax_fast (cycles)
    real inj_cmax_slow = 1.0;     // (3) inj_cmax_slow (cycles)
    real inj_mem_gain = 0.0;      // (3a) inj_mem_gain (cycles of lock point a cycle of correction)
    real inj_mem_tau  = 100e-9;   // (3a) inj_mem_tau_s
    real inj_mem_self = 0.0;      // (3a) inj_mem_self (the share of its own charge a pulse sees)
    real tdc_dith_frac = 0.0;     // (5) tdc_dith_frac
    real drift_hz    = 0.0;       // (1b) drift_hz
    real drift_start = 0.0;       // (1b) drift_start_s
    real drift_time  = 1e-6;      // (1b) drift_time_s
    real frame_open  = 388e-12;   // (4) frame_open_s
    real fs_delay    = 124e-12;   // (4a) fs_delay_s
    // (4), (4b) the chain's count and the lock state (set by the bench before go)
    int  chain0      = 0;
    int  force_state = -1, force_code = -1, force_state2 = -1, force_code2 = -1;
    bit  align_first = 1'b0;      // (3a) the first injection as in lock (the step case's start)
    int  fs_stuck    = -1;        // 0 or 1: fs held at that level (a dead sampler); -1: the sample
    // reference schedule and start state (set by the bench before go)
    real t_first     = 2e-9;
    int  ref_step_edge = -1;      // first edge that is later by ref_step (-1: none)
    real ref_step    = 31.25e-12;
    int  ref_stop_edge = -1;      // first edge that does not come (-1: never stops)
    int  ref_back_edge = -1;      // first edge that comes again (-1: never)
    real th0         = 0.0;       // oscillator phase at t = 0 (cycles)
    int  fine0       = 0;         // GRO fine count at t = 0
    real osc_stop_t  = 1.0e30;    // (8) the oscillator stops at this time (1e30: never)
    real last_div_rise = -1.0;    // time of div_clk's last rising edge
    bit  go          = 1'b0;
    // hold_req: the oscillator, the DAC filter and the GRO are held from t = 0 (phase frozen,
    // no windows, no injection) while the bench sets the logic up through its register port;
    // start_at_rise: the model starts at the next rising reference edge (the edge at which the
    // logic takes its restart, its edge 0) from th0, fine0 and vtune settled at the code the
    // logic shows just after that edge, as a transistor run starts from its initial conditions
    bit  hold_req    = 1'b0;
    bit  start_at_rise = 1'b0;
    // pre_force: the run is in start mode (set by the bench with start_at_rise): the first
    // injection's lock state, code and alignment are applied at the start (force_gap)
    bit  pre_force   = 1'b0;
    bit  pre_forced  = 1'b0;
    bit  frozen;
    bit  settle_v    = 1'b0;      // set vtune to its target at the next code look-up
    real t_start     = 0.0;       // when the oscillator started
    int  k_start     = -1;        // the index of that edge

    // ---- state ----
    real t, th, v, vt;            // time, phase, vtune, its target
    real mu = 0.0;                // (3a) the coupling capacitors' memory at t: the lock point's move (cycles)
    localparam int NPT = 259;     // (1) at most 256 codes and the three sweep points
    real pv [32][NPT], pf [32][NPT];  // each band's points, in the order of v
    int  npt [32];
    real vmid;
    int  band_q;                  // band in use
    bit  pull_on;                 // inj_en as the oscillator sees it
    real r_gro;                   // GRO ring phase carried between windows (steps, 0..1)
    int  fine;                    // GRO fine count 0..159
    longint n_div;                // div_clk edges so far (div_clk toggles at th = 16 n_div)

    // event bookkeeping
    int  k_ref;                   // index of the next reference edge
    real t_rise, t_fall;          // next rising and falling reference edges (INF: none)
    real t_arm, t_inj_ev, t_look; // pending arm, injection and code look-up instants
    bit  arm_sel, arm_inj;        // sel and inj_en at the last rising edge (the pulse, fs)
    bit  w_pend, w_open, w_p;     // a window is pending / open / it is a P window
    bit  w_dith;                  // (5) dith as the window was armed
    real w_th0, w_th1, w_t0;      // its phase span and its opening time
    bit  p_has_inj;               // the P window being measured holds its injection
    bit  w_closing;               // closed in phase, its close in time still to come
    bit  arm_loop;                // loop_on at the edge that took the window
    real t_wdone;                 // the window's close in time (INF: none pending)
    real t_last_inj = -1.0;       // the last injection (-1: none yet)
    int  n_gaps = 0;              // injections after a gap so far

    // ---- figures the bench reads ----
    int  lock_half = -1;          // lock point of the last injection: 0 rising, 1 falling crossing
    real last_x = 0.0;            // phase error (cycles) before the last injection
    int  inj_outside_p = 0;       // P windows that did not hold their injection
    int  windows_skipped = 0;     // reference edges that took no window (the last still open)
    int  lock_state = -1;         // (4b) at the last injection
    int  frame_map = 0;           // (4a) codes whose window held the last sample
    int  frame_mid = -1;          // (4a) the rule's code: the second latest of the run
    real frame_open_t = 0.0;      // (4a) code fp's window at the last injection: opened this
    real frame_close_t = 0.0;     //      long before the injection instant, closes this long after
    real frame_ts = 0.0;          // (4a) the sample's time after the latest opening (s)
    int  n_inj = 0;
    int  n_windows = 0;
    real last_rise = -1.0;        // time of the last rising reference edge
    // each rising reference edge: time and the output's first rising crossing after it
    real edge_t [$];
    real edge_ph [$];
    bit  log_edges = 1'b1;
    // the last widths of P and F windows (s), for the mean P - F that the loop settles on
    real wp_q [$], wf_q [$];
    int  w_keep = 50000;

    // ---- ring states (s0 s1 s2 s3 s4), index 0..9, architecture page "GRO TDC code" ----
    /* verilator lint_off ASCRANGE */
    logic [0:4] ring_state [10] = '{5'b11010, 5'b10010, 5'b10110, 5'b10100, 5'b10101,
                                    5'b00101, 5'b01101, 5'b01001, 5'b01011, 5'b01010};
    /* verilator lint_on ASCRANGE */
    function automatic logic [4:0] pattern(input int index);
        logic [4:0] p;
        for (int i = 0; i < 5; i++) p[i] = ring_state[index][i];   // p[i] = s_i
        return p;
    endfunction

    // ---- equations ----
    function automatic real vdac(input int code);                               // (2)
        return vtune_lo + real'(code) * (vtune_hi - vtune_lo) / 255.0;
    endfunction

    function automatic real drift_at(input real tt);                            // (1b)
        real x;
        x = (tt - drift_start) / drift_time;
        return drift_hz * ((x < 0.0) ? 0.0 : ((x > 1.0) ? 1.0 : x));
    endfunction

    function automatic real drift_phase(input real tt);                         // (1b) D(t)
        real x;
        x = tt - drift_start;
        if (x <= 0.0) return 0.0;
        if (x <= drift_time) return drift_hz * x * x / (2.0 * drift_time);
        return drift_hz * (x - drift_time / 2.0);
    endfunction

    // (1) the band's straight line at v: segment index (0..npt-2, -1 below, npt-1 above)
    function automatic int seg(input int bq, input real vv);
        int lo, hi, mid;
        if (vv < pv[bq][0]) return -1;
        if (vv >= pv[bq][npt[bq] - 1]) return npt[bq] - 1;
        lo = 0; hi = npt[bq] - 1;
        while (hi - lo > 1) begin
            mid = (lo + hi) / 2;
            if (vv >= pv[bq][mid]) lo = mid; else hi = mid;
        end
        return lo;
    endfunction

    // (1) the segment's line f = A + B v (held flat past the end points)
    function automatic void seg_line(input int bq, input int k, output real aa, output real bb);
        if (k < 0) begin aa = pf[bq][0]; bb = 0.0; end
        else if (k >= npt[bq] - 1) begin aa = pf[bq][npt[bq] - 1]; bb = 0.0; end
        else begin
            bb = (pf[bq][k + 1] - pf[bq][k]) / (pv[bq][k + 1] - pv[bq][k]);
            aa = pf[bq][k] - bb * pv[bq][k];
        end
    endfunction

    function automatic real f_free(input real vv);                              // (1)
        real aa, bb;
        seg_line(band_q, seg(band_q, vv), aa, bb);
        return aa + bb * vv;
    endfunction

    function automatic real freq(input real vv);                                // (1)
        real f;
        f = f_free(vv) + drift_at(t);
        return pull_on ? (1.0 + inj_pull_slope) * f + inj_pull - inj_pull_slope * inj_pull_f : f;
    endfunction

    // Phase gained over dt from now, with v(s) = vt + d exp(-s/tau), d = v - vt: v moves
    // monotonically over s, so [0, dt] is cut where v crosses a point of the band's line, and on
    // each piece, where f = A + B v,
    //   int f ds = (A + B vt) (s2 - s1) + B d tau (exp(-s1/tau) - exp(-s2/tau))          (1)+(2)
    // exactly; with injection on that times (1 + inj_pull_slope), plus the pull's constant part.
    // dt may be negative (time_to's Newton steps): the pieces then run backwards from 0.
    function automatic real phase_gain(input real dt);
        real d, g, s1, s2, aa, bb, v1, v2, vb, lo, hi;
        int  k, k2, dir;
        d  = v - vt;
        g  = 0.0;
        s1 = 0.0;
        v1 = v;
        v2 = vt + d * $exp(-dt / dac_tau);
        k  = seg(band_q, v1);
        k2 = seg(band_q, v2);
        dir = (k2 > k) ? 1 : -1;
        lo = (dt < 0.0) ? dt : 0.0;
        hi = (dt < 0.0) ? 0.0 : dt;
        while (1) begin
            if (k == k2) s2 = dt;
            else begin
                // the point between this piece and the next, and when v crosses it
                vb = (dir > 0) ? pv[band_q][k + 1] : pv[band_q][k];
                s2 = (d != 0.0 && (vb - vt) / d > 0.0) ? -dac_tau * $ln((vb - vt) / d) : s1;
                if (s2 < lo) s2 = lo;
                if (s2 > hi) s2 = hi;
            end
            seg_line(band_q, k, aa, bb);
            g = g + (aa + bb * vt) * (s2 - s1) + bb * d * dac_tau * ($exp(-s1 / dac_tau) - $exp(-s2 / dac_tau));
            if (k == k2) break;
            s1 = s2;
            k = k + dir;
        end
        g = g + drift_phase(t + dt) - drift_phase(t);                            // (1b)
        return pull_on ? (1.0 + inj_pull_slope) * g + (inj_pull - inj_pull_slope * inj_pull_f) * dt : g;
    endfunction

    task automatic advance(input real t_new);
        real dt;
        dt = t_new - t;
        if (frozen) t = t_new;
        else if (dt > 0.0) begin
            th = th + phase_gain(dt);
            v  = vt + (v - vt) * $exp(-dt / dac_tau);
            mu = mu * $exp(-dt / inj_mem_tau);                                  // (3a)
            t  = t_new;
        end
    endtask

    // Time at which th reaches th_target with the present band, code and pull (Newton).
    function automatic real time_to(input real th_target);
        real dt, err;
        if (frozen) return INF;
        if (th_target <= th) return t;
        dt = (th_target - th) / freq(v);
        for (int i = 0; i < 4; i++) begin
            err = phase_gain(dt) - (th_target - th);
            dt  = dt - err / freq(vt + (v - vt) * $exp(-dt / dac_tau));
        end
        return t + dt;
    endfunction

    function automatic real wrap_quarter(input real x);   // x mod 1/2 into [-1/4, 1/4)
        return x - 0.5 * $floor(2.0 * x + 0.5);
    endfunction

    function automatic int mod16(input longint v);
        return int'(((v % 16) + 16) % 16);
    endfunction

    // (4) the first opening of code x at or after phase th_min: its clk1.6 edge 2 j
    function automatic real code_open(input int x, input real th_min);
        longint j;
        j = longint'($ceil(th_min / 2.0));
        j = j + longint'(mod16(longint'(x) + 3 - longint'(chain0) - j));
        return 2.0 * real'(j);
    endfunction

    // (4a) the sample at phase th_s (at t_s - frame_open_s): the set of codes that hold it (four,
    // or five when five = 1) and the rule's code, the second latest of the run
    task automatic frame_sample(input real th_s, input real fx, output int map, output int mid,
                                output int cstar, output bit five);
        longint j0;
        real phi;
        j0 = longint'($floor(th_s / 2.0));
        phi = th_s / 2.0 - real'(j0);
        cstar = mod16(j0 + longint'(chain0));
        five = (phi * 2.0 / fx <= win_extra);
        map = 0;
        for (int k = 3; k <= 6; k++) map |= 1 << mod16(longint'(cstar) - longint'(k));
        if (five) map |= 1 << mod16(longint'(cstar) - 64'sd7);
        mid = mod16(longint'(cstar) - 64'sd4);   // a + 2 of a..a+3, a + 3 of a..a+4
    endtask

    function automatic real ref_time(input int k);                               // (7)
        return t_first + real'(k) * TREF + ((ref_step_edge >= 0 && k >= ref_step_edge) ? ref_step : 0.0);
    endfunction

    function automatic bit ref_comes(input int k);
        return !(ref_stop_edge >= 0 && k >= ref_stop_edge && (ref_back_edge < 0 || k < ref_back_edge));
    endfunction

    // next edge index at or after k that comes (or -1)
    function automatic int next_edge(input int k);
        if (ref_comes(k)) return k;
        if (ref_back_edge >= 0 && ref_back_edge > k) return ref_back_edge;
        return -1;
    endfunction

    task automatic look_up();   // the logic's codes as they stand now
        band_q  = int'(band);
        vt      = vdac(int'(dac));
        pull_on = inj_en;
    endtask

    int  fine_out = 0;            // (5) the count that tdc_q, tdc_p show
    task automatic set_tdc();                                                     // (5)
        tdc_q = 4'(fine / 10);
        tdc_p = pattern(fine % 10);
        fine_out = fine;
    endtask

    // the output's first rising crossing (integer th) after now, less now
    function automatic real crossing_after();
        return time_to($ceil(th)) - t;
    endfunction

    // (4b), (3a) the bench's lock state, code and alignment at the first injection after a gap,
    // applied to th with the phase ahead dth that th gains until that injection (0 at the
    // injection itself; at the start of a start-mode run, the free-running phase to its first
    // injection, so that the windows armed before it already lie where the forced state puts
    // them)
    task automatic force_gap(input int fst, input int fcd, input real dth, input real fx);
        real sm, th_s, thv;
        int mp, md, cs;
        bit five;
        thv = th + dth;
        if (fst >= 0) begin
            sm = thv + inj_lead * fx;
            sm = sm - 2.0 * $floor(sm / 2.0);              // mod 2
            sm = 0.5 * real'(fst) - sm;
            thv = thv + (sm - 2.0 * $floor(sm / 2.0));     // forward, < 2 cycles
        end
        // (3a) align_first: the first injection meets the tank where its correction is the one
        // the tank needs a period (fx T - 32, the static pull's), about the nearest lock point:
        // the transistor loop's start, whose reference is placed by a start run so that its
        // first pulse meets the tank as in lock
        if (align_first && n_gaps == 1 && fst < 0) begin
            real c0, x0, dsc, cc;
            c0 = fx * TREF - 32.0;
            if (c0 > 0.2) c0 = 0.2;
            if (c0 < -0.2) c0 = -0.2;
            cc = (c0 > inj_cmax_fast) ? inj_cmax_fast : ((c0 < -inj_cmax_slow) ? -inj_cmax_slow : c0);
            dsc = inj_strength * inj_strength + 4.0 * inj_curv * cc;
            x0 = (inj_curv != 0.0 && dsc >= 0.0)
                 ? (-inj_strength + $sqrt(dsc)) / (2.0 * inj_curv) : cc / inj_strength;
            thv = thv - wrap_quarter(thv + inj_lead * fx) + x0;
        end
        if (fcd >= 0) begin
            th_s = thv + (fs_delay - frame_open) * fx;
            chain0 = 0;
            frame_sample(th_s, fx, mp, md, cs, five);
            chain0 = mod16(longint'(fcd) - longint'(md));
        end
        th = thv - dth;
    endtask

    // ---- the scheduler ----
    initial begin
        real t_next, t_div, t_w;
        int  which, k;
        clk = 1'b0;
        div_clk = 1'b0;
        fine = 0;
        fs = 1'b0;
        set_tdc();
        wait (go);
        // (1) each band's points in the order of v: the sweep's three and its codes' points
        vmid = 0.5 * (vtune_lo + vtune_hi);
        for (int b = 0; b < 32; b++) begin
            real cv [$], cf [$];
            cv.delete(); cf.delete();   // static in the initial block: emptied for each band
            cv.push_back(vtune_lo); cf.push_back(f_lo[b]);
            cv.push_back(vmid);     cf.push_back(f_mid[b]);
            cv.push_back(vtune_hi); cf.push_back(f_hi[b]);
            for (int c = 0; c < 256; c++)
                if (f_code[b][c] > 0.0 && c != 0 && c != 255) begin
                    cv.push_back(vdac(c)); cf.push_back(f_code[b][c]);
                end
            npt[b] = cv.size();
            for (int i = 0; i < npt[b]; i++) begin   // insertion into order of v
                int j;
                j = i;
                pv[b][j] = cv[i]; pf[b][j] = cf[i];
                while (j > 0 && pv[b][j - 1] > pv[b][j]) begin
                    real tv, tf;
                    tv = pv[b][j - 1]; tf = pf[b][j - 1];
                    pv[b][j - 1] = pv[b][j]; pf[b][j - 1] = pf[b][j];
                    pv[b][j] = tv; pf[b][j] = tf;
                    j--;
                end
            end
        end
        t = $realtime * 1e-15;
        th = th0;
        n_div = longint'($floor(th0 / 16.0));
        div_clk = n_div[0];
        fine = fine0;
        set_tdc();
        r_gro = 0.0;
        look_up();
        v = vt;                              // the filter starts settled at the code in reset
        frozen = hold_req;
        k_ref = next_edge(0);
        t_rise = (k_ref >= 0) ? ref_time(k_ref) : INF;
        t_fall = INF;
        t_arm = INF; t_inj_ev = INF; t_look = INF; t_wdone = INF;
        w_pend = 0; w_open = 0; w_closing = 0;
        fs = (fs_stuck == 1);
        forever begin
            // earliest event: 0 rise, 1 fall, 2 arm, 3 injection, 4 code look-up, 5 div, 6 window,
            // 7 the oscillator stops
            t_next = t_rise; which = 0;
            if (t_fall < t_next)   begin t_next = t_fall;   which = 1; end
            if (t_arm < t_next)    begin t_next = t_arm;    which = 2; end
            if (t_inj_ev < t_next) begin t_next = t_inj_ev; which = 3; end
            if (t_look < t_next)   begin t_next = t_look;   which = 4; end
            t_div = time_to(16.0 * real'(n_div + 1));
            if (t_div < t_next)    begin t_next = t_div;    which = 5; end
            if (w_pend && !w_closing) begin
                t_w = time_to(w_open ? w_th1 : w_th0);
                if (t_w < t_next)  begin t_next = t_w;      which = 6; end
            end
            if (osc_stop_t < t_next) begin t_next = osc_stop_t; which = 7; end
            if (t_wdone < t_next)  begin t_next = t_wdone;  which = 8; end
            if (t_next >= INF) $fatal(1, "nepilo_model: nothing left to happen");
            /* verilator lint_off ZERODLY */
            if (t_next > t) #((t_next - t) * 1e15);
            /* verilator lint_on ZERODLY */
            advance($realtime * 1e-15);
            case (which)
                0: begin   // rising reference edge: inj_en as it stands fires this period's pulse
                    if (frozen && start_at_rise) begin   // the oscillator starts at this edge
                        frozen = 0;
                        start_at_rise = 0;
                        settle_v = 1;
                        t_start = t;
                        k_start = k_ref;
                    end
                    arm_sel = sel;
                    arm_inj = inj_en;
                    last_rise = t;
                    if (log_edges && !frozen) begin
                        edge_t.push_back(t);
                        edge_ph.push_back(crossing_after());
                    end
                    clk = 1'b1;
                    t_fall = ref_time(k_ref) + TREF / 2.0;
                    t_inj_ev = arm_inj ? t + t_inj : INF;
                    t_look = t + 1e-12;
                    k = next_edge(k_ref + 1);
                    k_ref = k;
                    t_rise = (k >= 0) ? ref_time(k) : INF;
                end
                1: begin   // falling edge: the logic reads the TDC, then launches inj_en (sel it launched at the rising edge)
                    clk = 1'b0;
                    t_fall = INF;
                    t_look = t + 1e-12;
                    t_arm = t + 1e-12;  // (4) the next interval's window, 1 ps after the edge
                end
                2: if (!frozen) begin   // (4) the interval's window at its frame code
                    t_arm = INF;
                    if (w_pend) windows_skipped++;
                    else begin
                        w_p = sel;
                        w_dith = dith;
                        arm_loop = loop_on;
                        w_th0 = code_open(sel ? int'(fp) : int'(ff), th - frame_open * freq(v));
                        w_th1 = w_th0 + 8.0;
                        w_pend = 1; w_open = 0; w_closing = 0;
                        p_has_inj = 0;
                    end
                end else t_arm = INF;
                3: if (frozen) t_inj_ev = INF; else begin   // (3) injection
                    real x, fx;
                    real th_d, th_s, sm;
                    int mp, md, cs, fst, fcd;
                    bit five;
                    t_inj_ev = INF;
                    fx = freq(v);
                    // (4b) the first injection after a gap: the bench's lock state and code
                    if (t_last_inj < 0.0 && pre_forced) begin
                        // a start-mode run's first injection: forced at the start (pre_force)
                    end else if (t_last_inj < 0.0 || t - t_last_inj > 1.5 * TREF) begin
                        fst = (n_gaps == 0) ? force_state : force_state2;
                        fcd = (n_gaps == 0) ? force_code : force_code2;
                        n_gaps++;
                        force_gap(fst, fcd, 0.0, fx);
                    end
                    t_last_inj = t;
                    x = th + inj_lead * fx;
                    lock_half = int'($floor(2.0 * x + 0.5)) & 1;
                    lock_state = int'($floor(2.0 * (x - 2.0 * $floor(x / 2.0)) + 0.5)) % 4;
                    // (4a) the framing sample, from the phase before the jump
                    th_s = th + (fs_delay - frame_open) * fx;
                    frame_sample(th_s, fx, mp, md, cs, five);
                    frame_map = mp;
                    frame_ts = (th_s / 2.0 - $floor(th_s / 2.0)) * 2.0 / fx;
                    frame_mid = md;
                    if (fs_stuck >= 0) fs = (fs_stuck == 1);
                    else fs = arm_sel && (mod16(longint'(cs) - longint'(fp) - 3) < 4
                                          || (five && mod16(longint'(cs) - longint'(fp) - 3) == 4));
                    // (4) the P window holds the injection: t_i - frame_open_s inside its span
                    th_d = th - frame_open * fx;
                    begin   // (4a) code fp's last opening at or before t_i, and its close
                        longint jd, ja;
                        jd = longint'($floor(th_d / 2.0));
                        ja = jd - longint'(mod16(jd + longint'(chain0) - longint'(fp) - 3));
                        frame_open_t  = (th_d - 2.0 * real'(ja)) / fx;
                        frame_close_t = (2.0 * real'(ja) + 8.0 - th_d) / fx + win_extra;
                    end
                    if (w_pend && w_p && th_d >= w_th0 && th_d <= w_th1 + win_extra * fx) p_has_inj = 1;
                    // (3), (3a): the error against the lock point moved by the memory, and by
                    // the charge this pulse leaves itself (the law's root for c)
                    last_x = wrap_quarter(x - mu);
                    begin
                        real kk, qa, qb, qd, disc, c;
                        kk = inj_mem_self * inj_mem_gain;
                        qa = inj_curv * kk * kk;
                        qb = -(1.0 + inj_strength * kk + 2.0 * inj_curv * last_x * kk);
                        qd = inj_strength * last_x + inj_curv * last_x * last_x;
                        disc = qb * qb - 4.0 * qa * qd;
                        c = (disc >= 0.0) ? 2.0 * qd / (-qb + $sqrt(disc)) : qd / (1.0 + inj_strength * kk);
                        if (c > inj_cmax_fast) c = inj_cmax_fast;
                        if (c < -inj_cmax_slow) c = -inj_cmax_slow;
                        th = th - c;
                        mu = mu + inj_mem_gain * c;
                    end
                    n_inj++;
                end
                4: begin
                    t_look = INF;
                    look_up();
                    if (settle_v) begin
                        v = vt;
                        settle_v = 0;
                        // start mode: the first injection comes at the next rising edge (inj_en
                        // set at the falling edge before it); the forcing is applied now, at
                        // the codes the logic shows just after the start edge, with the
                        // free-running phase to that injection
                        if (pre_force) begin
                            real dti;
                            dti = (ref_time(next_edge(k_start + 1)) + t_inj) - t;
                            n_gaps = 1;
                            force_gap(force_state, force_code, phase_gain(dti), freq(v));
                            pre_forced = 1;
                        end
                    end
                end
                5: begin   // (6)
                    n_div = n_div + 1;
                    div_clk = n_div[0];
                    if (div_clk) last_div_rise = t;
                end
                6: begin   // (4), (5)
                    if (!w_open) begin
                        w_open = 1;
                        w_t0 = t;
                    end else begin
                        real w, run, n, lsb;
                        w_open = 0;
                        w_closing = 1;
                        w = t - w_t0 + win_extra + (w_p ? det_offset : 0.0);
                        lsb = tdc_lsb * (1.0 + (w_dith ? tdc_dith_frac : 0.0));
                        run = r_gro + (w - tdc_offset) / lsb;
                        n = $floor(run);
                        r_gro = run - n;
                        fine = (fine + int'(n)) % 160;
                        t_wdone = t + frame_open + win_extra;   // the window's close in time
                        n_windows++;
                        if (w_p) begin
                            wp_q.push_back(w);
                            if (wp_q.size() > w_keep) void'(wp_q.pop_front());
                        end else begin
                            wf_q.push_back(w);
                            if (wf_q.size() > w_keep) void'(wf_q.pop_front());
                        end
                        if (w_p && arm_inj && arm_loop && !p_has_inj) inj_outside_p++;
                    end
                end
                7: begin   // (8)
                    osc_stop_t = INF;
                    frozen = 1;
                end
                8: begin   // (4), (5): the window has closed, the TDC's count is out
                    t_wdone = INF;
                    w_pend = 0;
                    w_closing = 0;
                    set_tdc();
                end
                default: ;
            endcase
        end
    end
endmodule
