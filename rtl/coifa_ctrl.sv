module coifa_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] gamma0,
    input  logic       comp,
    input  logic       retrim,
    input  logic       load,
    input  logic [3:0] period,
    input  logic [8:0] code_in,
    output logic       cal,
    output logic       hold,
    output logic       strobe,
    output logic [7:0] trimp,
    output logic [7:0] trimn,
    output logic [8:0] code,
    output logic       done,
    output logic       range_err
);

  localparam int WAIT_CLOCKS = 64;
  localparam int STEP_CLOCKS = 9;
  localparam int STEP_LIMIT = 27;
  localparam int FINE_STEPS = 4;
  localparam int FULL_STEPS = 4;
  localparam int TIMER_BITS = 25;
  localparam int TIMER_SHIFT = 9;
  localparam logic [2:0] RETRIM_SHIFT = 3'd4;
  localparam logic [2:0] GAMMA_FLOOR = 3'd4;
  localparam logic signed [9:0] FULL_SCALE = 10'sd255;

  // start synchroniser and edge
  // cal rises on the third clock edge after a rising start, once the wait is over
  logic [1:0] start_sync;
  logic       start_seen;
  logic       start_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sync <= '0;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_seen <= start_sync[1];
    end

  assign start_rise = start_sync[1] && !start_seen;

  // retrim synchroniser and edge, load synchroniser; a stored code is copied while load is high
  logic [1:0] retrim_sync;
  logic       retrim_seen;
  logic       retrim_rise;
  logic [1:0] load_sync;
  logic       load_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      retrim_sync <= '0;
      retrim_seen <= 1'b0;
      load_sync   <= '0;
    end else begin
      retrim_sync <= {retrim_sync[0], retrim};
      retrim_seen <= retrim_sync[1];
      load_sync   <= {load_sync[0], load};
    end

  assign retrim_rise = retrim_sync[1] && !retrim_seen;
  assign load_held   = load_sync[1];

  // re-trim timer: with period k > 0 it expires 2^(k+9) clocks after done rose or a code was loaded,
  // and it runs only while done is high and no calibration runs
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] timer_last;
  logic                  timer_due;
  logic                  retrim_event;

  assign timer_last   = (TIMER_BITS'(1) << (5'(period) + 5'(TIMER_SHIFT))) - TIMER_BITS'(1);
  assign timer_due    = period != 4'd0 && done && !cal && timer >= timer_last;
  assign retrim_event = retrim_rise || timer_due;

  // power-up wait
  logic       waiting;
  logic [5:0] wait_count;
  logic       wait_end;
  logic       pending;
  logic       retrim_pending;
  logic       launch;
  logic       launch_retrim;

  assign wait_end = waiting && wait_count == 6'(WAIT_CLOCKS - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      waiting        <= 1'b1;
      wait_count     <= '0;
      pending        <= 1'b0;
      retrim_pending <= 1'b0;
    end else if (waiting) begin
      wait_count <= wait_count + 6'd1;
      if (wait_end)
        waiting <= 1'b0;
      if (start_rise)
        pending <= 1'b1;
      if (retrim_event)
        retrim_pending <= 1'b1;
    end

  // an edge seen during the wait is kept until the wait ends, and an edge while cal is high is ignored
  // to keep a glitch from restarting a calibration; a start beats a re-trim on the same clock, and a
  // re-trim needs done, which a finished calibration or a load sets
  assign launch        = !cal && (waiting ? wait_end && (pending || start_rise) : start_rise);
  assign launch_retrim = !cal && !launch && done
                         && (waiting ? wait_end && (retrim_pending || retrim_event) : retrim_event);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      timer <= '0;
    else if (!done || cal || load_held || timer_due || launch || launch_retrim)
      timer <= '0;
    else if (timer != '1)
      timer <= timer + TIMER_BITS'(1);

  // step decision
  logic               settling;
  logic               retrimming;
  logic [3:0]         phase;
  logic [2:0]         shift;
  logic               decided;
  logic               previous;
  logic [1:0]         earlier;
  logic [4:0]         steps;
  logic [2:0]         fine_steps;
  logic [2:0]         full_steps;
  logic signed [9:0]  weight;

  logic               reversal;
  logic [2:0]         next_shift;
  logic signed [9:0]  delta;
  logic signed [9:0]  sum;
  logic signed [9:0]  next_weight;
  logic [2:0]         next_fine;
  logic [2:0]         next_full;
  logic [4:0]         next_steps;
  logic               steady;
  logic               converged;
  logic               stuck;
  logic               expired;
  logic               decide;

  assign decide     = cal && !settling && phase == 4'(STEP_CLOCKS - 1);
  assign reversal   = decided && comp != previous;
  assign next_shift = (reversal || retrimming) && shift != 3'd0 ? shift - 3'd1 : shift;
  assign delta      = 10'sd1 <<< next_shift;
  assign sum        = comp ? weight + delta : weight - delta;

  always_comb
    if (sum > FULL_SCALE)
      next_weight = FULL_SCALE;
    else if (sum < -FULL_SCALE)
      next_weight = -FULL_SCALE;
    else
      next_weight = sum;

  // a step counts as fine when its own update used 1 LSB, and as full when it ended at either full scale
  assign next_fine  = next_shift == 3'd0 && fine_steps != 3'(FINE_STEPS) ? fine_steps + 3'd1 : fine_steps;
  assign next_full  = next_weight == FULL_SCALE || next_weight == -FULL_SCALE ? full_steps + 3'd1 : 3'd0;
  assign next_steps = steps + 5'd1;

  // a re-trim freezes only once its last four decisions, all of 1 LSB, hold a reversal, so that a
  // null beyond the search's reach is not frozen on the way to it
  assign steady     = {earlier, previous, comp} == 4'b0000 || {earlier, previous, comp} == 4'b1111;
  assign converged  = next_fine == 3'(FINE_STEPS) && !(retrimming && steady);
  assign stuck      = next_full == 3'(FULL_STEPS);
  assign expired    = next_steps == 5'(STEP_LIMIT);

  // the stored sign-magnitude code as a weight; a negative zero is zero
  logic signed [9:0] stored;

  assign stored = code_in[8] ? -$signed({2'b00, code_in[7:0]}) : $signed({2'b00, code_in[7:0]});

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal        <= 1'b0;
      hold       <= 1'b0;
      settling   <= 1'b0;
      retrimming <= 1'b0;
      phase      <= '0;
      shift      <= '0;
      decided    <= 1'b0;
      previous   <= 1'b0;
      earlier    <= '0;
      steps      <= '0;
      fine_steps <= '0;
      full_steps <= '0;
      weight     <= '0;
      done       <= 1'b0;
      range_err  <= 1'b0;
    end else if (launch || launch_retrim) begin
      cal        <= 1'b1;
      hold       <= 1'b1;  // high through the settling clock and clock 0 of the first step
      settling   <= 1'b1;
      retrimming <= !launch;
      phase      <= '0;
      // a calibration starts from zero with the step of gamma0; a re-trim starts from the present code
      // one halving above 8 LSB, because it halves on every decision, the first included
      shift      <= launch ? (gamma0 < GAMMA_FLOOR ? GAMMA_FLOOR : gamma0) : RETRIM_SHIFT;
      decided    <= 1'b0;
      steps      <= '0;
      fine_steps <= '0;
      full_steps <= '0;
      if (launch)
        weight <= '0;
      done       <= 1'b0;
      range_err  <= 1'b0;
    end else if (!cal && load_held) begin
      weight    <= stored;
      done      <= 1'b1;
      range_err <= 1'b0;
    end else if (cal) begin
      if (settling) begin
        settling <= 1'b0;
      end else if (decide) begin
        phase      <= '0;
        shift      <= next_shift;
        decided    <= 1'b1;
        previous   <= comp;
        earlier    <= {earlier[0], previous};
        steps      <= next_steps;
        fine_steps <= next_fine;
        full_steps <= next_full;
        weight     <= next_weight;

        // on the same step a freeze beats the step limit, while a code held at full scale still flags range_err
        if (stuck || converged || expired) begin
          cal       <= 1'b0;
          hold      <= 1'b0;
          done      <= 1'b1;
          range_err <= stuck || !converged;
        end else begin
          hold <= 1'b1;
        end
      end else begin
        phase <= phase + 4'd1;
        hold  <= 1'b0;
      end
    end

  // strobe from the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      strobe <= 1'b0;
    else
      strobe <= decide;

  // sign and magnitude
  logic       negative;
  logic [7:0] magnitude;

  assign negative  = weight[9];
  assign magnitude = negative ? 8'(-weight) : 8'(weight);
  assign code      = {negative, magnitude};
  assign trimp     = negative ? 8'd0 : magnitude;
  assign trimn     = negative ? magnitude : 8'd0;

endmodule
