// One vector each way because ngspice vlnggen reorders separate ports.
// Input 0 is clk, input 1 is rst_n, and output 0 is sel[7].

module modulator_cosim (
  input  logic [1:0] stimulus,
  output logic [7:0] sel
);

  logic [3:0] level;

  modulator source (
    .clk   (stimulus[1]),
    .rst_n (stimulus[0]),
    .level (level)
  );

  shaper #(.N(8)) dut (
    .clk      (stimulus[1]),
    .rst_n    (stimulus[0]),
    .level    (level),
    .sel      (sel),
    .overflow ()
  );

endmodule
