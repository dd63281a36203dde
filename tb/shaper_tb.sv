`timescale 1ns / 1ps

// The reference selects the least used elements, which is the same rule as
// the largest states of the shaper because every state equals a common offset
// less the element's own selection count. The shaper drives the real-number
// model, whose output must stay within the elements' own errors of the ideal
// level.

module shaper_tb;

  localparam int N = 8;

  int cycles = 65536;
  int seed   = 1;

  logic         clk;
  logic         rst_n;
  logic [3:0]   level = '0;
  logic [N-1:0] sel;
  logic         overflow;

  int unsigned random_state;
  int          used [N];
  logic [N-1:0] expected;
  int          failures = 0;
  int          reset_unknowns = 0;
  int          checked = 0;
  int          spread_worst = 0;

  real         current;
  logic [N-1:0] applied;
  int          transitions;
  logic        valid;
  real         unit_mean;
  real         error_bound;
  real         error_worst = 0.0;

  shaper #(.N(N)) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .level    (level),
    .sel      (sel),
    .overflow (overflow)
  );

  elvane_model model (
    .clk         (clk),
    .sel         (sel),
    .current     (current),
    .applied     (applied),
    .transitions (transitions),
    .valid       (valid)
  );

  initial begin
    clk = 1'b0;
    forever #6.25 clk = ~clk;
  end

  function automatic int unsigned next_random();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state;
  endfunction

  // mostly in-range levels, with some above N to exercise the clamp
  function automatic logic [3:0] pick_level();
    int unsigned draw;
    draw = next_random();
    if (draw % 16 == 0)
      return 4'(9 + (draw >> 4) % 7);
    return 4'((draw >> 4) % 9);
  endfunction

  function automatic logic [N-1:0] reference_select(input logic [3:0] value);
    logic [N-1:0] chosen;
    int           wanted;
    chosen = '0;
    wanted = (int'(value) > N) ? N : int'(value);
    for (int k = 0; k < wanted; k++) begin
      int best;
      best = -1;
      for (int i = 0; i < N; i++)
        if (!chosen[i] && (best < 0 || used[i] < used[best]))
          best = i;
      chosen[best] = 1'b1;
    end
    return chosen;
  endfunction

  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    for (int i = 0; i < N; i++)
      if ($isunknown(sel[i]))
        found++;
    if ($isunknown(overflow))
      found++;
    if (found != 0 || sel !== '0 || overflow !== 1'b0)
      $display("reset %s: sel %b overflow %b", when, sel, overflow);
    reset_unknowns += found;
    if (sel !== '0 || overflow !== 1'b0)
      failures++;
  endtask

  task automatic check_cycle(input logic [3:0] value);
    int wanted;
    int ones;
    int lowest;
    int highest;

    wanted = (int'(value) > N) ? N : int'(value);
    ones = $countones(sel);
    lowest = used[0];
    highest = used[0];
    for (int i = 1; i < N; i++) begin
      if (used[i] < lowest)
        lowest = used[i];
      if (used[i] > highest)
        highest = used[i];
    end
    if (highest - lowest > spread_worst)
      spread_worst = highest - lowest;

    if (sel !== expected || ones != wanted || highest - lowest > 1 || overflow !== 1'b0) begin
      failures++;
      if (failures <= 10)
        $display("cycle %0d: level %0d sel %b expected %b spread %0d overflow %b",
                 checked, value, sel, expected, highest - lowest, overflow);
    end
    for (int i = 0; i < N; i++)
      if (dut.state[i] > 1) begin
        failures++;
        if (failures <= 10)
          $display("cycle %0d: state %0d is %0d", checked, i, dut.state[i]);
      end
    checked++;
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // static spread of the currents plus every element switching at the largest
  // output swing, taken as 50 mV against the 40 mV of full scale into the load
  task automatic find_error_bound();
    real swing;
    swing = 0.05;
    unit_mean = 0.0;
    for (int i = 0; i < N; i++)
      unit_mean += model.current_a[i] / N;
    error_bound = 0.0;
    for (int i = 0; i < N; i++) begin
      error_bound += magnitude(model.current_a[i] - unit_mean);
      error_bound += (magnitude(model.q_rise[i]) + magnitude(model.q_fall[i])
                      + magnitude(model.level_coefficient[i]) * swing) / model.period_s;
    end

    // a bound of half a level step or more would pass a wrong level
    if (error_bound >= unit_mean) begin
      failures++;
      $display("model error bound %.3e A is not below half a level step", error_bound);
    end
  endtask

  task automatic check_output(input logic [3:0] value);
    int  wanted;
    real ideal;
    real error;

    wanted = (int'(value) > N) ? N : int'(value);
    ideal = (2.0 * wanted - N) * unit_mean;
    error = magnitude(current - ideal);
    if (valid && error > error_worst)
      error_worst = error;

    if (valid !== 1'b1 || applied !== sel || error > error_bound) begin
      failures++;
      if (failures <= 10)
        $display("cycle %0d: level %0d model output %.6e A, ideal %.6e A, valid %b",
                 checked - 1, value, current, ideal, valid);
    end
  endtask

  task automatic clear_reference();
    for (int i = 0; i < N; i++)
      used[i] = 0;
  endtask

  // levels are applied at or just after a falling edge, and the model
  // output of each level is read just after the next falling edge
  task automatic run_cycles(input int count);
    logic [3:0] value;
    repeat (count) begin
      value = pick_level();
      level = value;
      @(posedge clk);
      expected = reference_select(value);
      for (int i = 0; i < N; i++)
        used[i] += expected[i];
      #3;
      check_cycle(value);
      @(negedge clk);
      #1;
      check_output(value);
    end
  endtask

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("seed=%d", seed));
    random_state = (seed == 0) ? 32'h1234_5678 : seed;

    // the reset falls from unknown at time zero, before any clock edge
    rst_n = 1'b0;
    #1 count_unknowns("at start");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    clear_reference();
    find_error_bound();

    run_cycles(cycles / 2);

    // asynchronous reset in mid run, released on a falling edge
    #2 rst_n = 1'b0;
    #1 count_unknowns("in run");
    @(negedge clk);
    rst_n = 1'b1;
    clear_reference();

    run_cycles(cycles - cycles / 2);

    $display("worst selection count spread %0d", spread_worst);
    $display("worst model error %.3e A against a bound of %.3e A", error_worst, error_bound);
    $display("checked_cycles = %0d", checked);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
