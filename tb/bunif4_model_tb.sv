// Bunif4 model testbench
`timescale 1ns / 1fs

module bunif4_model_tb;

    localparam real PERIOD_NS = 31.25;
    localparam real SUBSTEP_NS = 1.953125;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vin = 0.0;
    logic [4:0] trim;
    logic       osc, cal_mode, cal_bit;
    logic       dout;

    string mode, bits_path, trace_path, envelope_path;
    real   amplitude, burst_amplitude, frequency, jitter, half_ns;
    integer code, cycles, seed, bits_file, trace_file, envelope_file, count, burst_start, burst_cycles;
    real   peak1, peak2;

    // Engine outputs, used in calibrate mode only
    logic [4:0] engine_trim;
    logic engine_osc, engine_cal_mode, engine_cal_bit, engine_done, engine_error;
    logic fixed_osc = 1'b0, fixed_cal_mode = 1'b0, fixed_cal_bit = 1'b0;

    bunif4_model model (
        .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim),
        .osc(osc), .cal_mode(cal_mode), .cal_bit(cal_bit), .dout(dout)
    );

    bunif_cal engine (
        .clk(clk), .rst_n(rst_n), .dout(dout), .trim(engine_trim), .osc(engine_osc),
        .cal_mode(engine_cal_mode), .cal_bit(engine_cal_bit), .done(engine_done), .error(engine_error)
    );

    logic calibrating = 1'b0;
    logic [4:0] fixed_trim = 5'd16;
    assign trim = calibrating ? engine_trim : fixed_trim;
    assign osc = calibrating ? engine_osc : fixed_osc;
    assign cal_mode = calibrating ? engine_cal_mode : fixed_cal_mode;
    assign cal_bit = calibrating ? engine_cal_bit : fixed_cal_bit;

    // Read the run's settings
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bunif4_model_tb: no +mode");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "bunif4_model_tb: no +cycles");
        if (!$value$plusargs("code=%d", code)) code = 16;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 8.16e6;
        if (!$value$plusargs("jitter=%f", jitter)) jitter = 0.0;
        if (!$value$plusargs("clock_seed=%d", seed)) seed = 7;
        if (!$value$plusargs("bits=%s", bits_path)) bits_path = "bits.txt";
        if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
        if (!$value$plusargs("envelope=%s", envelope_path)) envelope_path = "";
        // An input burst from cycle burst_start for burst_cycles cycles, at burst_amplitude
        if (!$value$plusargs("burst_start=%d", burst_start)) burst_start = -1;
        if (!$value$plusargs("burst_cycles=%d", burst_cycles)) burst_cycles = 0;
        if (!$value$plusargs("burst_amplitude=%f", burst_amplitude)) burst_amplitude = amplitude;
        if (burst_start >= 0 && (burst_cycles <= 0 || mode != "modulate"))
            $fatal(1, "bunif4_model_tb: a burst needs +burst_cycles above zero and modulate mode");
        if (mode != "modulate" && mode != "ring" && mode != "oscillate" && mode != "calibrate" && mode != "impulse")
            $fatal(1, "bunif4_model_tb: unknown mode %s", mode);
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "bunif4_model_tb: cannot write %s", bits_path);
        if (trace_path != "") begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "bunif4_model_tb: cannot write %s", trace_path);
        end
        if (envelope_path != "") begin
            envelope_file = $fopen(envelope_path, "w");
            if (envelope_file == 0) $fatal(1, "bunif4_model_tb: cannot write %s", envelope_path);
        end
        fixed_trim = code[4:0];
        calibrating = mode == "calibrate";
        if (mode == "ring" || mode == "oscillate") begin
            fixed_cal_mode = 1'b1;
            fixed_osc = mode == "oscillate";
        end
    end

    // Clock with white jitter on every edge
    // Each edge moves about its own ideal instant, so the jitter does not
    // accumulate into a drift of the clock's phase.
    initial begin
        real offset_ns, next_offset_ns;
        offset_ns = 0.0;
        #(0.5 * PERIOD_NS);
        forever begin
            next_offset_ns = jitter * PERIOD_NS * $dist_normal(seed, 0, 1000000) / 1.0e6;
            half_ns = 0.5 * PERIOD_NS + next_offset_ns - offset_ns;
            offset_ns = next_offset_ns;
            #(half_ns) clk = ~clk;
        end
    end

    // Assert reset at once, so that the engine's asynchronous reset sees an edge, and release it after two cycles
    initial begin
        #1 rst_n = 1'b0;
        #(2.2 * PERIOD_NS - 1.0) rst_n = 1'b1;
    end

    // Input tone, held for each substep, at the burst's amplitude during the burst
    function automatic real level();
        if (burst_start >= 0 && count >= burst_start && count < burst_start + burst_cycles) return burst_amplitude;
        return amplitude;
    endfunction

    always #(SUBSTEP_NS) vin = level() * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

    // Peak of each resonator output over every clock cycle
    initial begin
        peak1 = 0.0;
        peak2 = 0.0;
    end

    always #(SUBSTEP_NS) if (envelope_path != "") begin
        if ((model.res1_v < 0.0 ? -model.res1_v : model.res1_v) > peak1) peak1 = model.res1_v < 0.0 ? -model.res1_v : model.res1_v;
        if ((model.res2_v < 0.0 ? -model.res2_v : model.res2_v) > peak2) peak2 = model.res2_v < 0.0 ? -model.res2_v : model.res2_v;
    end

    // Kick resonator 2 through F2 in ring and oscillate modes
    initial begin
        #(8.6 * PERIOD_NS);
        if (mode == "ring" || mode == "oscillate") fixed_cal_bit = 1'b1;
    end

    // Force one +1 decision on cycle 16 in impulse mode, -1 on every other
    // The forced latch overrides the comparator, so the comparator input
    // that the trace records is the loop filter's own response to the bit.
    initial if (mode == "impulse") begin
        force model.latch = 1'b0;
        @(posedge rst_n);
        repeat (16) @(posedge clk);
        #1 force model.latch = 1'b1;
        @(posedge clk);
        #1 force model.latch = 1'b0;
    end

    // Record the comparator input on every decision in impulse mode
    always @(posedge clk)
        if (mode == "impulse" && rst_n && trace_path != "") #0.5 $fwrite(trace_file, "decision %0d %.12e\n", count, model.comparator_v);

    // Trace both resonator outputs
    always #(SUBSTEP_NS) if (trace_path != "" && mode != "impulse")
        $fwrite(trace_file, "%.6f %.9e %.9e %0d\n", $realtime, model.res1_v, model.res2_v, cal_mode);

    // Log every code the engine tries
    always @(engine_trim or engine_osc or engine_done)
        if (calibrating && rst_n) $display("trace %0d %0d %0d %0d", count, engine_trim, engine_osc, engine_done);

    // Record the bitstream and stop
    initial begin
        count = 0;
        @(posedge rst_n);
        forever begin
            @(posedge clk);
            $fwrite(bits_file, "%0d\n", dout);
            if (envelope_path != "") begin
                $fwrite(envelope_file, "%.6e %.6e\n", peak1, peak2);
                peak1 = 0.0;
                peak2 = 0.0;
            end
            count++;
            if (mode == "calibrate" && engine_done) begin
                $display("code = %0d", engine_trim);
                $display("cycles = %0d", count);
                $display("error = %0d", engine_error);
                finish_run();
            end
            if (count >= cycles) begin
                if (mode == "calibrate") $display("calibration did not finish in %0d cycles", cycles);
                finish_run();
            end
        end
    end

    task automatic finish_run();
        $fclose(bits_file);
        if (trace_path != "") $fclose(trace_file);
        if (envelope_path != "") $fclose(envelope_file);
        $display("run complete");
        $finish;
    endtask

endmodule
