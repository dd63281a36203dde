// ngspice vlnggen reorders separate ports, so each direction is one vector.
// d_cosim numbers the bits from the most significant: input 0 is clk,
// input 1 is rst_n, inputs 2 to 5 are level[3:0] and output 0 is sel[7].

module shaper_cosim (
  input  logic [5:0] stimulus,
  output logic [7:0] sel
);

  shaper #(.N(8)) dut (
    .clk      (stimulus[5]),
    .rst_n    (stimulus[4]),
    .level    (stimulus[3:0]),
    .sel      (sel),
    .overflow ()
  );

endmodule
