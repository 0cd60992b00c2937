// Bunif4 real-number model
`timescale 1ns / 1fs

module bunif4_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  logic [4:0] trim,
    input  logic       osc,
    input  logic       cal_mode,
    input  logic       cal_bit,
    output logic       dout
);

    localparam int CODES = 32;
    localparam int TAPS = 7;
    localparam int SCALARS = 16;
    localparam int COUNT = SCALARS + 3 * TAPS + 4 * CODES;
    localparam int CACHE = 8;
    localparam real PI = 3.14159265358979;
    // Sixteen substeps a 31.25 ns cycle, exact in femtoseconds
    localparam real SUBSTEP_NS = 1.953125;

    // Parameters, read from the file named by +model_params
    string names [COUNT];
    real   values [COUNT];

    real f0_1 [CODES], zeta_1 [CODES];
    real f0_2 [CODES], zeta_2 [CODES];
    real gain_1, zero_1, clip_1;   // resonator 1 from the input pins, in input volts
    real gain_2, zero_2, clip_2;   // resonator 2 from resonator 1's output through R12
    real f1_tap_v [TAPS];          // F1 tap in input volts, per +-1
    real f2_tap_v [TAPS];          // F2 tap in volts of resonator 1's output, per +-1
    real fc_tap_v [TAPS];          // Fc tap at the comparator, volts per +-1
    real k0, k1;
    real f1_delay_ns, f2_delay_ns;
    real zeta_osc, osc_limit_v, osc_shift;
    real comp_offset_v, comp_noise_v, input_noise_vrthz;

    // State of each resonator: x'' + 2 zeta w0 x' + w0^2 x = u, res = gain w0 (x' + zero w0 x)
    real x1, v1, x2, v2;
    real res1_v, res2_v;
    real u_input, u_f1, u_f2;
    real last_ns;
    logic [4:0] code = 5'd16;

    // Exact step of the coupled pair with held inputs, cached by code and interval
    real cache_dt [CACHE];
    integer cache_code [CACHE];
    real cache_phi [CACHE * 16];
    real cache_gamma [CACHE * 8];
    integer cache_next;
    real work [36];
    real power [36];
    real product [36];
    real sum [36];

    // Delay line and comparator
    logic        latch;
    logic [14:1] rising;
    logic [TAPS-1:0] f1_copy;
    logic [TAPS-1:0] fc_copy;
    real         comparator_v;
    integer      seed;

    function automatic real sign(input logic bit_value);
        return bit_value ? 1.0 : -1.0;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // List every parameter name
    task automatic list_names();
        integer index;
        string scalar [SCALARS];
        scalar = '{"res1_gain", "res1_zero", "res1_clip_v", "res2_gain", "res2_zero", "res2_clip_v", "k0", "k1",
                   "f1_delay_ns", "f2_delay_ns", "zeta_osc", "osc_limit_v", "osc_shift", "comp_offset_v",
                   "comp_noise_v", "input_noise_vrthz"};
        for (index = 0; index < SCALARS; index++) names[index] = scalar[index];
        for (index = 0; index < TAPS; index++) begin
            names[SCALARS + index] = $sformatf("f1_tap%0d_v", index);
            names[SCALARS + TAPS + index] = $sformatf("f2_tap%0d_v", index);
            names[SCALARS + 2 * TAPS + index] = $sformatf("fc_tap%0d_v", index);
        end
        for (index = 0; index < CODES; index++) begin
            names[SCALARS + 3 * TAPS + index] = $sformatf("res1_f0_%02d", index);
            names[SCALARS + 3 * TAPS + CODES + index] = $sformatf("res1_zeta_%02d", index);
            names[SCALARS + 3 * TAPS + 2 * CODES + index] = $sformatf("res2_f0_%02d", index);
            names[SCALARS + 3 * TAPS + 3 * CODES + index] = $sformatf("res2_zeta_%02d", index);
        end
    endtask

    function automatic real value_of(input string name);
        for (int index = 0; index < COUNT; index++)
            if (names[index] == name) return values[index];
        $fatal(1, "bunif4_model: no parameter %s", name);
        return 0.0;
    endfunction

    // Read the parameter file
    task automatic read_parameters();
        string path, name;
        integer file, count, index, slot, missing;
        real value;
        bit seen [COUNT];

        list_names();
        for (index = 0; index < COUNT; index++) seen[index] = 0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "bunif4_model: no +model_params file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bunif4_model: cannot open %s", path);
        count = $fscanf(file, "%s %f\n", name, value);
        while (count != -1) begin
            if (count != 2)
                $fatal(1, "bunif4_model: unreadable line in %s", path);
            slot = -1;
            for (index = 0; index < COUNT; index++)
                if (names[index] == name) slot = index;
            if (slot < 0)
                $fatal(1, "bunif4_model: unknown parameter %s in %s", name, path);
            values[slot] = value;
            seen[slot] = 1;
            count = $fscanf(file, "%s %f\n", name, value);
        end
        $fclose(file);

        // Refuse a file that leaves anything out
        missing = 0;
        for (index = 0; index < COUNT; index++)
            if (!seen[index]) missing++;
        if (missing != 0)
            $fatal(1, "bunif4_model: %0d parameters missing in %s", missing, path);

        // Unpack the table
        gain_1 = value_of("res1_gain");
        zero_1 = value_of("res1_zero");
        clip_1 = value_of("res1_clip_v");
        gain_2 = value_of("res2_gain");
        zero_2 = value_of("res2_zero");
        clip_2 = value_of("res2_clip_v");
        k0 = value_of("k0");
        k1 = value_of("k1");
        f1_delay_ns = value_of("f1_delay_ns");
        f2_delay_ns = value_of("f2_delay_ns");
        zeta_osc = value_of("zeta_osc");
        osc_limit_v = value_of("osc_limit_v");
        osc_shift = value_of("osc_shift");
        comp_offset_v = value_of("comp_offset_v");
        comp_noise_v = value_of("comp_noise_v");
        input_noise_vrthz = value_of("input_noise_vrthz");
        for (index = 0; index < TAPS; index++) begin
            f1_tap_v[index] = values[SCALARS + index];
            f2_tap_v[index] = values[SCALARS + TAPS + index];
            fc_tap_v[index] = values[SCALARS + 2 * TAPS + index];
        end
        for (index = 0; index < CODES; index++) begin
            f0_1[index] = values[SCALARS + 3 * TAPS + index];
            zeta_1[index] = values[SCALARS + 3 * TAPS + CODES + index];
            f0_2[index] = values[SCALARS + 3 * TAPS + 2 * CODES + index];
            zeta_2[index] = values[SCALARS + 3 * TAPS + 3 * CODES + index];
        end
        if (clip_1 <= 0.0 || clip_2 <= 0.0 || osc_limit_v <= 0.0)
            $fatal(1, "bunif4_model: clipping and limiting levels must be positive in %s", path);
        for (index = 0; index < CODES; index++)
            if (f0_1[index] <= 0.0 || f0_2[index] <= 0.0)
                $fatal(1, "bunif4_model: natural frequency of code %0d is not positive in %s", index, path);
    endtask

    // Discretise the coupled pair over dt at one code
    // The states are scaled to (w0 x, x'), so that every entry of the
    // augmented matrix is near w0 dt and the Taylor series of its
    // exponential, after halving dt until the entries are small, converges
    // in a few terms.
    task automatic discretise(input integer slot, input real dt, input integer at_code);
        real w1, w2, d1, d2, scale, largest;
        integer row, column, inner, term, halvings;

        w1 = 2.0 * PI * f0_1[at_code];
        w2 = 2.0 * PI * f0_2[at_code];
        d1 = zeta_1[at_code];
        d2 = zeta_2[at_code];
        for (row = 0; row < 36; row++) work[row] = 0.0;
        // Resonator 1: (p1, q1) = (w1 x1, x1'), driven by u1
        work[0 * 6 + 1] = w1;
        work[1 * 6 + 0] = -w1;
        work[1 * 6 + 1] = -2.0 * d1 * w1;
        work[1 * 6 + 4] = 1.0;
        // Resonator 2 takes resonator 1's output and u2
        work[2 * 6 + 3] = w2;
        work[3 * 6 + 2] = -w2;
        work[3 * 6 + 3] = -2.0 * d2 * w2;
        work[3 * 6 + 0] = gain_1 * w1 * zero_1;
        work[3 * 6 + 1] = gain_1 * w1;
        work[3 * 6 + 5] = 1.0;

        largest = 0.0;
        for (row = 0; row < 36; row++)
            if (magnitude(work[row]) * dt > largest) largest = magnitude(work[row]) * dt;
        halvings = 0;
        scale = dt;
        while (largest > 0.05) begin
            largest = largest / 2.0;
            scale = scale / 2.0;
            halvings++;
        end
        for (row = 0; row < 36; row++) begin
            work[row] = work[row] * scale;
            power[row] = (row % 7 == 0) ? 1.0 : 0.0;
            sum[row] = power[row];
        end

        // Sum the series, then square back
        for (term = 1; term <= 10; term++) begin
            for (row = 0; row < 6; row++)
                for (column = 0; column < 6; column++) begin
                    product[row * 6 + column] = 0.0;
                    for (inner = 0; inner < 6; inner++)
                        product[row * 6 + column] += power[row * 6 + inner] * work[inner * 6 + column];
                end
            for (row = 0; row < 36; row++) begin
                power[row] = product[row] / term;
                sum[row] += power[row];
            end
        end
        repeat (halvings) begin
            for (row = 0; row < 6; row++)
                for (column = 0; column < 6; column++) begin
                    product[row * 6 + column] = 0.0;
                    for (inner = 0; inner < 6; inner++)
                        product[row * 6 + column] += sum[row * 6 + inner] * sum[inner * 6 + column];
                end
            for (row = 0; row < 36; row++) sum[row] = product[row];
        end

        for (row = 0; row < 4; row++) begin
            for (column = 0; column < 4; column++) cache_phi[slot * 16 + row * 4 + column] = sum[row * 6 + column];
            for (column = 0; column < 2; column++) cache_gamma[slot * 8 + row * 2 + column] = sum[row * 6 + 4 + column];
        end
        cache_dt[slot] = dt;
        cache_code[slot] = at_code;
    endtask

    // Step the coupled pair in modulator mode
    task automatic step_pair(input real dt, input real u1, input real u2);
        real w1, w2;
        real state [4];
        real next [4];
        integer slot, row, column;

        slot = -1;
        for (row = 0; row < CACHE; row++)
            if (cache_code[row] == code && magnitude(cache_dt[row] - dt) < 1.0e-6 * dt) slot = row;
        if (slot < 0) begin
            slot = cache_next;
            cache_next = (cache_next + 1) % CACHE;
            discretise(slot, dt, code);
        end

        w1 = 2.0 * PI * f0_1[code];
        w2 = 2.0 * PI * f0_2[code];
        state[0] = w1 * x1;
        state[1] = v1;
        state[2] = w2 * x2;
        state[3] = v2;
        for (row = 0; row < 4; row++) begin
            next[row] = cache_gamma[slot * 8 + row * 2] * u1 + cache_gamma[slot * 8 + row * 2 + 1] * u2;
            for (column = 0; column < 4; column++)
                next[row] += cache_phi[slot * 16 + row * 4 + column] * state[column];
        end
        x1 = next[0] / w1;
        v1 = next[1];
        x2 = next[2] / w2;
        v2 = next[3];
    endtask

    // Step resonator 2 alone in calibration mode, with the oscillation cell
    // Limit the oscillation by its envelope, so that the limiting adds no
    // harmonic and leaves the frequency alone.
    task automatic step_oscillator(input real dt, input real u);
        real w0, damping, sigma, wd, decay, c, s, y0, v0, x_eq, envelope;
        w0 = 2.0 * PI * f0_2[code];
        damping = zeta_2[code];
        if (osc === 1'b1) w0 = w0 * (1.0 + osc_shift);
        x_eq = u / (w0 * w0);
        y0 = x2 - x_eq;
        v0 = v2;
        if (osc === 1'b1) begin
            envelope = $sqrt((1.0 + zero_2 * zero_2) * (v0 * v0 + w0 * w0 * y0 * y0)) * w0 * magnitude(gain_2);
            damping = damping + zeta_osc * (1.0 - (envelope / osc_limit_v) ** 2);
        end
        sigma = damping * w0;
        wd = w0 * $sqrt(1.0 - damping * damping);
        decay = $exp(-sigma * dt);
        c = $cos(wd * dt);
        s = $sin(wd * dt);
        x2 = x_eq + decay * (y0 * c + (v0 + sigma * y0) / wd * s);
        v2 = decay * (v0 * c - (w0 * w0 * y0 + sigma * v0) / wd * s);
    endtask

    // Clip each output at the op-amp's swing
    // The state is scaled back with the output, so a clipped resonator
    // stores no more than it can deliver and recovers from the clip level.
    task automatic clip_outputs();
        real w1, w2, ratio;
        w1 = 2.0 * PI * f0_1[code];
        w2 = 2.0 * PI * f0_2[code];
        if (osc === 1'b1 && cal_mode === 1'b1) w2 = w2 * (1.0 + osc_shift);
        res1_v = gain_1 * w1 * (v1 + zero_1 * w1 * x1);
        if (magnitude(res1_v) > clip_1) begin
            ratio = clip_1 / magnitude(res1_v);
            x1 = x1 * ratio;
            v1 = v1 * ratio;
            res1_v = res1_v * ratio;
        end
        res2_v = gain_2 * w2 * (v2 + zero_2 * w2 * x2);
        if (magnitude(res2_v) > clip_2) begin
            ratio = clip_2 / magnitude(res2_v);
            x2 = x2 * ratio;
            v2 = v2 * ratio;
            res2_v = res2_v * ratio;
        end
    endtask

    // Advance both resonators over the interval since the last event
    task automatic advance();
        real dt;
        dt = ($realtime - last_ns) * 1.0e-9;
        last_ns = $realtime;
        if (dt > 0.0) begin
            // Keep the last known code while the trim lines are unknown before reset
            if (!$isunknown(trim)) code = trim;
            if (cal_mode === 1'b1) begin
                // Hold resonator 1 at rest, and park Rin and R12
                x1 = 0.0;
                v1 = 0.0;
                step_oscillator(dt, u_f2);
            end else
                step_pair(dt, u_input + u_f1, u_f2);
            clip_outputs();
        end
    endtask

    // Sample the input and its noise for the next interval
    task automatic hold_input();
        real noise;
        noise = input_noise_vrthz * $sqrt(0.5e9 / SUBSTEP_NS) * gaussian();
        u_input = cal_mode === 1'b1 ? 0.0 : vin + noise;
    endtask

    task automatic hold_dac();
        u_f1 = 0.0;
        u_f2 = 0.0;
        for (int tap = 0; tap < TAPS; tap++) begin
            u_f1 += f1_tap_v[tap] * sign(f1_copy[tap]);
            u_f2 += f2_tap_v[tap] * sign(rising[2 * tap + 1]);
        end
    endtask

    initial begin
        x1 = 0.0;
        v1 = 0.0;
        x2 = 0.0;
        v2 = 0.0;
        res1_v = 0.0;
        res2_v = 0.0;
        last_ns = 0.0;
        latch = 1'b0;
        cache_next = 0;
        for (int slot = 0; slot < CACHE; slot++) begin
            cache_dt[slot] = -1.0;
            cache_code[slot] = -1;
        end
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        read_parameters();
        rising = '0;
        f1_copy = '0;
        fc_copy = '0;
        hold_input();
        hold_dac();
    end

    // Substeps
    always #(SUBSTEP_NS) begin
        advance();
        hold_input();
    end

    // Comparator decision, dout flop and the rising chain (F2 taps)
    always @(posedge clk or negedge rst_n) begin
        advance();
        if (!rst_n) begin
            rising <= '0;
            dout <= 1'b0;
        end else begin
            comparator_v = k0 * res1_v + k1 * res2_v + comp_offset_v + comp_noise_v * gaussian();
            for (int tap = 0; tap < TAPS; tap++)
                comparator_v += fc_tap_v[tap] * sign(fc_copy[tap]);
            dout <= latch;
            rising <= #(f2_delay_ns) {rising[13:1], cal_mode ? cal_bit : latch};
            latch <= comparator_v > 0.0;
        end
    end

    // Falling-edge copies: the even rising stages for F1, the odd ones for Fc
    always @(negedge clk or negedge rst_n) begin
        advance();
        if (!rst_n) begin
            f1_copy <= '0;
            fc_copy <= '0;
        end else begin
            f1_copy <= #(f1_delay_ns) {rising[14], rising[12], rising[10], rising[8], rising[6], rising[4], rising[2]};
            fc_copy <= #(f1_delay_ns) {rising[13], rising[11], rising[9], rising[7], rising[5], rising[3], rising[1]};
        end
    end

    // Follow the taps as they move
    always @(rising or f1_copy) begin
        advance();
        hold_dac();
    end

endmodule
