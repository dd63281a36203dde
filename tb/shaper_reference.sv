// First-order vector-quantizer mismatch shaper, H(z) = 1 - z^-1, after the
// element selection of "Delta-Sigma Modulators Employing Continuous-Time
// Circuits and Mismatch-Shaped DACs" (doctoral thesis), chapter 6, figure 6.3.
// direct form, which ranks every element against every other in one cycle. it
// is too slow for the clock and serves only as the equivalence reference

module shaper_reference #(
  parameter int N = 8,
  parameter int STATE_BITS = 2
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [3:0]   level,
  output logic [N-1:0] sel,
  output logic         overflow
);

  localparam int RANK_BITS = $clog2(N + 1);
  localparam int WIDE_BITS = STATE_BITS + 2;
  localparam logic [RANK_BITS-1:0] FULL = RANK_BITS'(N);

  logic [STATE_BITS-1:0] state [N];
  logic [STATE_BITS-1:0] state_next [N];
  logic [N-1:0]          select;
  logic                  too_wide;
  logic [RANK_BITS-1:0]  target;

  // clamp the level to the element count
  always_comb begin
    if ({{RANK_BITS{1'b0}}, level} > {4'b0, FULL})
      target = FULL;
    else
      target = RANK_BITS'(level);
  end

  // rank by state, ties to the lower index
  always_comb begin
    for (int i = 0; i < N; i++) begin
      logic [RANK_BITS-1:0] rank;
      rank = '0;
      for (int j = 0; j < N; j++) begin
        if (state[j] > state[i] || (j < i && state[j] == state[i]))
          rank = rank + 1'b1;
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
      reduced[i] = $signed({2'b00, state[i]}) - $signed(WIDE_BITS'(select[i]));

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

  // overflow stays set until reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < N; i++)
        state[i] <= '0;
      sel      <= '0;
      overflow <= 1'b0;
    end else begin
      for (int i = 0; i < N; i++)
        state[i] <= state_next[i];
      sel      <= select;
      overflow <= overflow | too_wide;
    end
  end

endmodule
