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
//        f(b, v) = parabola through (vtune_lo_v, f_lo_hz.b), (vmid, f_mid_hz.b),
//                  (vtune_hi_v, f_hi_hz.b), vmid = (vtune_lo_v + vtune_hi_v)/2
//                  = a_b + b_b (v - vmid) + c_b (v - vmid)^2
//        pull(f) = inj_pull_hz + inj_pull_slope * (f - inj_pull_f_hz): the injection's pull on
//                  the frequency between injections, measured by the trim deck at two codes
//                  (inj_pull_hz at the free-running frequency inj_pull_f_hz, and its slope
//                  against the free-running frequency: the pulses leave on the coupling
//                  capacitors a charge that grows with the phase error they correct).
//        So with injection on dth/dt = (1 + inj_pull_slope) f + inj_pull_hz
//                                      - inj_pull_slope * inj_pull_f_hz.
//      A band change takes effect at once (its bias nodes settle in about 25 ns, osc_core).
//  (2) DAC (dac_r2r8): vdac(code) = vtune_lo_v + code * (vtune_hi_v - vtune_lo_v)/255,
//        filtered: dv/dt = (vdac - v)/dac_tau_s; between code changes
//        v(t) = vdac + (v0 - vdac) exp(-(t - t0)/dac_tau_s),
//      and (1) is integrated exactly over that exponential (phase_gain below). The sigma-delta's
//      dither reaches the oscillator through this filter only.
//  (3) Injection (inj_pulse into osc_core's switch): at t_inj = t_ref + t_inj_s after each
//      rising reference edge at which inj_en is high, the phase error against the nearer of the
//      two lock points (the switch shorts the differential tank, so they repeat every half
//      output cycle) is cut by the injection strength:
//        x  = th(t_inj) + inj_lead_s * f - (lock point), wrapped to [-1/4, 1/4) cycle,
//        th <- th - inj_strength * x.
//      The lock points are th(t_inj + inj_lead_s) = 0 or 1/2 mod 1 (output rising or falling
//      zero crossing inj_lead_s after the injection instant); which one the run holds is
//      lock_half (0 or 1).
//  (4) Windows (edge_gen, architecture page "Timing of one reference period"): clk1.6's
//      sampling edges are at even th. The reference edge is taken by the first of them at or
//      after t_ref + win_aperture_s; the window opens one clk1.6 cycle later, at phase
//        th_open = 2 ceil(th(t_ref + win_aperture_s)/2) + 2,
//      and spans 6 output cycles: [th_open, th_open + 6] if sel was 1 at the reference edge
//      (post-injection, P: it holds the injection), [th_open + 8, th_open + 14] if sel was 0
//      (free, F: 4 clk1.6 cycles later). Its width is the time the oscillator takes over that
//      phase span (the injection's jump included), plus what edge_gen adds to both windows
//      (win_extra_s: its closing edge is slower than its opening edge) and the detector offset
//      det_offset_s for a P window:
//        w = t(th_end) - t(th_start) + win_extra_s + det_offset_s * sel.
//      The divider's and the retiming's delay moves both edges of both windows alike and is
//      left out; inj_outside_p counts P windows whose phase span did not hold the injection.
//  (5) GRO TDC (gro_tdc): the ring runs for w - tdc_offset_s in each window and holds its phase
//      between windows, so the quantisation error is carried:
//        n = floor((r + w - tdc_offset_s) / tdc_lsb_s),  r <- r + w - tdc_offset_s - n*tdc_lsb_s
//        fine <- (fine + n) mod 160, tdc_q = fine / 10, tdc_p = ring state (fine mod 10)
//      (architecture page, "GRO TDC code"), set when the window closes and read by the logic at
//      the next rising reference edge.
//  (6) Divided output (divider chain): div_clk toggles at th = 16 k, i.e. f/32, from the
//      oscillator's own phase (injection jumps included); it keeps running when the reference
//      stops.
//  (7) Reference: rising edges at t_first_s + k * 10 ns (+ ref_step_s for k >= ref_step_edge),
//      falling edges 5 ns later; none for ref_stop_edge <= k < ref_back_edge.
//  (8) Stopped oscillator (a dead tank, set by the bench): from osc_stop_t on the phase no
//      longer advances, so div_clk, the windows and the injections stop; the GRO holds its
//      count (the logic reads the same tdc_q, tdc_p at every edge).
//
// Outputs to the logic: clk (the reference), div_clk, tdc_q, tdc_p. Inputs: band, dac, sel,
// inj_en. The bench (model_top) sets the parameters and the reference's schedule and sets go.
module nepilo_model (
    output logic       clk,
    output logic       div_clk,
    output logic [3:0] tdc_q,
    output logic [4:0] tdc_p,
    input  wire  [4:0] band,
    input  wire  [7:0] dac,
    input  wire        sel,
    input  wire        inj_en
);
    localparam real TREF = 10e-9;
    localparam real INF  = 1.0e30;

    // ---- parameters (set by the bench before go) ----
    real f_lo [32], f_mid [32], f_hi [32];
    real vtune_lo, vtune_hi, dac_tau, tdc_lsb, tdc_offset, det_offset, win_extra;
    real inj_strength, inj_pull, inj_pull_slope, inj_pull_f, t_inj, inj_lead, win_aperture;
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
    bit  frozen;
    bit  settle_v    = 1'b0;      // set vtune to its target at the next code look-up
    real t_start     = 0.0;       // when the oscillator started
    int  k_start     = -1;        // the index of that edge

    // ---- state ----
    real t, th, v, vt;            // time, phase, vtune, its target
    real ca [32], cb [32], cc [32];   // parabola coefficients per band around vmid
    real vmid;
    int  band_q;                  // band in use
    bit  pull_on;                 // inj_en as the oscillator sees it
    real r_gro;                   // GRO ring phase carried between windows (s)
    int  fine;                    // GRO fine count 0..159
    longint n_div;                // div_clk edges so far (div_clk toggles at th = 16 n_div)

    // event bookkeeping
    int  k_ref;                   // index of the next reference edge
    real t_rise, t_fall;          // next rising and falling reference edges (INF: none)
    real t_arm, t_inj_ev, t_look; // pending arm, injection and code look-up instants
    bit  arm_sel, arm_inj;        // sel and inj_en at the edge that armed the window
    bit  w_pend, w_open, w_p;     // a window is pending / open / it is a P window
    real w_th0, w_th1, w_t0;      // its phase span and its opening time
    bit  p_has_inj;               // the P window being measured holds its injection

    // ---- figures the bench reads ----
    int  lock_half = -1;          // lock point of the last injection: 0 rising, 1 falling crossing
    real last_x = 0.0;            // phase error (cycles) before the last injection
    int  inj_outside_p = 0;       // P windows that did not hold their injection
    int  n_inj = 0;
    int  n_windows = 0;
    real last_rise = -1.0;        // time of the last rising reference edge
    // each rising reference edge: time and the output's first rising crossing after it
    real edge_t [$];
    real edge_ph [$];
    bit  log_edges = 1'b1;
    // the last widths of P and F windows (s), for the mean P - F that the loop settles on
    real wp_q [$], wf_q [$];
    int  w_keep = 2500;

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

    function automatic real freq(input real vv);                                // (1)
        real u, f;
        u = vv - vmid;
        f = ca[band_q] + cb[band_q] * u + cc[band_q] * u * u;
        return pull_on ? (1.0 + inj_pull_slope) * f + inj_pull - inj_pull_slope * inj_pull_f : f;
    endfunction

    // Phase gained over dt from now, with v(s) = vt + d exp(-s/tau), d = v - vt:
    //   int f ds = (a + b u_t + c u_t^2) dt + (b + 2 c u_t) d tau (1 - e1)
    //              + c d^2 tau/2 (1 - e1^2),   u_t = vt - vmid, e1 = exp(-dt/tau)   (1)+(2)
    // and with injection on that times (1 + inj_pull_slope), plus the pull's constant part.
    function automatic real phase_gain(input real dt);
        real a, b, c, ut, d, e1, g;
        a  = ca[band_q];
        b  = cb[band_q];
        c  = cc[band_q];
        ut = vt - vmid;
        d  = v - vt;
        e1 = $exp(-dt / dac_tau);
        g  = (a + b * ut + c * ut * ut) * dt + (b + 2.0 * c * ut) * d * dac_tau * (1.0 - e1)
             + c * d * d * dac_tau / 2.0 * (1.0 - e1 * e1);
        return pull_on ? (1.0 + inj_pull_slope) * g + (inj_pull - inj_pull_slope * inj_pull_f) * dt : g;
    endfunction

    task automatic advance(input real t_new);
        real dt;
        dt = t_new - t;
        if (frozen) t = t_new;
        else if (dt > 0.0) begin
            th = th + phase_gain(dt);
            v  = vt + (v - vt) * $exp(-dt / dac_tau);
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

    task automatic set_tdc();                                                     // (5)
        tdc_q = 4'(fine / 10);
        tdc_p = pattern(fine % 10);
    endtask

    // the output's first rising crossing (integer th) after now, less now
    function automatic real crossing_after();
        return time_to($ceil(th)) - t;
    endfunction

    // ---- the scheduler ----
    initial begin
        real t_next, t_div, t_w;
        int  which, k;
        clk = 1'b0;
        div_clk = 1'b0;
        fine = 0;
        set_tdc();
        wait (go);
        // coefficients of each band's parabola
        vmid = 0.5 * (vtune_lo + vtune_hi);
        for (int b = 0; b < 32; b++) begin
            real h;
            h = 0.5 * (vtune_hi - vtune_lo);
            ca[b] = f_mid[b];
            cb[b] = (f_hi[b] - f_lo[b]) / (2.0 * h);
            cc[b] = (f_hi[b] - 2.0 * f_mid[b] + f_lo[b]) / (2.0 * h * h);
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
        t_arm = INF; t_inj_ev = INF; t_look = INF;
        w_pend = 0; w_open = 0;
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
            if (w_pend) begin
                t_w = time_to(w_open ? w_th1 : w_th0);
                if (t_w < t_next)  begin t_next = t_w;      which = 6; end
            end
            if (osc_stop_t < t_next) begin t_next = osc_stop_t; which = 7; end
            if (t_next >= INF) $fatal(1, "nepilo_model: nothing left to happen");
            /* verilator lint_off ZERODLY */
            if (t_next > t) #((t_next - t) * 1e15);
            /* verilator lint_on ZERODLY */
            advance($realtime * 1e-15);
            case (which)
                0: begin   // rising reference edge: inj_en and sel as they stand arm this period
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
                    t_arm = t + win_aperture;
                    t_inj_ev = arm_inj ? t + t_inj : INF;
                    t_look = t + 1e-12;
                    k = next_edge(k_ref + 1);
                    k_ref = k;
                    t_rise = (k >= 0) ? ref_time(k) : INF;
                end
                1: begin
                    clk = 1'b0;
                    t_fall = INF;
                    t_look = t + 1e-12;
                end
                2: if (!frozen) begin   // (4) edge_gen takes the edge on clk1.6
                    t_arm = INF;
                    if (w_pend) $fatal(1, "nepilo_model: a window was armed before the last one closed (t = %g s)", t);
                    w_p = arm_sel;
                    w_th0 = 2.0 * $ceil(th / 2.0) + 2.0 + (arm_sel ? 0.0 : 8.0);
                    w_th1 = w_th0 + 6.0;
                    w_pend = 1; w_open = 0;
                    p_has_inj = 0;
                end else t_arm = INF;
                3: if (frozen) t_inj_ev = INF; else begin   // (3) injection
                    real x, fx;
                    t_inj_ev = INF;
                    fx = freq(v);
                    x = th + inj_lead * fx;
                    lock_half = int'($floor(2.0 * x + 0.5)) & 1;
                    last_x = wrap_quarter(x);
                    th = th - inj_strength * last_x;
                    n_inj++;
                    if (w_pend && w_p && w_open) p_has_inj = 1;
                end
                4: begin
                    t_look = INF;
                    look_up();
                    if (settle_v) begin
                        v = vt;
                        settle_v = 0;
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
                        real w, run, n;
                        w_pend = 0; w_open = 0;
                        w = t - w_t0 + win_extra + (w_p ? det_offset : 0.0);
                        run = r_gro + w - tdc_offset;
                        n = $floor(run / tdc_lsb);
                        r_gro = run - n * tdc_lsb;
                        fine = (fine + int'(n)) % 160;
                        set_tdc();
                        n_windows++;
                        if (w_p) begin
                            wp_q.push_back(w);
                            if (wp_q.size() > w_keep) void'(wp_q.pop_front());
                        end else begin
                            wf_q.push_back(w);
                            if (wf_q.size() > w_keep) void'(wf_q.pop_front());
                        end
                        if (w_p && arm_inj && !p_has_inj) inj_outside_p++;
                    end
                end
                7: begin   // (8)
                    osc_stop_t = INF;
                    frozen = 1;
                end
                default: ;
            endcase
        end
    end
endmodule
