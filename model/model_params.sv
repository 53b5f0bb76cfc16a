`timescale 1fs/1fs
// model_params: the model's parameter file, "key = value" lines in SI units.
//
// Format: one "key = value" a line; '#' starts a comment (to the end of the line); blank lines
// are ignored. Every key below is required once, but for the optional ones (given at most once,
// their default otherwise); an unknown key, a missing required one, a repeated one,
// a line that is not "key = value" or a value that is not a plain decimal number (sign, digits,
// one point, exponent) stops the run with the file, the line and the reason.
//
// Keys (the block whose figure gives each; the model's equations are in nepilo_model.sv):
//   f_lo_hz.K f_mid_hz.K f_hi_hz.K  K = 0..31: band K's frequency at vtune_lo_v, at the middle
//                                   of the DAC's range and at vtune_hi_v (tuning sweep)
//   vtune_lo_v vtune_hi_v           DAC output at code 0 and 255 (dac_r2r8)
//   dac_tau_s                       DAC filter time constant (dac_r2r8)
//   tdc_lsb_s tdc_offset_s          GRO step and count offset: a window of width w adds
//                                   (w - offset)/lsb counts (gro_tdc's fit)
//   det_offset_s                    P window - F window at equal periods: edge_gen_div's
//                                   edge_gen_div_diff_ps (block deck; it was edge_gen's
//                                   edge_gen_diff_ps before the divider-framed windows)
//   win_extra_s                     what edge_gen_div adds to both windows beyond their four
//                                   clk1.6 cycles (its closing edge is slower than its opening
//                                   edge): edge_gen_div_width0_ps less 2500 ps (four 625 ps
//                                   cycles; it was edge_gen's F width less 1875 ps)
//   inj_strength                    share of the phase error one injection removes, 0..1
//                                   (osc_core's injection sweep: slope at the lock point)
//   inj_curv                        the sweep's curvature at the lock point, per output cycle:
//                                   an injection x cycles past the lock point removes
//                                   inj_strength x + inj_curv x^2 (0: a straight step)
//   inj_pull_hz                     frequency pull while injection is on (0 if not measured),
//                                   at the free-running frequency inj_pull_f_hz (trim deck)
//   inj_pull_f_hz                   the free-running frequency at which inj_pull_hz holds
//   inj_pull_slope                  the pull's change per Hz of free-running frequency (trim
//                                   deck at two codes; 0 if measured at one)
//   t_inj_s                         injection instant after the rising reference edge
//                                   (inj_pulse_edge's delay, about 0.15 ns; it was inj_pulse's
//                                   1.9 ns)
//   inj_lead_s                      time from the injection instant to the output's zero
//                                   crossing at the lock point (osc_core's injection sweep)
// Optional keys (default: edge_gen_div's block deck at tt, its header):
//   frame_open_s                    the frame window's opening after its clk1.6 edge
//                                   (edge_gen_div_open1_clk_ps; default 388e-12)
//   fs_delay_s                      the framing sampler's delay after the pulse
//                                   (edge_gen_div_fs_delay_ps; default 124e-12)
//   tdc_dith_frac                   the GRO step's change with the logic's dith = 1, as a share
//                                   of the step (gro_tdc_dith_pct / 100, gro_tdc's block deck);
//                                   default DITH_FRAC_TT below, a typed-in design value; 0 turns
//                                   the dither off; within -0.05..0.05
//   f_code_hz.K.C                   band K's frequency at DAC code C (0..255), the tuning sweep's
//                                   dense points of the bands where the loop runs (any number
//                                   per band, each at most once; none by default): with the
//                                   three points above, the band's straight lines (nepilo_model (1))
//   inj_cmax_fast, inj_cmax_slow    the largest correction one pulse makes, cycles, retarding a
//                                   fast tank and advancing a slow one (nepilo_model (3)): the
//                                   lock range, from the pull deck's lock-range runs; default 1
//                                   (no limit); within 0..1
//   inj_mem_gain                    the coupling capacitors' memory (nepilo_model.sv (3a)): the
//                                   lock point's move that a pulse leaves per cycle of the
//                                   correction it makes (cycles a cycle; default 0, no memory),
//   inj_mem_tau_s                   and its time constant (default 100e-9); both from the
//                                   pull-step deck (benches/pull_step.sp); inj_mem_gain within
//                                   -0.5..0.5, inj_mem_tau_s within 1 ns..10 us
//   inj_mem_self                    the share of its own charge's lock-point move that a pulse
//                                   realigns to (default 0; within 0..4; pull-step deck)
//   drift_hz, drift_start_s,        a drift of the tank (nepilo_model.sv (1b)): its frequency
//   drift_time_s                    moves by drift_hz over drift_time_s from drift_start_s in a
//                                   ramp, then holds (defaults 0, 0, 1e-6: none); a case's
//                                   setting, not a block's figure; drift_hz within -200..200
//                                   MHz, drift_start_s 0 or more, drift_time_s within 1 ns..1 s
//   win_aperture_s                  no longer meaningful: edge_gen's synchroniser aperture, and
//                                   nothing samples the reference now; accepted (range-checked,
//                                   0..1 ns) so that older files still load, and unused
//                                   (default 0)
package model_params;
    // tdc_dith_frac's default, a typed-in design value: gro_tdc_dith_pct = 0.43743 at tt
    // (schematic; gro_tdc's block deck, hand run at tt in this work tree on 2026-12-21, run
    // folder build/run/gro_tdc.tt; gro_tdc's header gives the slow and fast figures)
    localparam real DITH_FRAC_TT = 0.0043743;

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // A plain decimal number: [+-] digits [. digits] [(e|E) [+-] digits], at least one digit
    // before the exponent.
    function automatic bit is_number(string s);
        int i, n, nd;
        n = s.len();
        i = 0;
        nd = 0;
        if (n == 0) return 0;
        if (s[i] == "+" || s[i] == "-") i++;
        while (i < n && is_digit(s[i])) begin i++; nd++; end
        if (i < n && s[i] == ".") begin
            i++;
            while (i < n && is_digit(s[i])) begin i++; nd++; end
        end
        if (nd == 0) return 0;
        if (i < n && (s[i] == "e" || s[i] == "E")) begin
            int ne;
            ne = 0;
            i++;
            if (i < n && (s[i] == "+" || s[i] == "-")) i++;
            while (i < n && is_digit(s[i])) begin i++; ne++; end
            if (ne == 0) return 0;
        end
        return i == n;
    endfunction

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic string trim(string s);
        int a, b;
        a = 0;
        b = s.len() - 1;
        while (a <= b && is_space(s[a])) a++;
        while (b >= a && is_space(s[b])) b--;
        if (a > b) return "";
        return s.substr(a, b);
    endfunction

    function automatic bit is_key(string s);
        if (s.len() == 0) return 0;
        for (int i = 0; i < s.len(); i++)
            if (!(is_digit(s[i]) || (s[i] >= "a" && s[i] <= "z") || (s[i] >= "A" && s[i] <= "Z")
                  || s[i] == "_" || s[i] == ".")) return 0;
        return 1;
    endfunction

    // f_code_hz.K.C with K in 0..31 and C in 0..255, both plain decimal integers
    function automatic bit code_key(string s);
        string pre, rest;
        int dot, k, c;
        pre = "f_code_hz.";
        if (s.len() <= pre.len() || s.substr(0, pre.len() - 1) != pre) return 0;
        rest = s.substr(pre.len(), s.len() - 1);
        dot = -1;
        for (int i = 0; i < rest.len(); i++) if (rest[i] == ".") begin dot = i; break; end
        if (dot <= 0 || dot == rest.len() - 1 || dot > 2 || rest.len() - dot - 1 > 3) return 0;
        for (int i = 0; i < rest.len(); i++) if (i != dot && !is_digit(rest[i])) return 0;
        k = rest.substr(0, dot - 1).atoi();
        c = rest.substr(dot + 1, rest.len() - 1).atoi();
        return k >= 0 && k <= 31 && c >= 0 && c <= 255;
    endfunction

    function automatic void required(ref bit req[string]);
        string names[$] = '{"vtune_lo_v", "vtune_hi_v", "dac_tau_s", "tdc_lsb_s", "tdc_offset_s",
                            "det_offset_s", "win_extra_s", "inj_strength", "inj_curv", "inj_pull_hz", "inj_pull_f_hz",
                            "inj_pull_slope", "t_inj_s",
                            "inj_lead_s"};
        foreach (names[i]) req[names[i]] = 1;
        for (int k = 0; k < 32; k++) begin
            req[$sformatf("f_lo_hz.%0d", k)] = 1;
            req[$sformatf("f_mid_hz.%0d", k)] = 1;
            req[$sformatf("f_hi_hz.%0d", k)] = 1;
        end
    endfunction

    // the optional keys and their defaults
    function automatic void optional(ref real d[string]);
        d["frame_open_s"] = 388e-12;
        d["fs_delay_s"]   = 124e-12;
        d["tdc_dith_frac"] = DITH_FRAC_TT;
        d["win_aperture_s"] = 0.0;
        d["inj_cmax_fast"] = 1.0;
        d["inj_cmax_slow"] = 1.0;
        d["inj_mem_gain"] = 0.0;
        d["inj_mem_tau_s"] = 100e-9;
        d["inj_mem_self"] = 0.0;
        d["drift_hz"] = 0.0;
        d["drift_start_s"] = 0.0;
        d["drift_time_s"] = 1e-6;
    endfunction

    // Read path into p; on any error return a non-empty message.
    function automatic string load(string path, ref real p[string]);
        int fd, ln, eq, hash;
        string line, key, val;
        bit req[string];
        real opt[string];
        int nmiss;
        string miss;
        required(req);
        optional(opt);
        fd = $fopen(path, "r");
        if (fd == 0) return $sformatf("can't open the parameter file '%s'", path);
        ln = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            ln++;
            hash = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin hash = i; break; end
            if (hash == 0) line = "";
            else if (hash > 0) line = line.substr(0, hash - 1);
            line = trim(line);
            if (line.len() == 0) continue;
            eq = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "=") begin eq = i; break; end
            if (eq <= 0 || eq == line.len() - 1) begin
                $fclose(fd);
                return $sformatf("%s line %0d: not 'key = value': '%s'", path, ln, line);
            end
            key = trim(line.substr(0, eq - 1));
            val = trim(line.substr(eq + 1, line.len() - 1));
            if (!is_key(key)) begin
                $fclose(fd);
                return $sformatf("%s line %0d: '%s' is not a key", path, ln, key);
            end
            if (!req.exists(key) && !opt.exists(key) && !code_key(key)) begin
                $fclose(fd);
                return $sformatf("%s line %0d: unknown key '%s'", path, ln, key);
            end
            if (p.exists(key)) begin
                $fclose(fd);
                return $sformatf("%s line %0d: key '%s' given twice", path, ln, key);
            end
            if (!is_number(val)) begin
                $fclose(fd);
                return $sformatf("%s line %0d: the value of '%s' is not a number: '%s'", path, ln, key, val);
            end
            p[key] = val.atoreal();
        end
        $fclose(fd);
        nmiss = 0;
        miss = "";
        foreach (req[k]) if (!p.exists(k)) begin
            if (nmiss < 5) miss = {miss, (nmiss > 0) ? ", " : "", k};
            nmiss++;
        end
        if (nmiss > 0)
            return $sformatf("%s: %0d required key(s) missing: %s%s", path, nmiss, miss,
                             (nmiss > 5) ? ", ..." : "");
        foreach (opt[k]) if (!p.exists(k)) p[k] = opt[k];
        // ranges
        if (!(p["frame_open_s"] >= 0.0 && p["frame_open_s"] < 1e-9))
            return $sformatf("%s: frame_open_s must be within 0..1 ns", path);
        if (!(p["tdc_dith_frac"] >= -0.05 && p["tdc_dith_frac"] <= 0.05))
            return $sformatf("%s: tdc_dith_frac must be within -0.05..0.05", path);
        if (!(p["fs_delay_s"] >= 0.0 && p["fs_delay_s"] < 1e-9))
            return $sformatf("%s: fs_delay_s must be within 0..1 ns", path);
        if (!(p["vtune_hi_v"] > p["vtune_lo_v"])) return $sformatf("%s: vtune_hi_v must exceed vtune_lo_v", path);
        if (!(p["dac_tau_s"] > 0.0)) return $sformatf("%s: dac_tau_s must be positive", path);
        if (!(p["tdc_lsb_s"] > 0.0)) return $sformatf("%s: tdc_lsb_s must be positive", path);
        if (!(p["inj_strength"] >= 0.0 && p["inj_strength"] <= 1.0))
            return $sformatf("%s: inj_strength must be within 0..1", path);
        if (!(p["inj_curv"] >= -2.0 && p["inj_curv"] <= 2.0))
            return $sformatf("%s: inj_curv must be within -2..2 a cycle", path);
        if (!(p["t_inj_s"] > 0.0 && p["t_inj_s"] < 5e-9)) return $sformatf("%s: t_inj_s must be within 0..5 ns", path);
        if (!(p["inj_cmax_fast"] >= 0.0 && p["inj_cmax_fast"] <= 1.0))
            return $sformatf("%s: inj_cmax_fast must be within 0..1 cycle", path);
        if (!(p["inj_cmax_slow"] >= 0.0 && p["inj_cmax_slow"] <= 1.0))
            return $sformatf("%s: inj_cmax_slow must be within 0..1 cycle", path);
        foreach (p[kk]) if (code_key(kk) && !(p[kk] > 0.0))
            return $sformatf("%s: %s must be positive", path, kk);
        if (!(p["inj_mem_tau_s"] >= 1e-9 && p["inj_mem_tau_s"] <= 10e-6))
            return $sformatf("%s: inj_mem_tau_s must be within 1 ns..10 us", path);
        if (!(p["inj_mem_gain"] >= -0.5 && p["inj_mem_gain"] <= 0.5))
            return $sformatf("%s: inj_mem_gain must be within -0.5..0.5", path);
        if (!(p["inj_mem_self"] >= 0.0 && p["inj_mem_self"] <= 4.0))
            return $sformatf("%s: inj_mem_self must be within 0..4", path);
        if (!(p["drift_hz"] >= -200e6 && p["drift_hz"] <= 200e6))
            return $sformatf("%s: drift_hz must be within -200..200 MHz", path);
        if (!(p["drift_start_s"] >= 0.0)) return $sformatf("%s: drift_start_s must be 0 or more", path);
        if (!(p["drift_time_s"] >= 1e-9 && p["drift_time_s"] <= 1.0))
            return $sformatf("%s: drift_time_s must be within 1 ns..1 s", path);
        if (!(p["win_aperture_s"] >= 0.0 && p["win_aperture_s"] < 1e-9))
            return $sformatf("%s: win_aperture_s must be within 0..1 ns", path);
        foreach (req[kk]) if (kk.substr(0, 1) == "f_" && !(p[kk] > 0.0))
            return $sformatf("%s: %s must be positive", path, kk);
        return "";
    endfunction
endpackage
