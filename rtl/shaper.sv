// First-order vector-quantizer mismatch shaper, H(z) = 1 - z^-1, after the
// element selection of "Delta-Sigma Modulators Employing Continuous-Time
// Circuits and Mismatch-Shaped DACs" (doctoral thesis), chapter 6, figure 6.3.
// Equal states are ranked by a transition count y, which rises in a cycle
// where the element changes and falls in one where it does not, so that every
// element changes about every second cycle whatever the signal.

module shaper #(
  parameter int N = 8
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [3:0]   level,
  output logic [N-1:0] sel,
  output logic         overflow
);

  localparam int KEY_BITS = 5;
  localparam int WIDTH = 2 + KEY_BITS;
  localparam logic signed [KEY_BITS-1:0] LIMIT = 15;

  // the key is held in place of y, as y for an element that is on and -y for
  // one that is off, so that the rank needs no negation. y saturates at -15
  // and +15, so the key never needs -16
  logic [N-1:0]               state;
  logic signed [KEY_BITS-1:0] key [N];
  logic [N:0][WIDTH-1:0]      candidate [N];
  logic [N-1:0]               select;
  logic [N-1:0]               state_next;
  logic [KEY_BITS-1:0]        key_next [N];

  // with first-order shaping no two selection counts differ by more than one,
  // so every renormalised state is 0 or 1 and a one-bit state cannot overflow
  assign overflow = 1'b0;

  // pairs of a round of the sorting network below, by the lower bit
  function automatic logic [N-1:0] pair_starts(input int parity);
    for (int k = 0; k < N; k++)
      pair_starts[k] = k % 2 == parity && k + 1 < N;
  endfunction

  localparam logic [N-1:0] EVEN_PAIRS = pair_starts(0);
  localparam logic [N-1:0] ODD_PAIRS = pair_starts(1);

  // sort a column of ones to the top, so that bit k is set when more than k
  // of the bits are set. an odd-even transposition network needs only and
  // and or gates, far faster than an adder tree at the slow corner. each
  // round orders all of its pairs at once, which a simulator runs far faster
  // than pair by pair
  function automatic logic [N-1:0] thermometer(input logic [N-1:0] bits);
    logic [N-1:0] sorted;
    logic [N-1:0] pairs;
    logic [N-1:0] lower;
    logic [N-1:0] upper;
    sorted = bits;
    for (int round = 0; round < N; round++) begin
      pairs = round % 2 == 1 ? ODD_PAIRS : EVEN_PAIRS;
      lower = sorted & pairs;
      upper = (sorted >> 1) & pairs;
      sorted = (sorted & ~(pairs | pairs << 1)) | lower | upper | (lower & upper) << 1;
    end
    thermometer = sorted;
  endfunction

  // rank and candidates for levels 0 to N
  // element j goes ahead of i on a larger state, then on a larger key, then
  // on the lower index. state and key compare as one unsigned word, and each
  // pair is compared once. each candidate holds the select, the next state and
  // the next key. the next state is s & ~sel up to the ones count and s | ~sel
  // above it, which keeps the smallest state at zero. the block reads only
  // registers and keeps its partial results local, so a simulator evaluates
  // it once a cycle
  always_comb begin
    logic [KEY_BITS:0] word [N];
    logic [N-1:0]      ahead [N];
    logic [N:0]        ones_reach;

    for (int i = 0; i < N; i++)
      word[i] = {state[i], ~key[i][KEY_BITS-1], key[i][KEY_BITS-2:0]};

    for (int i = 0; i < N; i++) begin
      ahead[i][i] = 1'b0;
      for (int j = 0; j < i; j++) begin
        ahead[i][j] = word[j] >= word[i];
        ahead[j][i] = !ahead[i][j];
      end
    end

    // bit v is set when at least v states are one
    ones_reach = {thermometer(state), 1'b1};

    for (int i = 0; i < N; i++) begin
      logic signed [KEY_BITS-1:0] rise;
      logic signed [KEY_BITS-1:0] fall;
      logic signed [KEY_BITS-1:0] stay;
      logic signed [KEY_BITS-1:0] flip;
      logic [N:0]                 reach;
      logic                       chosen;
      logic                       kept;

      // y falls when the element stays, so the key of an element that is off
      // rises, and after a change the key takes the sign of the new select
      rise = (key[i] == LIMIT) ? LIMIT : key[i] + 1'b1;
      fall = (key[i] == -LIMIT) ? -LIMIT : key[i] - 1'b1;
      stay = sel[i] ? fall : rise;
      flip = sel[i] ? -rise : -fall;

      // bit v of reach is set when at least v elements go ahead
      reach = {thermometer(ahead[i]), 1'b1};
      for (int v = 0; v <= N; v++) begin
        chosen = !reach[v];
        kept = ones_reach[v] ? state[i] & ~chosen : state[i] | ~chosen;
        candidate[i][v] = {chosen, kept, (chosen != sel[i]) ? flip : stay};
      end
    end
  end

  for (genvar i = 0; i < N; i++) begin : element
    shaper_pick #(.N(N), .WIDTH(WIDTH)) pick (
      .level     (level),
      .candidate (candidate[i]),
      .picked    ({select[i], state_next[i], key_next[i]})
    );
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      sel   <= '0;
      for (int i = 0; i < N; i++)
        key[i] <= '0;
    end else begin
      state <= state_next;
      sel   <= select;
      for (int i = 0; i < N; i++)
        key[i] <= key_next[i];
    end
  end

endmodule

// level arrives 8.75 ns into the 12.5 ns cycle and only this pick may follow
// it, so the module is kept whole. once flattened, synthesis merges the level
// compare into the rank logic and the level path grows by several gates
(* keep_hierarchy *)
module shaper_pick #(
  parameter int N = 8,
  parameter int WIDTH = 7
) (
  input  logic [3:0]            level,
  input  logic [N:0][WIDTH-1:0] candidate,
  output logic [WIDTH-1:0]      picked
);

  localparam int COUNT_BITS = $clog2(N + 1);

  logic [COUNT_BITS-1:0] wanted;

  assign wanted = int'(level) > N ? COUNT_BITS'(N) : COUNT_BITS'(level);
  assign picked = candidate[wanted];

endmodule
