// First-order vector-quantizer mismatch shaper, H(z) = 1 - z^-1, after the
// element selection of "Delta-Sigma Modulators Employing Continuous-Time
// Circuits and Mismatch-Shaped DACs" (doctoral thesis), chapter 6, figure 6.3.
// Equal states go to the lower index. This is the earlier selection, kept for
// comparison with the transition tie-break in the model.

module shaper_index_ties #(
  parameter int N = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [3:0]   level,
  output logic [N-1:0] sel,
  output logic         overflow
);

  logic [N-1:0] state;
  logic [N-1:0] select;
  logic [N-1:0] state_next;
  logic [N:0]   ones;
  logic [N:0]   below [N];
  logic [N:0]   above [N];
  logic [N:0]   select_by_level [N];
  logic [N:0]   state_by_level [N];

  // with first-order shaping no two selection counts differ by more than one,
  // so every renormalised state is 0 or 1 and a one-bit state cannot overflow
  assign overflow = 1'b0;

  // ones counts as thermometer codes
  // bit k is set when at least k of the counted states are one
  always_comb begin
    logic [N:0] count;

    count = (N + 1)'(1);
    for (int i = 0; i < N; i++) begin
      below[i] = count;
      if (state[i])
        count = (count << 1) | (N + 1)'(1);
    end
    ones = count;

    count = (N + 1)'(1);
    for (int i = N - 1; i >= 0; i--) begin
      above[i] = count;
      if (state[i])
        count = (count << 1) | (N + 1)'(1);
    end
  end

  // candidates for levels 0 to N
  // the ones go first and then the zeros, each in index order, so a one ranks
  // by the ones below it and a zero by its index plus the ones above it. the
  // next state is s & ~sel up to the ones count and s | ~sel above it, which
  // keeps the smallest state at zero
  always_comb begin
    for (int i = 0; i < N; i++) begin
      select_by_level[i] = state[i] ? ~below[i] : (N + 1)'(~above[i] << i);
      state_by_level[i] = state[i] ? ~(ones & select_by_level[i])
                                   : ~(ones | select_by_level[i]);
    end
  end

  for (genvar i = 0; i < N; i++) begin : element
    shaper_index_ties_pick #(.N(N)) pick (
      .level           (level),
      .select_by_level (select_by_level[i]),
      .state_by_level  (state_by_level[i]),
      .select          (select[i]),
      .state_next      (state_next[i])
    );
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      sel   <= '0;
    end else begin
      state <= state_next;
      sel   <= select;
    end
  end

endmodule

// level arrives 8.75 ns into the 12.5 ns cycle and only this pick may follow
// it, so the module is kept whole. once flattened, synthesis merges the level
// compare into the rank logic and the level path grows by several gates
(* keep_hierarchy *)
module shaper_index_ties_pick #(
  parameter int N = 8
) (
  input  logic [3:0] level,
  input  logic [N:0] select_by_level,
  input  logic [N:0] state_by_level,
  output logic       select,
  output logic       state_next
);

  localparam int COUNT_BITS = $clog2(N + 1);

  logic [COUNT_BITS-1:0] wanted;

  assign wanted = int'(level) > N ? COUNT_BITS'(N) : COUNT_BITS'(level);
  assign select = select_by_level[wanted];
  assign state_next = state_by_level[wanted];

endmodule
