// Calibration engine with the real-number model
`timescale 1ns/1fs

module bunif_cal_tb;

  localparam real PERIOD = 31.25;
  localparam int CYCLE_LIMIT = 8192;
  localparam int RESET_CYCLES = 4;
  localparam logic [4:0] MID_SCALE = 5'd16;

  logic       clk = 1'b0;
  logic       rst_n;
  real        vin = 0.0;
  logic [4:0] trim;
  logic       osc, cal_mode, cal_bit, done, error, dout;
  logic [9:0] outputs;
  logic [9:0] result;

  assign outputs = {trim, osc, cal_mode, cal_bit, done, error};

  bunif_cal engine (
    .clk(clk), .rst_n(rst_n), .dout(dout), .trim(trim), .osc(osc),
    .cal_mode(cal_mode), .cal_bit(cal_bit), .done(done), .error(error)
  );

  bunif_model model (
    .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .osc(osc),
    .cal_mode(cal_mode), .cal_bit(cal_bit), .dout(dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  string name = "unnamed";
  int expect_error = -1;
  int best_code = -1;
  int reset_cycle = 0;
  int cycles = 0;
  int distance;
  string problem = "";
  string outcome;

  // Note a problem, keeping the first
  task automatic complain(input string text);
    if (problem == "") problem = text;
  endtask

  // Release reset between clock edges
  task automatic release_reset;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Run until done or the cycle limit
  task automatic run_to_done;
    cycles = 0;
    while (!done && cycles <= CYCLE_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
      if ((^outputs) === 1'bx)
        complain($sformatf("unknown output %b at cycle %0d", outputs, cycles));
    end
  endtask

  initial begin
    rst_n = 1'b0;
    void'($value$plusargs("case=%s", name));
    void'($value$plusargs("expect_error=%d", expect_error));
    void'($value$plusargs("best_code=%d", best_code));
    void'($value$plusargs("reset_cycle=%d", reset_cycle));
    if (expect_error < 0 || expect_error > 1 || (expect_error == 0 && (best_code < 0 || best_code > 31)))
      $fatal(1, "case %s: no expected outcome given", name);

    repeat (RESET_CYCLES) @(posedge clk);
    release_reset();

    // Reset again in the middle of the search
    if (reset_cycle > 0) begin
      repeat (reset_cycle) @(posedge clk);
      if (done) complain("done before the second reset");
      #3 rst_n = 1'b0;
      #1;
      if (trim !== MID_SCALE || osc !== 1'b0 || cal_mode !== 1'b0 || done !== 1'b0 || error !== 1'b0)
        complain("outputs not at their reset values during reset");
      repeat (RESET_CYCLES) @(posedge clk);
      release_reset();
    end

    run_to_done();
    if (!done)
      complain($sformatf("no done within %0d cycles", CYCLE_LIMIT));
    else if (cycles > CYCLE_LIMIT)
      complain($sformatf("%0d cycles from reset to done", cycles));

    // Hold the result for a while after done
    result = outputs;
    repeat (16) begin
      @(posedge clk);
      #1;
      if (outputs !== result) complain("outputs moved after done");
      if (osc !== 1'b0 || cal_mode !== 1'b0) complain("not in modulator mode after done");
    end

    // Judge the outcome
    if (expect_error) begin
      if (error !== 1'b1) complain("error expected");
      if (trim !== MID_SCALE) complain("mid-scale code expected with error");
    end else begin
      distance = int'(trim) - best_code;
      if (error !== 1'b0) complain("unexpected error");
      else if (distance > 1 || distance < -1) complain("code more than one step from the best");
    end

    if (expect_error) outcome = "error expected";
    else outcome = $sformatf("best %0d", best_code);
    if (problem == "")
      $display("PASS %s: code %0d, error %0b, %s, cycles %0d", name, trim, error, outcome, cycles);
    else
      $display("FAIL %s: %s (code %0d, error %0b, %s, cycles %0d)", name, problem, trim, error, outcome,
               cycles);
    $finish;
  end

endmodule
