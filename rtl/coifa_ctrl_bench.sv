module coifa_ctrl_bench;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real LSB = 35.0e-6;
  localparam real HALF_PERIOD = 100.0;
  localparam int WAIT_CLOCKS = 64;
  localparam int CYCLE_LIMIT = 250;
  localparam int CLOCK_LIMIT = WAIT_CLOCKS + 400;
  localparam int QUARTERS = 1019;
  localparam int OFFSETS = 2 * QUARTERS + 1;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b1;
  logic [2:0] gamma0 = 3'd5;
  logic       retrim = 1'b0;
  logic       load = 1'b0;
  logic [3:0] period = 4'd0;
  logic [8:0] code_in = 9'd0;
  real        vdd = 1.8;
  real        offset_v = 0.0;
  real        weight_p[8];
  real        weight_n[8];
  real        dc_gain = 3.5e4;
  real        ugf_hz = 4.1e7;
  real        comp_offset_v = 0.0;
  real        release_offset_v = 0.0;

  // noiseless: the bench checks the controller's rule, and the model's noise has its own bench
  real        noise_v[1024] = '{default: 0.0};
  int         noise_points = 0;
  real        noise_step_s = 100.0e-9;
  logic       cal;
  logic       hold;
  logic       strobe;
  logic       comp;
  logic [7:0] trimp;
  logic [7:0] trimn;
  logic [8:0] code;
  logic       done;
  logic       range_err;

  coifa_model model (.*);

  // clock and reset
  task automatic tick();
    clk = 1'b1;
    #HALF_PERIOD;
    clk = 1'b0;
    #HALF_PERIOD;
  endtask

  // a change of start in the low phase, half a period from either edge
  task automatic tick_with_start(logic value);
    clk = 1'b1;
    #HALF_PERIOD;
    clk = 1'b0;
    #(HALF_PERIOD / 2);
    start = value;
    #(HALF_PERIOD / 2);
  endtask

  // rst_n rises in the low phase, so the next rising edge is the first after release
  task automatic reset_controller();
    rst_n = 1'b0;
    repeat (3) tick();
    clk = 1'b1;
    #HALF_PERIOD;
    clk = 1'b0;
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    #(HALF_PERIOD / 2);
  endtask

  // one calibration as seen at the pins, with clocks counted from a chosen edge
  typedef struct {
    int cal_clock;
    int first_code;
    int start_code;
    int first_move;
    int done_clock;
    int code;
    int cycles;
    bit done;
    bit range_err;
  } result_t;

  function automatic int signed_code();
    return code[8] ? -int'(code[7:0]) : int'(code[7:0]);
  endfunction

  function automatic result_t empty_result();
    result_t result;
    result.cal_clock  = -1;
    result.first_code = 0;
    result.start_code = 0;
    result.first_move = 0;
    result.done_clock = -1;
    result.code       = 0;
    result.cycles     = -1;
    result.done       = 1'b0;
    result.range_err  = 1'b0;
    return result;
  endfunction

  function automatic void observe(inout result_t result, input int clock);
    if (cal && result.cal_clock < 0) begin
      result.cal_clock  = clock;
      result.start_code = signed_code();
      result.first_move = result.start_code;
    end
    if (result.cal_clock >= 0 && result.first_code == 0)
      result.first_code = signed_code();
    if (result.cal_clock >= 0 && result.first_move == result.start_code)
      result.first_move = signed_code();
    if (done && result.done_clock < 0 && result.cal_clock >= 0) begin
      result.done_clock = clock;
      result.cycles     = clock - result.cal_clock;
    end
    result.code      = signed_code();
    result.done      = done;
    result.range_err = range_err;
  endfunction

  task automatic run_until_done(inout result_t result, input int first_clock);
    for (int clock = first_clock; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      tick();
      observe(result, clock);
    end
  endtask

  task automatic calibrate(input real offset_lsb, input int gamma, output result_t result);
    if (gamma < 0 || gamma > 7)
      $fatal(1, "gamma0 %0d is not a pin value", gamma);
    offset_v = offset_lsb * LSB;
    gamma0   = 3'(gamma);
    reset_controller();
    result = empty_result();
    run_until_done(result, 1);
  endtask

  // typical amplifier with binary dacs and no comparator offset
  task automatic typical_amplifier();
    for (int k = 0; k < 8; k++) begin
      weight_p[k] = -LSB * 2.0 ** k;
      weight_n[k] = LSB * 2.0 ** k;
    end
    vdd              = 1.8;
    dc_gain          = 3.5e4;
    ugf_hz           = 4.1e7;
    comp_offset_v    = 0.0;
    release_offset_v = 0.0;
    start            = 1'b1;
  endtask

  // cases and their misses
  int    cases = 0;
  int    failures = 0;
  string case_name;
  bit    case_missed;

  function automatic void begin_case(string name);
    case_name   = name;
    case_missed = 1'b0;
    cases++;
  endfunction

  function automatic void expect_that(bit ok, string detail);
    if (!ok) begin
      $display("miss %s: %s", case_name, detail);
      case_missed = 1'b1;
    end
  endfunction

  function automatic void end_case();
    if (case_missed)
      failures++;
  endfunction

  function automatic string describe(result_t result);
    return $sformatf("code %0d, cycles %0d, done %0d, range_err %0d, comp %0d", result.code, result.cycles,
                     result.done, result.range_err, comp);
  endfunction

  function automatic int first_step(int gamma);
    return 1 << (gamma < 4 ? 4 : gamma);
  endfunction

  function automatic real distance(int code_value, real null_code);
    return code_value > null_code ? code_value - null_code : null_code - code_value;
  endfunction

  // the frozen code of an in-range offset may sit one LSB either side of the null, because the
  // last four steps are of one LSB and the code dithers across the null until it freezes
  function automatic void expect_calibrated(result_t result, real null_code);
    expect_that(result.done && result.done_clock >= 0, $sformatf("no done, %s", describe(result)));
    expect_that(!result.range_err, $sformatf("range_err raised, %s", describe(result)));
    expect_that(distance(result.code, null_code) <= 1.0,
                $sformatf("code %0d is more than 1 LSB from the null %.3f", result.code, null_code));
    expect_that(result.cycles >= 0 && result.cycles <= CYCLE_LIMIT,
                $sformatf("cycles %0d above %0d", result.cycles, CYCLE_LIMIT));
  endfunction

  // sweep results, kept for the comparisons between gamma0 values
  int sweep_code[8][OFFSETS];
  int sweep_cycles[8][OFFSETS];
  int sweep_first[8][OFFSETS];

  string record_folder;
  int    summary_file;
  int    histogram_file;
  int    misses_file;

  task automatic sweep();
    result_t result;
    real     offset_lsb;
    int      misses;
    int      longest;
    real     worst;
    int      histogram[CYCLE_LIMIT + 1];

    for (int gamma = 0; gamma < 8; gamma++) begin
      misses  = 0;
      longest = 0;
      worst   = 0.0;
      for (int cycles = 0; cycles <= CYCLE_LIMIT; cycles++)
        histogram[cycles] = 0;

      for (int index = 0; index < OFFSETS; index++) begin
        offset_lsb = (index - QUARTERS) / 4.0;
        calibrate(offset_lsb, gamma, result);
        sweep_code[gamma][index]   = result.code;
        sweep_cycles[gamma][index] = result.cycles;
        sweep_first[gamma][index]  = result.first_code;

        begin_case($sformatf("sweep gamma0 = %0d, offset %.2f LSB", gamma, offset_lsb));
        expect_calibrated(result, offset_lsb);
        end_case();
        if (case_missed) begin
          misses++;
          if (misses_file != 0)
            $fdisplay(misses_file, "%0d,%.2f,%0d,%0d,%0d,%0d", gamma, offset_lsb, result.code, result.cycles,
                      result.done, result.range_err);
        end

        if (result.cycles > longest)
          longest = result.cycles;
        if (distance(result.code, offset_lsb) > worst)
          worst = distance(result.code, offset_lsb);
        if (result.cycles >= 0 && result.cycles <= CYCLE_LIMIT)
          histogram[result.cycles]++;
      end

      $display("sweep gamma0 = %0d: %0d offsets, %0d misses, cycles at most %0d, code at most %.2f LSB from the null",
               gamma, OFFSETS, misses, longest, worst);
      if (summary_file != 0)
        $fdisplay(summary_file, "%0d,%0d,%0d,%0d,%.2f", gamma, OFFSETS, misses, longest, worst);
      if (histogram_file != 0)
        for (int cycles = 0; cycles <= CYCLE_LIMIT; cycles++)
          if (histogram[cycles] != 0)
            $fdisplay(histogram_file, "%0d,%0d,%0d", gamma, cycles, histogram[cycles]);
    end
  endtask

  // pin values below 4 act as 4
  task automatic gamma_floor();
    int first_mismatch;
    int mismatches;

    for (int gamma = 0; gamma < 4; gamma++) begin
      begin_case($sformatf("gamma0 = %0d acts as 4", gamma));
      mismatches     = 0;
      first_mismatch = -1;
      for (int index = 0; index < OFFSETS; index++)
        if (sweep_code[gamma][index] != sweep_code[4][index] || sweep_cycles[gamma][index] != sweep_cycles[4][index]
            || sweep_first[gamma][index] != sweep_first[4][index]) begin
          mismatches++;
          if (first_mismatch < 0)
            first_mismatch = index;
        end
      expect_that(mismatches == 0,
                  $sformatf("%0d offsets differ from gamma0 = 4, the first at %.2f LSB (code %0d, cycles %0d against %0d, %0d)",
                            mismatches, (first_mismatch - QUARTERS) / 4.0, sweep_code[gamma][first_mismatch],
                            sweep_cycles[gamma][first_mismatch], sweep_code[4][first_mismatch],
                            sweep_cycles[4][first_mismatch]));
      end_case();
    end
  endtask

  // the first decision steps by the whole starting step
  task automatic first_decision();
    result_t result;
    real     offset_lsb;

    for (int gamma = 0; gamma < 8; gamma++)
      for (int sign = -1; sign <= 1; sign += 2) begin
        offset_lsb = sign * 100.375;
        begin_case($sformatf("first decision, gamma0 = %0d, offset %.3f LSB", gamma, offset_lsb));
        calibrate(offset_lsb, gamma, result);
        expect_that(result.first_code == sign * first_step(gamma),
                    $sformatf("first code %0d, expected %0d", result.first_code, sign * first_step(gamma)));
        expect_calibrated(result, offset_lsb);
        end_case();
      end
  endtask

  task automatic small_gamma_does_not_freeze_early();
    result_t result;

    begin_case("offset +100 LSB at gamma0 = 0");
    calibrate(100.0, 0, result);
    expect_that(result.code != 4, "froze at +4");
    expect_calibrated(result, 100.0);
    end_case();
  endtask

  // freezes and errors near the step limit of 27 steps, 1 + 27 * 9 = 244 cycles
  task automatic step_limit();
    result_t result;

    begin_case("offset -244.9 LSB at gamma0 = 4");
    calibrate(-244.9, 4, result);
    expect_calibrated(result, -244.9);
    expect_that(result.cycles == 1 + 26 * 9, $sformatf("cycles %0d, expected a freeze on step 26", result.cycles));
    end_case();

    // bit 4 at half weight makes the search end on the step of the limit, where the freeze must win
    for (int sign = -1; sign <= 1; sign += 2) begin
      begin_case($sformatf("freeze on step 27, bit 4 of %s at half weight, offset %.1f LSB", sign < 0 ? "trimn" : "trimp",
                           sign * 236.5));
      if (sign < 0)
        weight_n[4] = 0.5 * weight_n[4];
      else
        weight_p[4] = 0.5 * weight_p[4];
      calibrate(sign * 236.5, 4, result);
      expect_that(result.done && !result.range_err, $sformatf("not frozen cleanly, %s", describe(result)));
      expect_that(result.code == sign * 237 && result.cycles == 1 + 27 * 9,
                  $sformatf("%s, expected code %0d on step 27 (244 cycles)", describe(result), sign * 237));
      end_case();
      typical_amplifier();
    end

    // with bit 4 open the limit ends the search after three of the four steps of one LSB, with range_err
    for (int sign = -1; sign <= 1; sign += 2) begin
      begin_case($sformatf("step limit, bit 4 of %s open, offset %.3f LSB", sign < 0 ? "trimn" : "trimp",
                           sign * 228.875));
      if (sign < 0)
        weight_n[4] = 0.0;
      else
        weight_p[4] = 0.0;
      calibrate(sign * 228.875, 4, result);
      expect_that(result.done && result.range_err && result.cycles == 1 + 27 * 9,
                  $sformatf("%s, expected range_err at the limit (244 cycles)", describe(result)));
      expect_that(result.code == sign * 228, $sformatf("code %0d, expected %0d", result.code, sign * 228));
      end_case();
      typical_amplifier();
    end
  endtask

  // an offset beyond the range holds the code at full scale for four steps
  task automatic out_of_range();
    result_t result;
    real     beyond[4] = '{255.25, 256.0, 300.0, 1000.0};
    int      steps;

    for (int gamma = 0; gamma < 8; gamma++)
      for (int which = 0; which < 4; which++)
        for (int sign = -1; sign <= 1; sign += 2) begin
          begin_case($sformatf("out of range, gamma0 = %0d, offset %.2f LSB", gamma, sign * beyond[which]));
          calibrate(sign * beyond[which], gamma, result);
          steps = (255 + first_step(gamma) - 1) / first_step(gamma) + 3;
          expect_that(result.done && result.range_err, $sformatf("no range_err, %s", describe(result)));
          expect_that(result.code == sign * 255, $sformatf("code %0d, expected %0d", result.code, sign * 255));
          expect_that(result.cycles == 1 + 9 * steps,
                      $sformatf("cycles %0d, expected %0d (four steps at full scale)", result.cycles, 1 + 9 * steps));
          end_case();
        end
  endtask

  function automatic bit outputs_in_reset();
    return !cal && !hold && !strobe && trimp == 8'd0 && trimn == 8'd0 && code == 9'd0 && !done && !range_err;
  endfunction

  // reset asserted in the middle of a calibration, and after done and range_err
  // rst_n falls in the middle of a high phase, and the outputs must clear at once
  task automatic reset_mid_clock();
    clk = 1'b1;
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #1;
    expect_that(outputs_in_reset(), "outputs not cleared at once by rst_n");
    #(HALF_PERIOD / 2 - 1);
    clk = 1'b0;
    #HALF_PERIOD;
  endtask

  task automatic reset_cases();
    result_t reference;
    result_t result;

    calibrate(-100.375, 5, reference);

    begin_case("reset in the middle of a calibration");
    offset_v = -100.375 * LSB;
    gamma0   = 3'd5;
    reset_controller();
    result = empty_result();
    for (int clock = 1; clock <= WAIT_CLOCKS + 40; clock++) begin
      tick();
      observe(result, clock);
    end
    expect_that(cal && !done && signed_code() != 0, "not calibrating 40 clocks after cal rose");
    reset_mid_clock();
    repeat (2) begin
      tick();
      expect_that(outputs_in_reset(), "outputs left reset while rst_n is low");
    end
    reset_controller();
    result = empty_result();
    run_until_done(result, 1);
    expect_that(result.cal_clock == WAIT_CLOCKS,
                $sformatf("cal rose on edge %0d after release, expected %0d", result.cal_clock, WAIT_CLOCKS));
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s after the reset, against code %0d, cycles %0d", describe(result), reference.code,
                          reference.cycles));
    end_case();

    begin_case("reset after done and after range_err");
    calibrate(-100.375, 5, result);
    rst_n = 1'b0;
    #1;
    expect_that(outputs_in_reset(), "done or code survived rst_n");
    calibrate(1000.0, 5, result);
    expect_that(result.range_err, "no range_err to clear");
    rst_n = 1'b0;
    #1;
    expect_that(outputs_in_reset(), "range_err or code survived rst_n");
    end_case();
  endtask

  // start edges while cal is high are ignored, and a later edge starts a new calibration
  task automatic start_cases();
    result_t reference;
    result_t result;
    int      rise_clock;

    calibrate(150.625, 5, reference);

    begin_case("power-up wait with start tied high");
    expect_that(reference.cal_clock == WAIT_CLOCKS,
                $sformatf("cal rose on edge %0d after release, expected %0d", reference.cal_clock, WAIT_CLOCKS));
    end_case();

    begin_case("start pulsed in the middle of a calibration");
    offset_v = 150.625 * LSB;
    reset_controller();
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == WAIT_CLOCKS + 30)
        tick_with_start(1'b0);
      else if (clock == WAIT_CLOCKS + 34)
        tick_with_start(1'b1);
      else
        tick();
      observe(result, clock);
      if (result.cal_clock >= 0 && result.done_clock < 0)
        expect_that(cal, $sformatf("cal fell on edge %0d before done", clock));
    end
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s, against code %0d, cycles %0d without the pulse", describe(result), reference.code,
                          reference.cycles));
    end_case();

    begin_case("start edge after done");
    repeat (4) tick_with_start(1'b0);
    expect_that(!cal && done, "cal rose or done fell with start low");
    tick_with_start(1'b1);
    result = empty_result();
    run_until_done(result, 1);
    expect_that(result.cal_clock == 3, $sformatf("cal rose on edge %0d after start, expected 3", result.cal_clock));
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s, against code %0d, cycles %0d", describe(result), reference.code, reference.cycles));
    end_case();

    begin_case("start low through the wait");
    start = 1'b0;
    reset_controller();
    result = empty_result();
    rise_clock = WAIT_CLOCKS + 36;
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == rise_clock)
        tick_with_start(1'b1);
      else
        tick();
      observe(result, clock);
    end
    expect_that(result.cal_clock == rise_clock + 3,
                $sformatf("cal rose on edge %0d, expected %0d", result.cal_clock, rise_clock + 3));
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s, against code %0d, cycles %0d", describe(result), reference.code, reference.cycles));
    end_case();

    begin_case("start edge during the wait");
    start = 1'b0;
    reset_controller();
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == 20)
        tick_with_start(1'b1);
      else
        tick();
      observe(result, clock);
    end
    expect_that(result.cal_clock == WAIT_CLOCKS,
                $sformatf("cal rose on edge %0d, expected %0d", result.cal_clock, WAIT_CLOCKS));
    end_case();
    start = 1'b1;
  endtask

  // re-trim from a loaded code
  localparam int RETRIM_CLOCKS = 100;
  localparam int RETRIM_STEP = 8;
  localparam int RETRIM_LIMIT_CLOCKS = 4 + 27 * 9;
  localparam int DRIFT_QUARTERS = 24;
  localparam int CHANGE_QUARTERS = 64;
  localparam int REACH_QUARTERS = 160;
  localparam int CHANGES = 2 * REACH_QUARTERS + 1;
  localparam logic [8:0] NEGATIVE_ZERO = 9'h100;

  function automatic logic [8:0] sign_magnitude(int value);
    return value < 0 ? {1'b1, 8'(-value)} : {1'b0, 8'(value)};
  endfunction

  // a change of start, retrim or load in the low phase
  task automatic tick_with(logic start_value, logic retrim_value, logic load_value);
    clk = 1'b1;
    #HALF_PERIOD;
    clk = 1'b0;
    #(HALF_PERIOD / 2);
    start  = start_value;
    retrim = retrim_value;
    load   = load_value;
    #(HALF_PERIOD / 2);
  endtask

  // load is held over four edges, one more than its synchroniser needs, and is low again at the end
  task automatic load_code(logic [8:0] value);
    code_in = value;
    tick_with(start, retrim, 1'b1);
    repeat (3) tick();
    tick_with(start, retrim, 1'b0);
    repeat (2) tick();
  endtask

  // start low, past the power-up wait
  task automatic reset_idle();
    start = 1'b0;
    reset_controller();
    repeat (WAIT_CLOCKS) tick();
  endtask

  // clocks count from the first edge after retrim rises at the pin, and retrim falls after the fourth;
  // with_start raises start on the same edge as retrim
  task automatic run_retrim(output result_t result, input logic with_start = 1'b0);
    tick_with(start || with_start, 1'b1, load);
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == 4)
        tick_with(start, 1'b0, load);
      else
        tick();
      observe(result, clock);
    end
  endtask

  function automatic bit loaded(int value);
    return signed_code() == value && done && !range_err && !cal;
  endfunction

  // a null past full scale must end there with range_err, whatever the clocks
  function automatic string retrim_problem(result_t result, real null_code);
    if (null_code > 255.0 || null_code < -255.0) begin
      if (!result.done || !result.range_err || result.code != (null_code > 0.0 ? 255 : -255))
        return $sformatf("not held at full scale, %s", describe(result));
      return "";
    end
    if (!result.done || result.done_clock < 0)
      return $sformatf("no done, %s", describe(result));
    if (result.range_err)
      return $sformatf("range_err raised, %s", describe(result));
    if (distance(result.code, null_code) > 1.0)
      return $sformatf("code %0d is more than 1 LSB from the null %.2f", result.code, null_code);
    if (result.done_clock > RETRIM_CLOCKS)
      return $sformatf("done on edge %0d after retrim, above %0d", result.done_clock, RETRIM_CLOCKS);
    return "";
  endfunction

  // past the sweep, a re-trim must freeze within 1 LSB or end with range_err inside the step limit;
  // a null past full scale may end with range_err at the step limit before the code reaches full scale
  function automatic string reach_problem(result_t result, real null_code);
    if (!result.done || result.done_clock < 0)
      return $sformatf("no done, %s", describe(result));
    if (result.done_clock > RETRIM_LIMIT_CLOCKS)
      return $sformatf("done on edge %0d after retrim, past the step limit", result.done_clock);
    if ((null_code > 255.0 || null_code < -255.0) && !result.range_err)
      return $sformatf("no range_err for a null past full scale, %s", describe(result));
    if (!result.range_err && distance(result.code, null_code) > 1.0)
      return $sformatf("code %0d is more than 1 LSB from the null %.2f without range_err", result.code, null_code);
    return "";
  endfunction

  int  retrim_cases = 0;
  int  retrim_misses = 0;
  real retrim_reach = CHANGE_QUARTERS / 4.0;
  int  reach_cases = 0;
  int  reach_breaks = 0;
  int  reach_errors = 0;
  int  retrim_sweep_file;
  int  retrim_misses_file;

  function automatic int longest_within(int quarters, input int longest[CHANGES]);
    int clocks = 0;
    for (int index = REACH_QUARTERS - quarters; index <= REACH_QUARTERS + quarters; index++)
      if (longest[index] > clocks)
        clocks = longest[index];
    return clocks;
  endfunction

  function automatic int longest_at(int quarters, input int longest[CHANGES]);
    return longest[REACH_QUARTERS + quarters] > longest[REACH_QUARTERS - quarters]
           ? longest[REACH_QUARTERS + quarters] : longest[REACH_QUARTERS - quarters];
  endfunction

  // every loaded code against every change of the null up to 40 LSB; within 16 LSB a miss counts
  // for the sweep's row and, within the drift of 6 LSB, as a failure as well; past 16 LSB every
  // break of the reach rule is a failure
  task automatic retrim_sweep();
    result_t result;
    real     change;
    real     null_code;
    string   problem;
    bit      in_sweep;
    int      misses[CHANGES];
    int      errors[CHANGES];
    int      longest[CHANGES];
    int      longest_full[CHANGES];

    for (int index = 0; index < CHANGES; index++) begin
      misses[index]       = 0;
      errors[index]       = 0;
      longest[index]      = 0;
      longest_full[index] = 0;
    end

    for (int present = -255; present <= 255; present++) begin
      reset_idle();
      for (int index = 0; index < CHANGES; index++) begin
        change    = (index - REACH_QUARTERS) / 4.0;
        null_code = present + change;
        in_sweep  = index >= REACH_QUARTERS - CHANGE_QUARTERS && index <= REACH_QUARTERS + CHANGE_QUARTERS;
        offset_v  = null_code * LSB;
        load_code(sign_magnitude(present));
        if (!loaded(present)) begin
          problem = $sformatf("load gave code %0d, done %0d, range_err %0d", signed_code(), done, range_err);
          result  = empty_result();
        end else begin
          run_retrim(result);
          problem = in_sweep ? retrim_problem(result, null_code) : reach_problem(result, null_code);
        end

        if (in_sweep) begin
          retrim_cases++;
          if (problem != "") begin
            retrim_misses++;
            if (change < retrim_reach && -change < retrim_reach)
              retrim_reach = change < 0.0 ? -change : change;
            if (index >= REACH_QUARTERS - DRIFT_QUARTERS && index <= REACH_QUARTERS + DRIFT_QUARTERS) begin
              $display("miss re-trim from %0d, change %.2f LSB: %s", present, change, problem);
              failures++;
            end
          end
        end else begin
          reach_cases++;
          if (problem != "") begin
            // one line for each change, so that a broken rule does not flood the log
            if (misses[index] == 0)
              $display("miss re-trim from %0d, change %.2f LSB: %s", present, change, problem);
            reach_breaks++;
            failures++;
          end
        end

        if (problem != "") begin
          misses[index]++;
          if (retrim_misses_file != 0)
            $fdisplay(retrim_misses_file, "%0d,%.2f,%0d,%0d,%0d,%0d", present, change, result.code,
                      result.done_clock, result.done, result.range_err);
        end

        if (null_code > 255.0 || null_code < -255.0) begin
          if (result.done_clock > longest_full[index])
            longest_full[index] = result.done_clock;
        end else begin
          if (result.range_err)
            errors[index]++;
          if (result.done_clock > longest[index])
            longest[index] = result.done_clock;
        end
      end
    end

    for (int index = 0; index < CHANGES; index++) begin
      if (index < REACH_QUARTERS - CHANGE_QUARTERS || index > REACH_QUARTERS + CHANGE_QUARTERS)
        reach_errors += errors[index];
      $display("retrim change %.2f LSB: 511 codes, %0d misses, %0d range_err in range, clocks at most %0d in range, %0d at full scale",
               (index - REACH_QUARTERS) / 4.0, misses[index], errors[index], longest[index], longest_full[index]);
      if (retrim_sweep_file != 0)
        $fdisplay(retrim_sweep_file, "%.2f,511,%0d,%0d,%0d,%0d", (index - REACH_QUARTERS) / 4.0, misses[index],
                  errors[index], longest[index], longest_full[index]);
    end
    $display("retrim longest in range: %0d clocks with no change, %0d within 6 LSB, %0d within 16 LSB, %0d at 20 LSB",
             longest_within(0, longest), longest_within(DRIFT_QUARTERS, longest),
             longest_within(CHANGE_QUARTERS, longest), longest_at(80, longest));
    $display("retrim reach: %0d re-trims past 16 LSB, %0d with range_err in range, %0d breaks", reach_cases,
             reach_errors, reach_breaks);
  endtask

  // codes after each step of a re-trim, from the retrim edge until done
  task automatic trace_retrim(output result_t result, output int path[$]);
    int last;

    path = {};
    tick_with(start, 1'b1, load);
    result = empty_result();
    last   = signed_code();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == 4)
        tick_with(start, 1'b0, load);
      else
        tick();
      observe(result, clock);
      if (signed_code() != last) begin
        path.push_back(signed_code());
        last = signed_code();
      end
    end
  endtask

  function automatic string show_path(int path[$]);
    string text = "";
    foreach (path[step])
      text = {text, $sformatf(" %0d", path[step])};
    return text;
  endfunction

  // the search halves after every decision, and four 1-LSB steps freeze only with a reversal among them
  task automatic retrim_rule();
    result_t result;
    int      path[$];
    int      search[4] = '{8, 12, 14, 15};

    begin_case("re-trim from 40 with the null unmoved at 40.25");
    reset_idle();
    offset_v = 40.25 * LSB;
    load_code(sign_magnitude(40));
    trace_retrim(result, path);
    expect_that(path.size() >= 4 && path[0] == 48 && path[1] == 44 && path[2] == 42 && path[3] == 41,
                $sformatf("codes%s, expected 48 44 42 41 first", show_path(path)));
    expect_that(result.done_clock == 4 + 9 * 7 && !result.range_err && distance(result.code, 40.25) <= 1.0,
                $sformatf("%s, done on edge %0d, expected within 1 LSB on edge %0d", describe(result),
                          result.done_clock, 4 + 9 * 7));
    end_case();

    for (int sign = -1; sign <= 1; sign += 2) begin
      begin_case($sformatf("re-trim from 0 to a null at %.2f", sign * 19.75));
      reset_idle();
      offset_v = sign * 19.75 * LSB;
      load_code(sign_magnitude(0));
      trace_retrim(result, path);
      for (int step = 0; step < 4; step++)
        expect_that(path.size() > step && path[step] == sign * search[step],
                    $sformatf("codes%s, expected %0d after step %0d", show_path(path), sign * search[step], step + 1));
      expect_that(result.done_clock == 4 + 9 * 10 && !result.range_err && distance(result.code, sign * 19.75) <= 1.0,
                  $sformatf("%s, done on edge %0d, expected within 1 LSB on edge %0d", describe(result),
                            result.done_clock, 4 + 9 * 10));
      end_case();

      // 27 steps reach 38 LSB without a reversal, so the limit ends the re-trim with range_err
      begin_case($sformatf("re-trim from %0d to a null at %.2f", sign * 100, sign * 140.25));
      offset_v = sign * 140.25 * LSB;
      load_code(sign_magnitude(sign * 100));
      trace_retrim(result, path);
      expect_that(result.done && result.range_err && result.code == sign * 138
                  && result.done_clock == RETRIM_LIMIT_CLOCKS,
                  $sformatf("%s, done on edge %0d, expected code %0d with range_err on edge %0d", describe(result),
                            result.done_clock, sign * 138, RETRIM_LIMIT_CLOCKS));
      end_case();
    end
  endtask

  task automatic load_then_retrim();
    result_t result;

    begin_case("load then retrim");
    reset_idle();
    offset_v = 43.5 * LSB;
    load_code(sign_magnitude(40));
    expect_that(loaded(40), $sformatf("load gave code %0d, done %0d, range_err %0d", signed_code(), done, range_err));
    run_retrim(result);
    expect_that(result.cal_clock == 3, $sformatf("cal rose on edge %0d after retrim, expected 3", result.cal_clock));
    expect_that(result.start_code == 40 && result.first_move == 40 + RETRIM_STEP,
                $sformatf("started at %0d and first moved to %0d, expected 40 and %0d", result.start_code,
                          result.first_move, 40 + RETRIM_STEP));
    expect_that(retrim_problem(result, 43.5) == "", retrim_problem(result, 43.5));
    end_case();
  endtask

  // a load early in the wait sets done, and a retrim edge or a due timer in the wait acts as it ends
  task automatic retrim_in_wait(bit by_timer);
    result_t result;

    begin_case(by_timer ? "timer due in the wait after a load" : "retrim edge in the wait after a load");
    start    = 1'b0;
    period   = by_timer ? 4'd1 : 4'd0;
    offset_v = -37.25 * LSB;
    code_in  = sign_magnitude(-40);
    reset_controller();
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == 5)
        tick_with(start, retrim, 1'b1);
      else if (clock == 10)
        tick_with(start, retrim, 1'b0);
      else if (!by_timer && clock == 20)
        tick_with(start, 1'b1, load);
      else if (!by_timer && clock == 24)
        tick_with(start, 1'b0, load);
      else
        tick();

      // the shortest period is 1024 clocks, so the timer is set to its last count in the wait
      if (by_timer && clock == 20)
        model.controller.timer = 25'd1023;

      observe(result, clock);
      if (clock == 12)
        expect_that(loaded(-40), $sformatf("load in the wait gave code %0d, done %0d", signed_code(), done));
    end
    expect_that(result.cal_clock == WAIT_CLOCKS,
                $sformatf("cal rose on edge %0d after release, expected %0d", result.cal_clock, WAIT_CLOCKS));
    expect_that(result.start_code == -40, $sformatf("re-trim started at %0d, expected -40", result.start_code));

    // clocks from cal rising, as after a retrim edge three clocks before
    result.done_clock -= result.cal_clock - 3;
    expect_that(retrim_problem(result, -37.25) == "", retrim_problem(result, -37.25));
    period = 4'd0;
    end_case();
  endtask

  task automatic start_with_retrim();
    result_t reference;
    result_t result;

    start = 1'b1;
    calibrate(150.625, 5, reference);

    begin_case("start and retrim on the same clock");
    reset_idle();
    load_code(sign_magnitude(100));
    expect_that(loaded(100), "load failed");
    run_retrim(result, 1'b1);
    expect_that(result.cal_clock == 3, $sformatf("cal rose on edge %0d, expected 3", result.cal_clock));
    expect_that(result.start_code == 0 && result.first_move == first_step(5),
                $sformatf("started at %0d and first moved to %0d, expected 0 and %0d", result.start_code,
                          result.first_move, first_step(5)));
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s, against code %0d, cycles %0d of a calibration", describe(result), reference.code,
                          reference.cycles));
    end_case();
    start = 1'b1;
  endtask

  // after a reset nothing runs until start or load
  task automatic reset_in_retrim();
    result_t result;

    begin_case("reset in the middle of a re-trim");
    reset_idle();
    offset_v = 35.0 * LSB;
    load_code(sign_magnitude(20));
    tick_with(start, 1'b1, load);
    repeat (3) tick();
    tick_with(start, 1'b0, load);
    repeat (30) tick();
    expect_that(cal && !done && signed_code() > 20, "not re-trimming 34 clocks after retrim");
    reset_mid_clock();
    reset_controller();
    for (int clock = 1; clock <= WAIT_CLOCKS + 200; clock++) begin
      tick();
      expect_that(outputs_in_reset(), $sformatf("outputs left reset on edge %0d after release", clock));
      if (case_missed)
        break;
    end
    offset_v = 24.0 * LSB;
    load_code(sign_magnitude(20));
    expect_that(loaded(20), "load after the reset failed");
    run_retrim(result);
    expect_that(result.start_code == 20, $sformatf("re-trim after the reset started at %0d", result.start_code));
    expect_that(retrim_problem(result, 24.0) == "", retrim_problem(result, 24.0));
    end_case();
  endtask

  task automatic retrim_to_full_scale();
    result_t result;

    for (int sign = -1; sign <= 1; sign += 2) begin
      begin_case($sformatf("re-trim from %0d to a null at %0d", sign * 250, sign * 300));
      reset_idle();
      offset_v = sign * 300.0 * LSB;
      load_code(sign_magnitude(sign * 250));
      run_retrim(result);
      expect_that(result.done && result.range_err && result.code == sign * 255,
                  $sformatf("%s, expected code %0d with range_err", describe(result), sign * 255));
      expect_that(result.done_clock == 4 + 9 * 4, $sformatf("done on edge %0d, expected %0d (four steps at full scale)",
                                                              result.done_clock, 4 + 9 * 4));
      end_case();

      begin_case($sformatf("re-trim from %0d to a null at %.2f", sign * 255, sign * 255.25));
      offset_v = sign * 255.25 * LSB;
      load_code(sign_magnitude(sign * 255));
      run_retrim(result);
      expect_that(result.done && result.range_err && result.code == sign * 255,
                  $sformatf("%s, expected code %0d with range_err", describe(result), sign * 255));
      expect_that(result.done_clock == 4 + 9 * 4, $sformatf("done on edge %0d, expected %0d (four steps at full scale)",
                                                              result.done_clock, 4 + 9 * 4));
      end_case();
    end
  endtask

  // clocks from the edge on which done rose to the edge on which cal rose
  task automatic clocks_to_cal(output int clocks);
    clocks = -1;
    for (int clock = 1; clock <= 5000; clock++) begin
      tick();
      if (cal) begin
        clocks = clock;
        break;
      end
    end
  endtask

  task automatic finish_retrim(output int done_clock);
    done_clock = -1;
    for (int clock = 1; clock <= CLOCK_LIMIT; clock++) begin
      tick();
      if (done) begin
        done_clock = clock;
        break;
      end
    end
  endtask

  task automatic timer_cases();
    result_t result;
    int      clocks;

    begin_case("timer at period 1, after a retrim and after its own re-trim");
    reset_idle();
    period   = 4'd1;
    offset_v = 40.25 * LSB;
    load_code(sign_magnitude(40));
    run_retrim(result);
    expect_that(retrim_problem(result, 40.25) == "", retrim_problem(result, 40.25));
    for (int round = 0; round < 2; round++) begin
      clocks_to_cal(clocks);
      expect_that(clocks == 1024, $sformatf("cal rose %0d clocks after done, expected 1024", clocks));
      expect_that(signed_code() == result.code, $sformatf("timer re-trim started at %0d", signed_code()));
      finish_retrim(clocks);
      expect_that(clocks > 0 && distance(signed_code(), 40.25) <= 1.0 && !range_err,
                  $sformatf("timer re-trim ended at %0d, range_err %0d", signed_code(), range_err));
    end
    end_case();

    begin_case("timer at period 2, after a calibration");
    start    = 1'b0;
    gamma0   = 3'd5;
    offset_v = -100.375 * LSB;
    reset_controller();
    period = 4'd2;
    tick_with(1'b1, retrim, load);
    finish_retrim(clocks);
    expect_that(clocks > WAIT_CLOCKS && !range_err, "the calibration did not end");
    clocks_to_cal(clocks);
    expect_that(clocks == 2048, $sformatf("cal rose %0d clocks after done, expected 2048", clocks));
    end_case();

    begin_case("timer at period 1, after a load");
    reset_idle();
    period   = 4'd1;
    offset_v = 10.0 * LSB;
    code_in  = sign_magnitude(10);
    tick_with(start, retrim, 1'b1);
    repeat (9) tick();
    tick_with(start, retrim, 1'b0);
    clocks_to_cal(clocks);
    expect_that(clocks == 1026, $sformatf("cal rose %0d clocks after load fell, expected 1026", clocks));
    finish_retrim(clocks);
    end_case();

    begin_case("no timer at period 0");
    period = 4'd0;
    load_code(sign_magnitude(10));
    clocks_to_cal(clocks);
    expect_that(clocks < 0, $sformatf("cal rose %0d clocks after a load", clocks));
    end_case();
  endtask

  // load held from clock 20 to 40 of a calibration or re-trim changes nothing
  task automatic load_while_cal();
    result_t reference;
    result_t result;

    start = 1'b1;
    calibrate(-100.375, 5, reference);
    begin_case("load during a calibration");
    offset_v = -100.375 * LSB;
    code_in  = sign_magnitude(200);
    reset_controller();
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == WAIT_CLOCKS + 20)
        tick_with(start, retrim, 1'b1);
      else if (clock == WAIT_CLOCKS + 40)
        tick_with(start, retrim, 1'b0);
      else
        tick();
      observe(result, clock);
    end
    expect_that(result.code == reference.code && result.cycles == reference.cycles,
                $sformatf("%s, against code %0d, cycles %0d", describe(result), reference.code, reference.cycles));
    end_case();

    reset_idle();
    offset_v = 52.0 * LSB;
    load_code(sign_magnitude(40));
    run_retrim(reference);
    begin_case("load during a re-trim");
    load_code(sign_magnitude(40));
    code_in = sign_magnitude(-200);
    tick_with(start, 1'b1, load);
    result = empty_result();
    for (int clock = 1; clock <= CLOCK_LIMIT && result.done_clock < 0; clock++) begin
      if (clock == 4)
        tick_with(start, 1'b0, load);
      else if (clock == 20)
        tick_with(start, retrim, 1'b1);
      else if (clock == 40)
        tick_with(start, retrim, 1'b0);
      else
        tick();
      observe(result, clock);
    end
    expect_that(result.code == reference.code && result.done_clock == reference.done_clock,
                $sformatf("%s, against code %0d, done on edge %0d", describe(result), reference.code,
                          reference.done_clock));
    end_case();
  endtask

  // a retrim edge in the wait or after it, with done low from the reset
  task automatic retrim_without_done();
    begin_case("retrim with done low");
    start = 1'b0;
    reset_controller();
    for (int clock = 1; clock <= WAIT_CLOCKS + 300; clock++) begin
      if (clock == 20 || clock == WAIT_CLOCKS + 100)
        tick_with(start, 1'b1, load);
      else if (clock == 24 || clock == WAIT_CLOCKS + 104)
        tick_with(start, 1'b0, load);
      else
        tick();
      expect_that(outputs_in_reset(), $sformatf("outputs left reset on edge %0d after release", clock));
      if (case_missed)
        break;
    end
    end_case();
  endtask

  task automatic load_negative_zero();
    result_t result;

    begin_case("load of a negative zero");
    reset_idle();
    offset_v = 3.0 * LSB;
    load_code(NEGATIVE_ZERO);
    expect_that(code == 9'd0 && trimp == 8'd0 && trimn == 8'd0 && done && !range_err,
                $sformatf("code %b, trimp %0d, trimn %0d, done %0d", code, trimp, trimn, done));
    run_retrim(result);
    expect_that(result.start_code == 0 && result.first_move == RETRIM_STEP,
                $sformatf("started at %0d and first moved to %0d, expected 0 and %0d", result.start_code,
                          result.first_move, RETRIM_STEP));
    expect_that(retrim_problem(result, 3.0) == "", retrim_problem(result, 3.0));
    end_case();
  endtask

  initial begin
    summary_file       = 0;
    histogram_file     = 0;
    misses_file        = 0;
    retrim_sweep_file  = 0;
    retrim_misses_file = 0;
    if ($value$plusargs("record=%s", record_folder)) begin
      summary_file       = $fopen({record_folder, "/calibration_sweep.csv"}, "w");
      histogram_file     = $fopen({record_folder, "/calibration_cycles.csv"}, "w");
      misses_file        = $fopen({record_folder, "/calibration_misses.csv"}, "w");
      retrim_sweep_file  = $fopen({record_folder, "/retrim_sweep.csv"}, "w");
      retrim_misses_file = $fopen({record_folder, "/retrim_misses.csv"}, "w");
      if (summary_file == 0 || histogram_file == 0 || misses_file == 0 || retrim_sweep_file == 0
          || retrim_misses_file == 0)
        $fatal(1, "cannot write the records in %s", record_folder);
      $fdisplay(summary_file, "gamma0,offsets,misses,max_cycles,max_code_error_lsb");
      $fdisplay(histogram_file, "gamma0,cycles,offsets");
      $fdisplay(misses_file, "gamma0,offset_lsb,code,cycles,done,range_err");
      $fdisplay(retrim_sweep_file, "change_lsb,codes,misses,range_errs_in_range,max_clocks_in_range,max_clocks_full_scale");
      $fdisplay(retrim_misses_file, "present_code,change_lsb,code,clocks,done,range_err");
    end

    typical_amplifier();
    sweep();
    gamma_floor();
    first_decision();
    small_gamma_does_not_freeze_early();
    step_limit();
    out_of_range();
    reset_cases();
    start_cases();
    load_then_retrim();
    retrim_in_wait(1'b0);
    retrim_in_wait(1'b1);
    start_with_retrim();
    reset_in_retrim();
    retrim_to_full_scale();
    timer_cases();
    load_while_cal();
    retrim_without_done();
    load_negative_zero();
    retrim_rule();
    retrim_sweep();

    if (summary_file != 0) begin
      $fclose(summary_file);
      $fclose(histogram_file);
      $fclose(misses_file);
      $fclose(retrim_sweep_file);
      $fclose(retrim_misses_file);
    end
    $display("cases = %0d", cases);
    $display("retrim_cases = %0d", retrim_cases);
    $display("retrim_misses = %0d", retrim_misses);
    $display("retrim_reach_lsb = %.2f", retrim_reach);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
