// Bunif real-number model
`timescale 1ns / 1fs

module bunif_model (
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
    localparam int TAPS = 4;
    localparam real PI = 3.14159265358979;
    // Sixteen substeps a 31.25 ns cycle, exact in femtoseconds
    localparam real SUBSTEP_NS = 1.953125;

    // Parameters, read from the file named by +model_params
    real f0 [CODES];
    real zeta [CODES];
    real res_gain;                 // signed, resonator output per volt of input
    real res_zero;                 // resonator zero over w0
    real fdac_tap_v [TAPS];        // F tap current in input volts, per +-1
    real k0;                       // summing gain from the resonator output
    real fc_tap_v [TAPS];          // Fc tap at the comparator, volts per +-1
    real tap_delay_ns;             // clock edge to tap current
    real zeta_osc;                 // small-signal damping added in oscillation mode
    real osc_limit_v;              // van der Pol limiting level of the resonator output
    real osc_shift;                // relative natural-frequency shift in oscillation mode
    real comp_offset_v;
    real comp_noise_v;             // rms at the comparator input
    real input_noise_vrthz;        // input-referred density of the resonator

    // State: x1'' + 2 zeta w0 x1' + w0^2 x1 = u, and res_v = res_gain w0 (x1' + res_zero w0 x1)
    real x1, x2;
    real u_input, u_dac;
    real res_v;
    real last_ns;
    logic [4:0] code = 5'd16;

    // Delay line and comparator
    logic       latch;
    logic [7:1] chain;
    logic [TAPS-1:0] fc_copy;
    real        comparator_v;
    integer     seed;

    function automatic real sign(input logic bit_value);
        return bit_value ? 1.0 : -1.0;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Read the parameter file
    task automatic read_parameters();
        string path, name, stem, digits;
        integer file, count, index, missing;
        real value;
        bit seen_f0 [CODES];
        bit seen_zeta [CODES];
        bit seen_fdac [TAPS];
        bit seen_fc [TAPS];
        bit [9:0] seen_scalar;
        seen_scalar = '0;
        for (index = 0; index < CODES; index++) begin
            seen_f0[index] = 0;
            seen_zeta[index] = 0;
        end
        for (index = 0; index < TAPS; index++) begin
            seen_fdac[index] = 0;
            seen_fc[index] = 0;
        end

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "bunif_model: no +model_params file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bunif_model: cannot open %s", path);
        count = $fscanf(file, "%s %f\n", name, value);
        while (count != -1) begin
            if (count != 2)
                $fatal(1, "bunif_model: unreadable line in %s", path);
            stem = "";
            index = -1;
            if (name.len() > 3) begin
                stem = name.substr(0, name.len() - 4);
                digits = name.substr(name.len() - 2, name.len() - 1);
                index = digits.atoi();
            end
            if (name == "res_gain") begin res_gain = value; seen_scalar[0] = 1; end
            else if (name == "k0") begin k0 = value; seen_scalar[1] = 1; end
            else if (name == "zeta_osc") begin zeta_osc = value; seen_scalar[2] = 1; end
            else if (name == "osc_limit_v") begin osc_limit_v = value; seen_scalar[3] = 1; end
            else if (name == "comp_offset_v") begin comp_offset_v = value; seen_scalar[4] = 1; end
            else if (name == "comp_noise_v") begin comp_noise_v = value; seen_scalar[5] = 1; end
            else if (name == "input_noise_vrthz") begin input_noise_vrthz = value; seen_scalar[6] = 1; end
            else if (name == "tap_delay_ns") begin tap_delay_ns = value; seen_scalar[7] = 1; end
            else if (name == "res_zero") begin res_zero = value; seen_scalar[8] = 1; end
            else if (name == "osc_shift") begin osc_shift = value; seen_scalar[9] = 1; end
            else if (stem == "f0" && index >= 0 && index < CODES) begin f0[index] = value; seen_f0[index] = 1; end
            else if (stem == "zeta" && index >= 0 && index < CODES) begin zeta[index] = value; seen_zeta[index] = 1; end
            else if (name.len() == 11 && name.substr(0, 7) == "fdac_tap" && name.substr(9, 10) == "_v") begin
                digits = name.substr(8, 8);
                index = digits.atoi();
                if (index >= TAPS) $fatal(1, "bunif_model: no F tap %s", name);
                fdac_tap_v[index] = value;
                seen_fdac[index] = 1;
            end
            else if (name.len() == 9 && name.substr(0, 5) == "fc_tap" && name.substr(7, 8) == "_v") begin
                digits = name.substr(6, 6);
                index = digits.atoi();
                if (index >= TAPS) $fatal(1, "bunif_model: no Fc tap %s", name);
                fc_tap_v[index] = value;
                seen_fc[index] = 1;
            end
            else $fatal(1, "bunif_model: unknown parameter %s in %s", name, path);
            count = $fscanf(file, "%s %f\n", name, value);
        end
        $fclose(file);

        // Refuse a file that leaves anything out
        missing = 0;
        for (index = 0; index < CODES; index++)
            if (!seen_f0[index] || !seen_zeta[index]) missing++;
        for (index = 0; index < TAPS; index++)
            if (!seen_fdac[index] || !seen_fc[index]) missing++;
        if (seen_scalar != 10'h3ff) missing++;
        if (missing != 0)
            $fatal(1, "bunif_model: %0d parameters missing in %s", missing, path);
    endtask

    // Advance the resonator exactly over one interval with its input held
    task automatic advance();
        real dt, w0, damping, sigma, wd, decay, c, s, y0, v0, x1_eq, u, envelope;
        dt = ($realtime - last_ns) * 1.0e-9;
        last_ns = $realtime;
        if (dt > 0.0) begin
            // Keep the last known code while the trim lines are unknown before reset
            if (!$isunknown(trim)) code = trim;
            w0 = 2.0 * PI * f0[code];
            damping = zeta[code];
            if (osc === 1'b1) w0 = w0 * (1.0 + osc_shift);

            u = u_input + u_dac;
            x1_eq = u / (w0 * w0);
            y0 = x1 - x1_eq;
            v0 = x2;

            // Limit the oscillation by its envelope, so that the limiting adds no
            // harmonic and leaves the frequency alone
            if (osc === 1'b1) begin
                envelope = $sqrt((1.0 + res_zero * res_zero) * (v0 * v0 + w0 * w0 * y0 * y0)) * w0 * (res_gain < 0.0 ? -res_gain : res_gain);
                damping = damping + zeta_osc * (1.0 - (envelope / osc_limit_v) ** 2);
            end

            sigma = damping * w0;
            wd = w0 * $sqrt(1.0 - damping * damping);
            decay = $exp(-sigma * dt);
            c = $cos(wd * dt);
            s = $sin(wd * dt);
            x1 = x1_eq + decay * (y0 * c + (v0 + sigma * y0) / wd * s);
            x2 = decay * (v0 * c - (w0 * w0 * y0 + sigma * v0) / wd * s);
            res_v = res_gain * w0 * (x2 + res_zero * w0 * x1);
        end
    endtask

    // Sample the input and its noise for the next interval
    task automatic hold_input();
        real noise;
        noise = input_noise_vrthz * $sqrt(0.5e9 / SUBSTEP_NS) * gaussian();
        u_input = cal_mode === 1'b1 ? noise : vin + noise;
    endtask

    task automatic hold_dac();
        u_dac = 0.0;
        for (int tap = 0; tap < TAPS; tap++)
            u_dac += fdac_tap_v[tap] * sign(chain[2 * tap + 1]);
    endtask

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        res_v = 0.0;
        last_ns = 0.0;
        latch = 1'b0;
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        read_parameters();
        hold_input();
        hold_dac();
    end

    // Substeps
    always #(SUBSTEP_NS) begin
        advance();
        hold_input();
    end

    // Comparator decision and delay line on the rising edge
    always @(posedge clk or negedge rst_n) begin
        advance();
        if (!rst_n) begin
            chain <= '0;
            dout <= 1'b0;
        end else begin
            comparator_v = k0 * res_v + comp_offset_v + comp_noise_v * gaussian();
            for (int tap = 0; tap < TAPS; tap++)
                comparator_v += fc_tap_v[tap] * sign(fc_copy[tap]);
            dout <= latch;
            chain <= #(tap_delay_ns) {chain[6:1], cal_mode ? cal_bit : latch};
            latch <= comparator_v > 0.0;
        end
    end

    // Fc copies on the falling edge
    always @(negedge clk or negedge rst_n) begin
        advance();
        if (!rst_n) fc_copy <= '0;
        else fc_copy <= #(tap_delay_ns) {chain[7], chain[5], chain[3], chain[1]};
    end

    // Follow the taps as they move
    always @(chain) begin
        advance();
        hold_dac();
    end

endmodule
