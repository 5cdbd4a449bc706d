/* verilator lint_off BLKSEQ */
// real-number model of the biquad, one step a phase: each capacitor samples in phase 1 with its
// switches' charge error, and each integrator's charge balance is solved with the OTA's finite
// gain and settled with slewing and a time constant in phase 2

module bq_model (
    input logic clk,
    output logic done
);
    real param [string];
    string params_path, out_path, name;
    integer params_file, out_file, count;
    real value;

    // stimulus and record
    real fs, amplitude, f_tone, settle_periods, record, noise_on;
    real period, t;
    integer n;

    // capacitors in units, and the parasitics on the summing nodes and across the integrating
    // capacitors in units as well
    real c1, c4, ca, c3, c6, cb, cp1, cp2, cx1, cx2, unit_pf;

    // state: differential outputs of the two integrators and their values before the last
    // phase 2, and each capacitor's sampled charge
    real v1, v2, v1_last, v2_last, vin;
    real q1, q4, q3, q6;

    // noise
    real kt, noise_scale;
    longint unsigned rng;
    string param_variant;

    // a parameter the fit did not give stops the run, rather than reading as zero
    function automatic real p(string key);
        if (!param.exists(key)) $fatal(1, "parameter %s is missing", key);
        return param[key];
    endfunction

    // sum of the parameters PREFIX0 .. PREFIX4 times x to the power
    function automatic real poly(string prefix, real x);
        real sum = 0.0;
        real power = 1.0;
        for (int k = 0; k <= 4; k++) begin
            sum += p($sformatf("%s%0d", prefix, k)) * power;
            power *= x;
        end
        return sum;
    endfunction

    // tables of an error against the differential voltage it is taken at, in the order c1, c3,
    // c4, c6, out: C1's injected charge (fC), the error of the voltage that C3, C4 and C6 hold
    // into phase 2 (V), with the ota, its load and the output sampler moving that output while
    // the switches open, and the error of int2's output as read at the end of phase 1 (V)
    localparam int TABLE_SIZE = 64;
    real table_v [5][TABLE_SIZE];
    real table_y [5][TABLE_SIZE];
    integer table_n [5];
    string table_name [5];

    task automatic load_table(logic [2:0] index, string prefix, string column);
        real size = p({prefix, "_n"});
        if (size != $floor(size) || size < 3 || size > TABLE_SIZE)
            $fatal(1, "%s_n is %f, not a count of 3 to %0d points", prefix, size, TABLE_SIZE);
        table_n[index] = $rtoi(size);
        table_name[index] = prefix;
        for (int j = 0; j < table_n[index]; j++) begin
            table_v[index][j] = p($sformatf("%s_v%0d", prefix, j));
            table_y[index][j] = p($sformatf("%s_%s%0d", prefix, column, j));
            if (j > 0 && table_v[index][j] <= table_v[index][j - 1])
                $fatal(1, "%s: the signal does not rise from point %0d to %0d", prefix, j - 1, j);
        end
    endtask

    // slope at point i from its neighbours, exact for a quadratic, one-sided at the ends
    function automatic real table_slope(logic [2:0] index, integer i);
        integer last = table_n[index] - 1;
        integer k = i == 0 ? 1 : (i == last ? last - 1 : i);
        real h0 = table_v[index][k] - table_v[index][k - 1];
        real h1 = table_v[index][k + 1] - table_v[index][k];
        real d0 = (table_y[index][k] - table_y[index][k - 1]) / h0;
        real d1 = (table_y[index][k + 1] - table_y[index][k]) / h1;
        if (i == 0) return ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (i == last) return ((2.0 * h1 + h0) * d1 - h1 * d0) / (h0 + h1);
        return (h1 * d0 + h0 * d1) / (h0 + h1);
    endfunction

    // what an error adds for the slope s of the voltage it is taken at: s (d0 + d1 x + d2 x^2)
    function automatic real lag(string what, real x, real s);
        return s * (p({"lag_", what, "_d0"}) + x * (p({"lag_", what, "_d1"}) + x * p({"lag_", what, "_d2"})));
    endfunction

    // cubic Hermite interpolation between the fitted levels; a signal outside them stops the run
    function automatic real lookup(logic [2:0] index, real x);
        integer last = table_n[index] - 1;
        integer i = 0;
        real h, s;
        if (x < table_v[index][0] || x > table_v[index][last])
            $fatal(1, "%s: %f V lies outside the fitted %f to %f V", table_name[index], x,
                   table_v[index][0], table_v[index][last]);
        while (i < last - 1 && x > table_v[index][i + 1]) i++;
        h = table_v[index][i + 1] - table_v[index][i];
        s = (x - table_v[index][i]) / h;
        return (2.0 * s * s * s - 3.0 * s * s + 1.0) * table_y[index][i]
             + (s * s * s - 2.0 * s * s + s) * h * table_slope(index, i)
             + (-2.0 * s * s * s + 3.0 * s * s) * table_y[index][i + 1]
             + (s * s * s - s * s) * h * table_slope(index, i + 1);
    endfunction

    function automatic real inverse_gain(integer k, real vo);
        return poly($sformatf("int%0d_inva_c", k), vo);
    endfunction

    // charge balance on the summing nodes in phase 2, in capacitor units times volts:
    // integrating cap C, parasitic cp, sampling caps csum whose plates go to zero differential,
    // charge qin delivered by them; the summing node sits at -vo/A(vo)
    function automatic real transfer(integer k, real c, real cp, real csum, real vo_old, real qin);
        real rhs, vo, f, slope, vx_old;
        vx_old = -vo_old * inverse_gain(k, vo_old);
        rhs = c * (vx_old - vo_old) + cp * vx_old - qin;
        vo = vo_old + qin / c;
        for (int i = 0; i < 30; i++) begin
            f = -c * vo - (c + cp + csum) * vo * inverse_gain(k, vo) - rhs;
            slope = -c - (c + cp + csum) * (inverse_gain(k, vo)
                    + vo * (inverse_gain(k, vo + 1e-4) - inverse_gain(k, vo - 1e-4)) / 2e-4);
            vo -= f / slope;
        end
        return vo;
    endfunction

    // after a start delay, slew until the error is sr tau, then settle exponentially over what
    // is left of phase 2
    function automatic real settle(integer k, real vo_old, real vo_final);
        real step, magnitude, sr, tau, t2, t_slew, error;
        step = vo_final - vo_old;
        magnitude = step < 0 ? -step : step;
        sr = p($sformatf("int%0d_sr_vpns", k));
        tau = p($sformatf("int%0d_tau_ns", k));
        t2 = p($sformatf("clk_%s_t2_ns", param_variant)) - p($sformatf("int%0d_delay_ns", k));
        if (magnitude > sr * tau) begin
            t_slew = (magnitude - sr * tau) / sr;
            error = (step > 0 ? 1.0 : -1.0) * sr * tau * $exp(-(t2 - t_slew) / tau);
        end else begin
            error = step * $exp(-t2 / tau);
        end
        return vo_final - error;
    endfunction

    // gaussian from a seeded xorshift, by Box-Muller
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 7;
        rng ^= rng << 17;
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // kT/C of a pair, differential charge in capacitor units times volts; each capacitor's
    // charge is frozen with its switches' noise twice a period, at the end of either phase
    function automatic real ktc(real c);
        if (noise_on == 0.0) return 0.0;
        return noise_scale * $sqrt(2.0 * kt * c * unit_pf * 1e-12) / (unit_pf * 1e-12) * gaussian();
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        params_file = $fopen(params_path, "r");
        if (params_file == 0) $fatal(1, "cannot read %s", params_path);
        while (!$feof(params_file)) begin
            count = $fscanf(params_file, "%s %f\n", name, value);
            if (count == 2) param[name] = value;
            else if (count > 0) $fatal(1, "%s: unreadable line after %s", params_path, name);
        end
        $fclose(params_file);

        // every filter testbench runs at gap code 11
        param_variant = "g11";
        fs = p("fs_hz");
        amplitude = p("amplitude_vppd");
        f_tone = p("tone_hz");
        settle_periods = p("settle_periods");
        record = p("record");
        noise_on = p("noise");
        noise_scale = p("noise_scale");
        kt = 1.380649e-23 * (p("temp_c") + 273.15);
        rng = longint'(p("seed")) * 64'd2654435761 + 64'd88172645463325252;
        unit_pf = p("unit_pf");
        c1 = p("c1_units");
        c4 = p("c4_units");
        ca = p("ca_units");
        c3 = p("c3_units");
        c6 = p("c6_units");
        cb = p("cb_units");
        cp1 = p("int1_cp_pf") / unit_pf;
        cp2 = p("int2_cp_pf") / unit_pf;
        cx1 = p("int1_cx_pf") / unit_pf;
        cx2 = p("int2_cx_pf") / unit_pf;
        period = 1.0 / fs;
        load_table(0, {"inj_c1_", param_variant}, "q");
        load_table(1, "samp_c3", "e");
        load_table(2, "samp_c4", "e");
        load_table(3, "samp_c6", "e");
        load_table(4, "read_out", "e");

        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "cannot write %s", out_path);
        $fwrite(out_file, "time vin vout\n");
        v1 = 0.0;
        v2 = 0.0;
        v1_last = 0.0;
        v2_last = 0.0;
        n = 0;
        done = 0;
    end

    // phase 1: every pair samples its input; int2's output is read at the end of it. C1 tracks
    // the input, so its lag goes with the input's slope about the sample; the others go with
    // the step that their output took in the last phase 2.
    always @(posedge clk) begin
        real slope;
        t = n * period;
        vin = amplitude / 2.0 * $sin(6.283185307179586 * f_tone * t);
        slope = amplitude / 4.0 * ($sin(6.283185307179586 * f_tone * (t + period))
                                   - $sin(6.283185307179586 * f_tone * (t - period)));
        if (n >= settle_periods)
            $fwrite(out_file, "%.12e %.12e %.12e\n", t, vin,
                    v2 + lookup(4, v2) + lag("out", v2, v2 - v2_last));
        q1 = c1 * vin + (lookup(0, vin) + lag("c1", vin, slope)) / (unit_pf * 1e3) + ktc(c1);
        q3 = c3 * (v1 + lookup(1, v1) + lag("c3", v1, v1 - v1_last)) + ktc(c3);
        q4 = c4 * (-v2 + lookup(2, -v2) + lag("c4", -v2, v2_last - v2)) + ktc(c4);
        q6 = -c6 * (v2 + lookup(3, v2) + lag("c6", v2, v2 - v2_last)) + ktc(c6);
    end

    // phase 2: both integrators take their charge
    always @(negedge clk) begin
        real v1_final, v2_final;
        v1_last = v1;
        v2_last = v2;
        v1_final = transfer(1, ca + cx1, cp1, c1 + c4, v1, q1 + q4 + ktc(c1) + ktc(c4));
        v2_final = transfer(2, cb + cx2, cp2, c3 + c6, v2, q3 + q6 + ktc(c3) + ktc(c6));
        v1 = settle(1, v1, v1_final);
        v2 = settle(2, v2, v2_final);
        n++;
        if (n >= settle_periods + record) begin
            $fclose(out_file);
            done = 1;
        end
    end
endmodule
