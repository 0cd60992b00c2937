// Reset test of the calibration engine
`timescale 1ns/1fs

module bunif_cal_reset_tb;

  localparam real PERIOD = 31.25;
  localparam int CYCLE_LIMIT = 8192;
  localparam int SECOND_RESET = 3000;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 0.0;
  logic [4:0] trim;
  logic       osc, cal_mode, cal_bit, done, error, dout;
  logic [9:0] outputs;

  assign outputs = {trim, osc, cal_mode, cal_bit, done, error};

  bunif_cal engine (
    .clk(clk), .rst_n(rst_n), .dout(dout), .trim(trim), .osc(osc),
    .cal_mode(cal_mode), .cal_bit(cal_bit), .done(done), .error(error)
  );

  bunif_model model (
    .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .osc(osc),
    .cal_mode(cal_mode), .cal_bit(cal_bit), .dout(dout)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  int unknown = 0;
  int checks = 0;
  int cycles;

  // Count unknown output bits
  task automatic check(input string where);
    int found;
    found = 0;
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found > 0) $display("%0d unknown outputs %s: %b", found, where, outputs);
    unknown += found;
    checks++;
  endtask

  // Check every cycle for a number of cycles
  task automatic check_cycles(input int count, input string where);
    repeat (count) begin
      @(negedge clk);
      check(where);
    end
  endtask

  initial begin
    // Assert reset with the clock stopped
    #10 rst_n = 1'b0;
    #1 check("after reset, clock stopped");

    $display("starting the clock in reset");
    #10 clock_on = 1'b1;
    check_cycles(4, "in reset");

    // Release reset and run into the search
    $display("releasing reset");
    rst_n = 1'b1;
    for (cycles = 0; cycles < SECOND_RESET; cycles++) check_cycles(1, $sformatf("at cycle %0d", cycles));

    // Reset again between edges in the middle of the search
    $display("resetting in the search at cycle %0d", SECOND_RESET);
    #7.3 rst_n = 1'b0;
    #1 check("just after the second reset");
    check_cycles(3, "in the second reset");
    @(negedge clk);
    rst_n = 1'b1;

    // Run to done and a little beyond
    for (cycles = 0; cycles < CYCLE_LIMIT && done !== 1'b1; cycles++)
      check_cycles(1, $sformatf("at cycle %0d after the second reset", cycles));
    if (done === 1'b1) $display("done after %0d cycles, code %0d, error %b", cycles, trim, error);
    else $display("no done within %0d cycles", CYCLE_LIMIT);
    check_cycles(16, "after done");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
