module coifa_model #(
    parameter int NOISE_POINTS = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] gamma0,
    input  logic       retrim,
    input  logic       load,
    input  logic [3:0] period,
    input  logic [8:0] code_in,
    input  real        vdd,
    input  real        offset_v,
    input  real        weight_p[8],
    input  real        weight_n[8],
    input  real        dc_gain,
    input  real        ugf_hz,
    input  real        comp_offset_v,
    input  real        release_offset_v,
    input  real        noise_v[NOISE_POINTS],
    input  int         noise_points,
    input  real        noise_step_s,
    output logic       cal,
    output logic       hold,
    output logic       strobe,
    output logic       comp,
    output logic [7:0] trimp,
    output logic [7:0] trimn,
    output logic [8:0] code,
    output logic       done,
    output logic       range_err
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real VCM = 0.45;
  localparam real PI = 3.14159265358979;
  localparam real SECONDS_PER_UNIT = 1.0e-9;

  coifa_ctrl controller (.*);

  // input-referred offset at the applied code
  real vos;

  always_comb begin
    vos = offset_v;
    for (int k = 0; k < 8; k++)
      vos += (trimp[k] ? weight_p[k] : 0.0) + (trimn[k] ? weight_n[k] : 0.0);
    vos += release_offset_v;
  end

  // input-referred noise, held over points noise_step_s apart from half a point before the rise of cal,
  // so that no clock edge falls on a change of the noise
  real noise_origin;

  always @(posedge cal) noise_origin <= $realtime * SECONDS_PER_UNIT - noise_step_s / 2.0;

  function automatic int noise_point(real t);
    return int'($floor((t - noise_origin) / noise_step_s));
  endfunction

  function automatic real noise_at_point(int k);
    return k >= 0 && k < noise_points ? noise_v[k] : 0.0;
  endfunction

  function automatic real noise_at(real t);
    return noise_points == 0 ? 0.0 : noise_at_point(noise_point(t));
  endfunction

  // open-loop response from t0 to t1 to the noise alone, exact for a noise held over each point
  function automatic real noise_response(real t0, real t1);
    real response = 0.0;
    real from, to, decay;
    if (noise_points == 0)
      return 0.0;
    for (int k = noise_point(t0); noise_origin + k * noise_step_s < t1; k++) begin
      from = noise_origin + k * noise_step_s;
      to = from + noise_step_s;
      if (from < t0) from = t0;
      if (to > t1) to = t1;
      decay = $exp(-2.0 * PI * ugf_hz * (to - from) / dc_gain);
      response = response * decay + dc_gain * noise_at_point(k) * (1.0 - decay);
    end
    return response;
  endfunction

  // output, as a follower in hold and open loop from the fall of hold, which starts from the
  // follower's output with the noise of that moment
  real released_at;
  real released_noise;

  always @(negedge hold) begin
    released_at <= $realtime;
    released_noise <= noise_at($realtime * SECONDS_PER_UNIT);
  end

  function automatic real clip(real v);
    return v < 0.0 ? 0.0 : v > vdd ? vdd : v;
  endfunction

  function automatic real output_at(real t);
    real now = $realtime * SECONDS_PER_UNIT;
    if (hold || !cal)
      return clip(VCM + (vos + noise_at(now)) * dc_gain / (1.0 + dc_gain));
    return clip(VCM + vos + vos * dc_gain * (1.0 - $exp(-2.0 * PI * ugf_hz * t / dc_gain))
                + released_noise + noise_response(released_at * SECONDS_PER_UNIT, now));
  endfunction

  // comparator and its sr latch
  initial comp = 1'b0;

  always @(posedge strobe)
    comp <= output_at(($realtime - released_at) * SECONDS_PER_UNIT) - VCM > comp_offset_v;

endmodule
