module coifa_ctrl_cosim (
    input  logic [21:0] pins_in,
    output logic [29:0] pins_out
);

  // pins_in  = {clk, rst_n, start, gamma0[2:0], comp, retrim, load, period[3:0], code_in[8:0]}
  // pins_out = {cal, hold, strobe, trimp[7:0], trimn[7:0], code[8:0], done, range_err}
  // d_cosim takes the bits of a vector from its msb, so the instance lists its nodes in these orders.

  coifa_ctrl controller (
      .clk      (pins_in[21]),
      .rst_n    (pins_in[20]),
      .start    (pins_in[19]),
      .gamma0   (pins_in[18:16]),
      .comp     (pins_in[15]),
      .retrim   (pins_in[14]),
      .load     (pins_in[13]),
      .period   (pins_in[12:9]),
      .code_in  (pins_in[8:0]),
      .cal      (pins_out[29]),
      .hold     (pins_out[28]),
      .strobe   (pins_out[27]),
      .trimp    (pins_out[26:19]),
      .trimn    (pins_out[18:11]),
      .code     (pins_out[10:2]),
      .done     (pins_out[1]),
      .range_err(pins_out[0])
  );

endmodule
