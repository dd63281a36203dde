// First-order vector-quantizer mismatch shaper, H(z) = 1 - z^-1, after the
// element selection of "Delta-Sigma Modulators Employing Continuous-Time
// Circuits and Mismatch-Shaped DACs" (doctoral thesis), chapter 6, figure 6.3.
// direct form in signed integer arithmetic, which ranks every element against
// every other in one cycle. it is too slow for the clock and serves only as
// the reference of the logic bench and the equivalence proof. the widths hold
// every sum without wrapping, and are no wider, to keep the proof small

module shaper_reference #(
  parameter int N = 8,
  parameter int STATE_BITS = 2,
  parameter int LIMIT = 15,
  parameter int COUNT_BITS = 6
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [3:0]                   level,
  output logic [N-1:0]                 sel,
  output logic                         overflow,
  output logic [N-1:0][STATE_BITS-1:0] state,
  output logic [N-1:0][COUNT_BITS-1:0] transition
);

  localparam int KEY_BITS = COUNT_BITS + 1;
  localparam int RANK_BITS = $clog2(N + 1) + 1;
  localparam int WIDE_BITS = STATE_BITS + 2;

  logic [N-1:0][STATE_BITS-1:0] state_next;
  logic [N-1:0][COUNT_BITS-1:0] transition_next;
  logic [N-1:0]                 select;
  logic                         too_wide;

  // rank by state, then by the signed count, then by the lower index
  always_comb begin
    logic signed [RANK_BITS-1:0] target;
    logic signed [RANK_BITS-1:0] rank;
    logic signed [KEY_BITS-1:0]  key [N];

    target = (level > N) ? RANK_BITS'(N) : RANK_BITS'(level);
    for (int i = 0; i < N; i++)
      key[i] = sel[i] ? KEY_BITS'($signed(transition[i])) : -KEY_BITS'($signed(transition[i]));

    for (int i = 0; i < N; i++) begin
      rank = 0;
      for (int j = 0; j < N; j++) begin
        if (j != i && state[j] > state[i])
          rank = rank + 1;
        else if (j != i && state[j] == state[i] && key[j] > key[i])
          rank = rank + 1;
        else if (j != i && state[j] == state[i] && key[j] == key[i] && j < i)
          rank = rank + 1;
      end
      select[i] = rank < target;
    end
  end

  // integrate and renormalise to a zero minimum
  always_comb begin
    logic signed [WIDE_BITS-1:0] reduced [N];
    logic signed [WIDE_BITS-1:0] lowest;
    logic signed [WIDE_BITS-1:0] shifted;

    for (int i = 0; i < N; i++)
      reduced[i] = $signed(WIDE_BITS'(state[i])) - $signed(WIDE_BITS'(select[i]));

    lowest = reduced[0];
    for (int i = 1; i < N; i++)
      if (reduced[i] < lowest)
        lowest = reduced[i];

    too_wide = 1'b0;
    for (int i = 0; i < N; i++) begin
      shifted = reduced[i] - lowest;
      if (shifted > $signed(WIDE_BITS'({STATE_BITS{1'b1}}))) begin
        too_wide = 1'b1;
        state_next[i] = {STATE_BITS{1'b1}};
      end else begin
        state_next[i] = STATE_BITS'(shifted);
      end
    end
  end

  // count up on a change and down otherwise, within the limits
  always_comb begin
    logic signed [COUNT_BITS:0] count;

    for (int i = 0; i < N; i++) begin
      if (select[i] != sel[i])
        count = $signed(transition[i]) + 1;
      else
        count = $signed(transition[i]) - 1;
      if (count > LIMIT)
        count = LIMIT;
      if (count < -LIMIT)
        count = -LIMIT;
      transition_next[i] = COUNT_BITS'(count);
    end
  end

  // overflow stays set until reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= '0;
      transition <= '0;
      sel        <= '0;
      overflow   <= 1'b0;
    end else begin
      state      <= state_next;
      transition <= transition_next;
      sel        <= select;
      overflow   <= overflow | too_wide;
    end
  end

endmodule
