// the reference and the shaper share free level and reset inputs from reset,
// and their outputs must agree on every cycle

module shaper_equivalence (
  input logic       clk,
  input logic       rst_n,
  input logic [3:0] level
);

  localparam int N = 8;

  logic [N-1:0] sel_reference;
  logic [N-1:0] sel;
  logic         overflow_reference;
  logic         overflow;
  logic         first = 1'b1;

  shaper_reference #(.N(N), .STATE_BITS(2)) reference (
    .clk      (clk),
    .rst_n    (rst_n),
    .level    (level),
    .sel      (sel_reference),
    .overflow (overflow_reference)
  );

  shaper #(.N(N)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .level    (level),
    .sel      (sel),
    .overflow (overflow)
  );

  always_ff @(posedge clk)
    first <= 1'b0;

  always_comb begin
    if (first)
      assume (!rst_n);
    assert (sel == sel_reference);
    assert (overflow == overflow_reference);
  end

endmodule
