module coifa_model (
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

  // output, as a follower in hold and open loop from the fall of hold
  real released_at;

  always @(negedge hold) released_at <= $realtime;

  function automatic real clip(real v);
    return v < 0.0 ? 0.0 : v > vdd ? vdd : v;
  endfunction

  function automatic real output_at(real t);
    if (hold || !cal)
      return clip(VCM + vos * dc_gain / (1.0 + dc_gain));
    return clip(VCM + vos + vos * dc_gain * (1.0 - $exp(-2.0 * PI * ugf_hz * t / dc_gain)));
  endfunction

  // comparator and its sr latch
  initial comp = 1'b0;

  always @(posedge strobe)
    comp <= output_at(($realtime - released_at) * SECONDS_PER_UNIT) - VCM > comp_offset_v;

endmodule
