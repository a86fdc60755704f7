// BOUND control logic

module bound_ctrl (
  input  logic       EN,
  input  logic       POR_OK,
  input  logic       BIAS_OK,
  input  logic [1:0] TRIM,
  output logic       COMP_EN,
  output logic       BIAS_EN,
  output logic       PGOOD,
  output logic [2:0] TRIM_T
);

  // Enable the reference and the comparators
  // BIAS_EN also waits for POR_OK, so that a power-on cycle clears the reference's start-up flag and BIAS_OK.
  assign BIAS_EN = EN & POR_OK;
  assign COMP_EN = EN & POR_OK & BIAS_OK;
  assign PGOOD   = POR_OK;

  // Decode the trim into the comparators' legs
  // TRIM_T0 and TRIM_T1 are the early steps, TRIM_T2 the late one.
  assign TRIM_T[0] = TRIM[0];
  assign TRIM_T[1] = TRIM[1] & TRIM[0];
  assign TRIM_T[2] = TRIM[1] & ~TRIM[0];

endmodule
