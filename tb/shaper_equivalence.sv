// the reference and the shaper share free level and reset inputs from reset,
// and their outputs and states must agree on every cycle. the shaper holds
// each count as its key, y for an element that is on and -y for one that is
// off. the state checks make the proof inductive

module shaper_equivalence (
  input logic       clk,
  input logic       rst_n,
  input logic [3:0] level
);

  localparam int N = 8;

  logic [N-1:0]         sel_reference;
  logic [N-1:0]         sel;
  logic                 overflow_reference;
  logic                 overflow;
  logic [N-1:0][1:0]    state_reference;
  logic [N-1:0][5:0]    transition_reference;
  logic                 first = 1'b1;

  shaper_reference #(.N(N), .STATE_BITS(2), .LIMIT(15), .COUNT_BITS(6)) reference (
    .clk        (clk),
    .rst_n      (rst_n),
    .level      (level),
    .sel        (sel_reference),
    .overflow   (overflow_reference),
    .state      (state_reference),
    .transition (transition_reference)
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

  // one property, so that the proof can assume every check in its step
  always_comb begin
    logic               agree;
    logic signed [5:0]  count;

    // the smallest state is zero, so not every state is one
    agree = sel == sel_reference && overflow == overflow_reference && dut.state != '1;
    for (int i = 0; i < N; i++) begin
      count = sel[i] ? 6'(dut.key[i]) : -6'(dut.key[i]);
      agree &= state_reference[i] == {1'b0, dut.state[i]};
      agree &= $signed(transition_reference[i]) == count;
      agree &= dut.key[i] >= -15 && dut.key[i] <= 15;
    end

    if (first)
      assume (!rst_n);
    assert (agree);
  end

endmodule
