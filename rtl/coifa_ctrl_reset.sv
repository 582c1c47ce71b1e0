`timescale 1ns / 1ps

module coifa_ctrl_reset;

  localparam real PERIOD = 200.0;
  localparam int OUTPUT_BITS = 30;
  localparam int TIMEOUT_CLOCKS = 400;
  localparam int SEQUENCE_CLOCKS = 4000;
  localparam int TIMER_CLOCKS = 1100;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic [2:0] gamma0 = 3'bx;
  logic       comp = 1'bx;
  logic       retrim = 1'bx;
  logic       load = 1'bx;
  logic [3:0] period = 4'bx;
  logic [8:0] code_in = 9'bx;
  logic       cal;
  logic       hold;
  logic       strobe;
  logic [7:0] trimp;
  logic [7:0] trimn;
  logic [8:0] code;
  logic       done;
  logic       range_err;

  coifa_ctrl dut (
      .clk,
      .rst_n,
      .start,
      .gamma0,
      .comp,
      .retrim,
      .load,
      .period,
      .code_in,
      .cal,
      .hold,
      .strobe,
      .trimp,
      .trimn,
      .code,
      .done,
      .range_err
  );

  always #(PERIOD / 2) clk = ~clk;

  // amplifier stand-in, offset in tenths of an LSB, latched by the strobe
  int offset_tenths = 0;
  int weight;

  assign weight = code[8] ? -int'(code[7:0]) : int'(code[7:0]);

  always @(posedge strobe) comp <= 10 * weight < offset_tenths;

  // unknown outputs, each bit counted once from the first reset on
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic                   watching = 1'b0;

  assign outputs = {cal, hold, strobe, trimp, trimn, code, done, range_err};

  always @(outputs or posedge watching)
    if (watching)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  function automatic string bit_name(int i);
    if (i == 29) return "cal";
    if (i == 28) return "hold";
    if (i == 27) return "strobe";
    if (i >= 19) return $sformatf("trimp[%0d]", i - 19);
    if (i >= 11) return $sformatf("trimn[%0d]", i - 11);
    if (i >= 2) return $sformatf("code[%0d]", i - 2);
    if (i == 1) return "done";
    return "range_err";
  endfunction

  task automatic list_unknown();
    for (int i = OUTPUT_BITS - 1; i >= 0; i--)
      if (unknown[i]) $display("unknown after reset: %s", bit_name(i));
  endtask

  task automatic break_off(input string reason);
    list_unknown();
    $fatal(1, "%s", reason);
  endtask

  // reset with unknown inputs, held over three clock edges
  task automatic apply_reset();
    start   = 1'bx;
    gamma0  = 3'bx;
    comp    = 1'bx;
    retrim  = 1'bx;
    load    = 1'bx;
    period  = 4'bx;
    code_in = 9'bx;
    @(negedge clk);
    #30 rst_n = 1'b0;

    // the watch starts 1 ps after the assertion, once the asynchronous reset has acted
    #0.001 watching = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #40 rst_n = 1'b1;
  endtask

  task automatic wait_done(input string label, input logic expect_error);
    int clocks = 0;
    while (done !== 1'b1) begin
      @(posedge clk);
      clocks++;
      if (clocks > TIMEOUT_CLOCKS) break_off($sformatf("%s: no done within %0d clocks", label, TIMEOUT_CLOCKS));
    end
    if (range_err !== expect_error) break_off($sformatf("%s: range_err is %b", label, range_err));
    $display("%s: offset %0.1f LSB, code %0d, range_err %b, %0d clocks", label,
             offset_tenths / 10.0, weight, range_err, clocks);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b0;
    repeat (3) @(negedge clk);
    start = 1'b1;
  endtask

  task automatic pulse_retrim();
    @(negedge clk) retrim = 1'b1;
    repeat (4) @(negedge clk);
    retrim = 1'b0;
  endtask

  task automatic load_code(input logic [8:0] value);
    @(negedge clk);
    code_in = value;
    load    = 1'b1;
    repeat (4) @(negedge clk);
    load = 1'b0;
    repeat (3) @(negedge clk);
    if (done !== 1'b1 || code !== value) break_off($sformatf("load of %b gave code %b, done %b", value, code, done));
  endtask

  task automatic wait_cal(input string label, input int limit);
    int clocks = 0;
    while (cal !== 1'b1) begin
      @(posedge clk);
      clocks++;
      if (clocks > limit) break_off($sformatf("%s: no cal within %0d clocks", label, limit));
    end
  endtask

  initial begin
    // first reset, then a start during the power-up wait
    apply_reset();
    #20;
    start         = 1'b0;
    gamma0        = 3'd5;
    comp          = 1'b0;
    retrim        = 1'b0;
    load          = 1'b0;
    period        = 4'd0;
    code_in       = 9'd0;
    offset_tenths = 374;
    repeat (10) @(negedge clk);
    start = 1'b1;
    wait_done("positive offset", 1'b0);

    offset_tenths = -906;
    pulse_start();
    @(posedge cal);
    wait_done("negative offset", 1'b0);

    offset_tenths = 3000;
    gamma0        = 3'd7;
    pulse_start();
    @(posedge cal);
    wait_done("beyond full scale", 1'b1);

    // second reset in the middle of a calibration
    offset_tenths = -1234;
    pulse_start();
    @(posedge cal);
    repeat (40) @(posedge clk);
    apply_reset();
    #20;
    start         = 1'b1;
    gamma0        = 3'd2;
    comp          = 1'b0;
    retrim        = 1'b0;
    load          = 1'b0;
    period        = 4'd0;
    code_in       = 9'd0;
    offset_tenths = 57;
    wait_done("after a reset in calibration", 1'b0);

    // a stored code, a re-trim from it, and one from the timer
    offset_tenths = -275;
    load_code(9'h11e);
    pulse_retrim();
    wait_cal("re-trim", 10);
    wait_done("re-trim from -30", 1'b0);

    offset_tenths = -318;
    period        = 4'd1;
    wait_cal("timer", TIMER_CLOCKS);
    wait_done("timer re-trim", 1'b0);
    period = 4'd0;

    repeat (5) @(posedge clk);

    list_unknown();
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

  // an output stuck at x can stall a wait on an edge
  initial begin
    repeat (SEQUENCE_CLOCKS) @(posedge clk);
    break_off($sformatf("the sequence did not end within %0d clocks", SEQUENCE_CLOCKS));
  end

endmodule
