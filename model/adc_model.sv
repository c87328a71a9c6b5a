// ------------------------------------------------------------------------------
// adc_model.sv        Real-number model of the modulator loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1fs

module adc_model #(
    parameter string PARAMS = "model.params",
    parameter int    SEED   = 1
) (
    input  logic       clk,      // 64 MHz clock from the bench
    input  real        vin,      // differential input at the 100 ohm source, V
    input  logic       tm_sel,   // test mode: V-to-I gates from the tester instead of the OTA
    input  real        vtest,    // tester's differential level at the V-to-I gates, V
    output logic [3:0] code      // the four XOR bits, as the DAC driver latches hold them
);

    localparam int  STEPS     = 32;
    localparam int  UNITS     = 4;
    localparam int  MAX_CURVE = 100;
    localparam real PI        = 3.14159265358979;

    // The OTA's output swing is not in the parameter file, so the model clips
    // at the 1.1 V differential rail that the whole circuit reaches in test
    // mode at tt (Design review, section 4, RV10).
    localparam real RAIL_V = 1.1;

    // ---------------------------------------------------------------- parameter file
    string corner;
    real   vdd;
    real   period;
    real   rin;
    real   rs;
    real   cfb;
    real   cp;
    real   ota_gain;
    real   ota_ugbw;
    real   ota_offset;
    real   dac_p    [UNITS];
    real   dac_n    [UNITS];
    real   dac_rise [UNITS];
    real   dac_fall [UNITS];
    real   noise_density;
    int    curve_points;
    real   curve_v  [MAX_CURVE];
    real   curve_hz [MAX_CURVE];
    real   ceiling;
    real   replica;
    real   coefficient;

    string keys  [$];
    string texts [$];
    bit    used  [$];

    function automatic int key_index(string name);
        for (int i = 0; i < keys.size(); i++) begin
            if (keys[i] == name) return i;
        end
        return -1;
    endfunction

    function automatic string text_of(string name);
        int index;
        index = key_index(name);
        if (index < 0) $fatal(1, "%s: key %s is missing", PARAMS, name);
        used[index] = 1;
        return texts[index];
    endfunction

    // A number must fill its whole field, so 8e3x or 1.2.3 are refused.
    function automatic real number(string name);
        string text;
        string rest;
        real   value;
        int    count;
        text  = text_of(name);
        count = $sscanf(text, "%f%s", value, rest);
        if (count != 1 || value != value || value > 1.0e300 || value < -1.0e300)
            $fatal(1, "%s: key %s: '%s' is not a number", PARAMS, name, text);
        return value;
    endfunction

    function automatic real positive(string name);
        real value;
        value = number(name);
        if (value <= 0.0) $fatal(1, "%s: key %s must be positive, found %g", PARAMS, name, value);
        return value;
    endfunction

    function automatic real not_negative(string name);
        real value;
        value = number(name);
        if (value < 0.0) $fatal(1, "%s: key %s must not be negative, found %g", PARAMS, name, value);
        return value;
    endfunction

    function automatic real delay(string name);
        real value;
        value = not_negative(name);
        if (value >= period) $fatal(1, "%s: key %s is %g s, not less than a clock period", PARAMS, name, value);
        return value;
    endfunction

    task automatic read_lines;
        int    file;
        int    line_number;
        int    count;
        string line;
        string name;
        string text;
        string extra;

        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "%s: cannot open the parameter file", PARAMS);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            count = $sscanf(line, "%s %s %s", name, text, extra);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2)
                $fatal(1, "%s line %0d: expected 'name value', found '%s'", PARAMS, line_number, line);
            if (key_index(name) >= 0)
                $fatal(1, "%s line %0d: key %s is repeated", PARAMS, line_number, name);
            keys.push_back(name);
            texts.push_back(text);
            used.push_back(0);
        end
        $fclose(file);
    endtask

    task automatic read_parameters;
        real points;

        read_lines();

        // ---------------------------------------------------------------- scalars
        corner        = text_of("corner");
        vdd           = positive("vdd_v");
        period        = positive("period_s");
        rin           = positive("rin_ohm");
        rs            = not_negative("rs_ohm");
        cfb           = positive("cfb_f");
        cp            = not_negative("cp_f");
        ota_gain      = positive("ota_gain");
        ota_ugbw      = positive("ota_ugbw_hz");
        ota_offset    = number("ota_offset_v");
        noise_density = not_negative("noise_v_rthz");
        ceiling       = positive("ceiling_hz");
        replica       = positive("replica_hz");
        coefficient   = positive("a");

        // ---------------------------------------------------------------- DAC units
        for (int i = 0; i < UNITS; i++) begin
            dac_p[i]    = positive($sformatf("dac_p_a_%0d", i));
            dac_n[i]    = positive($sformatf("dac_n_a_%0d", i));
            dac_rise[i] = delay($sformatf("dac_rise_s_%0d", i));
            dac_fall[i] = delay($sformatf("dac_fall_s_%0d", i));
        end

        // ---------------------------------------------------------------- tuning curve
        points = number("curve_points");
        if (points != $floor(points) || points < 17 || points > MAX_CURVE)
            $fatal(1, "%s: key curve_points is %g, a whole number from 17 to %0d is needed",
                   PARAMS, points, MAX_CURVE);
        curve_points = int'(points);
        for (int i = 0; i < curve_points; i++) begin
            curve_v[i]  = number($sformatf("curve_v_%02d", i));
            curve_hz[i] = not_negative($sformatf("curve_hz_%02d", i));
            if (i > 0 && curve_v[i] <= curve_v[i - 1])
                $fatal(1, "%s: key curve_v_%02d does not ascend", PARAMS, i);
        end

        for (int i = 0; i < keys.size(); i++) begin
            if (!used[i]) $fatal(1, "%s: key %s is unknown", PARAMS, keys[i]);
        end
    endtask

    // ---------------------------------------------------------------- loop state
    real vg;              // virtual grounds, vgp - vgn
    real vo;              // OTA output, outp - outn, the V-to-I control
    real phase;           // ring phase, cycles
    real now;             // time of the state, ns
    real step;            // ns
    int  segment;
    int  seed;
    real resistance;
    real capacitance;
    real pole;            // OTA pole, rad/s

    bit  sample   [UNITS];
    bit  level    [UNITS];
    bit  next     [UNITS];
    bit  pending  [UNITS];
    real switch_at[UNITS];
    int  switching;
    real dac_held;

    // Step matrices, [gg go og oo]: entries 0 to 3 for the clock's own step,
    // 4 to 7 for any other length.
    real m_gg, m_go, m_og, m_oo;
    real phi   [8];
    real psi   [8];
    real theta [8];

    // ---------------------------------------------------------------- equations
    // Differential half circuit of the integrator, with vd = vin + noise,
    // R = Rin + Rs and C = Cfb + Cp:
    //   C dvg/dt + Cfb dvo/dt = (vd - vg) / R - Idac
    //   dvo/dt = wp (A (vg - Vos) - vo),   wp = 2 pi ugbw / A,   |vo| <= rail
    //   dphase/dt = f(tm_sel ? vtest : vo)
    // In matrix form d[vg vo]/dt = M [vg vo] + u with
    //   M = [-(1/R + Cfb wp A)/C   Cfb wp/C]     u = [(vd/R - Idac + Cfb wp A Vos)/C]
    //       [ wp A                 -wp     ]         [-wp A Vos                     ]
    // The input and the DAC current are held at their means over a step of h,
    // so the step is exact:
    //   x(h) = Phi x(0) + Psi u,   integral of x over the step = Psi x(0) + Theta u
    //   Phi = e^(M h),   Psi = sum h^(k+1) M^k / (k+1)!,   Theta = sum h^(k+2) M^k / (k+2)!
    task automatic step_matrices(input real h, input int base);
        real t_gg, t_go, t_og, t_oo;
        real n_gg, n_go, n_og, n_oo;
        t_gg = 1.0;  t_go = 0.0;  t_og = 0.0;  t_oo = 1.0;
        for (int i = 0; i < 4; i++) begin
            phi[base + i]   = 0.0;
            psi[base + i]   = 0.0;
            theta[base + i] = 0.0;
        end
        // t holds (M h)^k / k!
        for (int k = 0; k < 40; k++) begin
            phi[base + 0]   += t_gg;
            phi[base + 1]   += t_go;
            phi[base + 2]   += t_og;
            phi[base + 3]   += t_oo;
            psi[base + 0]   += h * t_gg / (k + 1);
            psi[base + 1]   += h * t_go / (k + 1);
            psi[base + 2]   += h * t_og / (k + 1);
            psi[base + 3]   += h * t_oo / (k + 1);
            theta[base + 0] += h * h * t_gg / ((k + 1) * (k + 2));
            theta[base + 1] += h * h * t_go / ((k + 1) * (k + 2));
            theta[base + 2] += h * h * t_og / ((k + 1) * (k + 2));
            theta[base + 3] += h * h * t_oo / ((k + 1) * (k + 2));
            n_gg = h * (t_gg * m_gg + t_go * m_og) / (k + 1);
            n_go = h * (t_gg * m_go + t_go * m_oo) / (k + 1);
            n_og = h * (t_og * m_gg + t_oo * m_og) / (k + 1);
            n_oo = h * (t_og * m_go + t_oo * m_oo) / (k + 1);
            t_gg = n_gg;  t_go = n_go;  t_og = n_og;  t_oo = n_oo;
        end
    endtask

    // Ring frequency from the tuning curve, linear between points and held at
    // its ends. The segment is kept from the last call, because the control
    // moves little in a step.
    function real frequency(real control);
        if (control <= curve_v[0]) return curve_hz[0];
        if (control >= curve_v[curve_points - 1]) return curve_hz[curve_points - 1];
        while (control < curve_v[segment]) segment--;
        while (control > curve_v[segment + 1]) segment++;
        return curve_hz[segment] + (curve_hz[segment + 1] - curve_hz[segment])
               * (control - curve_v[segment]) / (curve_v[segment + 1] - curve_v[segment]);
    endfunction

    // Over a step of h s the ring advances by f(mean control) h, which is
    // exact while the control stays on one segment of the curve. At the rail
    // the OTA output holds, and vg settles alone through R and C.
    task integrate(input real h, input int base, input real drive, input real current);
        real u_g;
        real u_o;
        real vg_next;
        real vo_mean;
        real settled;
        if ((vo >= RAIL_V && ota_gain * (vg - ota_offset) > vo)
                || (vo <= -RAIL_V && ota_gain * (vg - ota_offset) < vo)) begin
            settled = drive - current * resistance;
            vg      = settled + (vg - settled) * $exp(-h / (resistance * capacitance));
            vo_mean = vo;
        end else begin
            u_g     = (drive / resistance - current + cfb * pole * ota_gain * ota_offset) / capacitance;
            u_o     = -pole * ota_gain * ota_offset;
            vo_mean = (psi[base + 2] * vg + psi[base + 3] * vo
                       + theta[base + 2] * u_g + theta[base + 3] * u_o) / h;
            vg_next = phi[base + 0] * vg + phi[base + 1] * vo + psi[base + 0] * u_g + psi[base + 1] * u_o;
            vo      = phi[base + 2] * vg + phi[base + 3] * vo + psi[base + 2] * u_g + psi[base + 3] * u_o;
            vg      = vg_next;
            if (vo > RAIL_V) vo = RAIL_V;
            if (vo < -RAIL_V) vo = -RAIL_V;
        end
        phase = phase + h * frequency(tm_sel ? vtest : vo_mean);
    endtask

    // Mean differential DAC current over [start, stop] ns. A current step that
    // falls inside the step is weighted by its time, so the charge of a
    // delayed edge is kept exactly.
    function real dac_current(real start, real stop);
        real total;
        real on;
        real lead;
        if (switching == 0) return dac_held;
        total    = 0.0;
        dac_held = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            on = level[i];
            if (pending[i] && switch_at[i] <= stop) begin
                lead = (switch_at[i] - start) / (stop - start);
                if (lead < 0.0) lead = 0.0;
                on = lead * level[i] + (1.0 - lead) * next[i];
                level[i]   = next[i];
                pending[i] = 0;
                switching--;
            end
            total    = total + dac_p[i] * on - dac_n[i] * (1.0 - on);
            dac_held = dac_held + (level[i] ? dac_p[i] : -dac_n[i]);
        end
        return total;
    endfunction

    // Input noise as white samples, one a step of h s, so the held samples
    // have a density of noise_v_rthz below the step rate. The density is an
    // estimate from .noise at the operating point, because the circuit's
    // devices are silent in a transient.
    function real noise(real h);
        if (noise_density == 0.0) return 0.0;
        return noise_density / $sqrt(2.0 * h) * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Steps of the clock's own length use the matrices made at the start,
    // and a step cut short by an early edge gets its own.
    task advance(input real end_time);
        real stop;
        real h;
        int  base;
        while (now < end_time) begin
            stop = now + step;
            if (stop > end_time - 1.0e-6) stop = end_time;
            h    = (stop - now) * 1.0e-9;
            base = 0;
            if (stop - now < (1.0 - 1.0e-9) * step) begin
                base = 4;
                step_matrices(h, base);
            end
            integrate(h, base, vin + noise(h), dac_current(now, stop));
            now = stop;
        end
    endtask

    // ---------------------------------------------------------------- quantizer
    // Stage i toggles at phase (i + 4m) / 8, so its level is the parity of
    // floor(2 phase - i / 4).
    function automatic bit stage_level(int i);
        return bit'(longint'($floor(2.0 * phase - i / 4.0)) % 2 != 0);
    endfunction

    task automatic clock_edge;
        logic [3:0] bits;
        for (int i = 0; i < UNITS; i++) begin
            bits[i]   = stage_level(i) ^ sample[i];
            sample[i] = stage_level(i);
            if (bits[i] != (pending[i] ? next[i] : level[i])) begin
                if (!pending[i]) switching++;
                next[i]      = bits[i];
                pending[i]   = 1;
                switch_at[i] = now + 1.0e9 * (bits[i] ? dac_rise[i] : dac_fall[i]);
            end
        end
        code <= bits;

        // Whole cycles leave every stage level unchanged.
        phase = phase - $floor(phase);
    endtask

    // ---------------------------------------------------------------- run
    real edge_time;
    bit  early;

    initial begin
        read_parameters();
        $display("a = %.8g", coefficient);

        resistance  = rin + rs;
        capacitance = cfb + cp;
        pole        = 2.0 * PI * ota_ugbw / ota_gain;
        step        = 1.0e9 * period / STEPS;
        m_gg        = -(1.0 / resistance + cfb * pole * ota_gain) / capacitance;
        m_go        = cfb * pole / capacitance;
        m_og        = pole * ota_gain;
        m_oo        = -pole;
        step_matrices(1.0e-9 * step, 0);

        seed      = SEED;
        segment   = 0;
        vg        = ota_offset;
        vo        = 0.0;
        phase     = 0.0;
        now       = $realtime;
        switching = 0;
        dac_held  = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            sample[i]  = stage_level(i);
            level[i]   = i < UNITS / 2;
            pending[i] = 0;
            dac_held   = dac_held + (level[i] ? dac_p[i] : -dac_n[i]);
        end
        code = 4'b0011;

        // Steps are laid from each rising edge. An edge that comes before the
        // last step of a clock ends that clock's steps early.
        @(posedge clk);
        forever begin
            edge_time = $realtime;
            advance(edge_time);
            clock_edge();
            early = 0;
            for (int n = 1; n < STEPS && !early; n++) begin
                fork : wait_step
                    #(edge_time + n * step - $realtime);
                    begin
                        @(posedge clk);
                        early = 1;
                    end
                join_any
                disable fork;
                if (!early) advance(edge_time + n * step);
            end
            if (!early) @(posedge clk);
        end
    end

endmodule
