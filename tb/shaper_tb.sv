`timescale 1ns / 1ps

// The shaper runs beside its direct form, which ranks in integer arithmetic,
// and both must agree in selects and states. The shaper holds each count as
// its key, y for an element that is on and -y for one that is off. The shaper drives the
// real-number model, whose output must stay within the elements' own errors of
// the ideal level.

module shaper_tb;

  localparam int N = 8;
  localparam int LIMIT = 15;
  localparam int STOP_FAILURES = 1000;

  int cycles = 65536;
  int seed   = 1;

  logic         clk;
  logic         rst_n;
  logic [3:0]   level = '0;
  logic [N-1:0] sel;
  logic         overflow;

  logic [N-1:0]       sel_reference;
  logic               overflow_reference;
  logic [N-1:0][1:0]  state_reference;
  logic [N-1:0][5:0]  transition_reference;

  int unsigned random_state;
  int          used [N];
  int          failures = 0;
  int          reset_unknowns = 0;
  int          checked = 0;
  int          spread_worst = 0;
  int          transition_low = 0;
  int          transition_high = 0;
  longint      toggles = 0;
  int          toggled_cycles = 0;
  logic [N-1:0] sel_before;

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

  shaper_reference #(.N(N), .STATE_BITS(2), .LIMIT(LIMIT), .COUNT_BITS(6)) reference (
    .clk        (clk),
    .rst_n      (rst_n),
    .level      (level),
    .sel        (sel_reference),
    .overflow   (overflow_reference),
    .state      (state_reference),
    .transition (transition_reference)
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

  task automatic count_unknowns(input string when);
    int found;
    found = 0;
    for (int i = 0; i < N; i++) begin
      if ($isunknown(sel[i]) || $isunknown(dut.state[i]) || $isunknown(dut.key[i]))
        found++;
    end
    if ($isunknown(overflow))
      found++;
    if (found != 0 || sel !== '0 || overflow !== 1'b0)
      $display("reset %s: sel %b overflow %b", when, sel, overflow);
    reset_unknowns += found;
    if (sel !== '0 || overflow !== 1'b0 || dut.state !== '0)
      failures++;
    for (int i = 0; i < N; i++)
      if (dut.key[i] !== '0)
        failures++;
  endtask

  task automatic report_failure(input string message);
    failures++;
    if (failures <= 10)
      $display("cycle %0d: %s", checked, message);
  endtask

  task automatic finish_run();
    $display("worst selection count spread %0d", spread_worst);
    $display("counts checked at -%0d: %0d, at +%0d: %0d", LIMIT, transition_low, LIMIT, transition_high);
    $display("mean transitions a cycle %.4f", real'(toggles) / toggled_cycles);
    $display("worst model error %.3e A against a bound of %.3e A", error_worst, error_bound);
    $display("checked_cycles = %0d", checked);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  // a broken rule fails in nearly every cycle, so the run stops early once
  // the count says enough, and checked_cycles then falls short as well
  task automatic stop_on_failures();
    if (failures >= STOP_FAILURES) begin
      $display("stopped after %0d failures", failures);
      finish_run();
    end
  endtask

  task automatic check_cycle(input logic [3:0] value);
    int wanted;
    int lowest;
    int highest;
    int count;
    int held;

    wanted = (int'(value) > N) ? N : int'(value);
    for (int i = 0; i < N; i++)
      used[i] += sel[i];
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

    if (sel !== sel_reference || $countones(sel) != wanted)
      report_failure($sformatf("level %0d sel %b, direct form %b", value, sel, sel_reference));
    if (highest - lowest > 1)
      report_failure($sformatf("selection counts spread by %0d", highest - lowest));
    if (overflow !== 1'b0 || overflow_reference !== 1'b0)
      report_failure($sformatf("overflow %b, direct form %b", overflow, overflow_reference));

    for (int i = 0; i < N; i++) begin
      count = int'($signed(transition_reference[i]));
      held = sel[i] ? int'(dut.key[i]) : -int'(dut.key[i]);
      if ($isunknown(dut.state[i]) || state_reference[i] > 1)
        report_failure($sformatf("state %0d is %b, direct form %0d", i, dut.state[i], state_reference[i]));
      else if (state_reference[i] != {1'b0, dut.state[i]})
        report_failure($sformatf("state %0d is %b, direct form %0d", i, dut.state[i], state_reference[i]));
      if ($isunknown(dut.key[i]) || held < -LIMIT || held > LIMIT || count != held)
        report_failure($sformatf("count %0d is %0d, direct form %0d", i, held, count));
      if (count == -LIMIT)
        transition_low++;
      if (count == LIMIT)
        transition_high++;
    end

    toggles += $countones(sel ^ sel_before);
    toggled_cycles++;
    sel_before = sel;
    checked++;
    stop_on_failures();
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

  task automatic clear_counts();
    for (int i = 0; i < N; i++)
      used[i] = 0;
    sel_before = '0;
  endtask

  // levels are applied at or just after a falling edge, and the model
  // output of each level is read just after the next falling edge
  task automatic run_level(input logic [3:0] value);
    level = value;
    @(posedge clk);
    #3;
    check_cycle(value);
    @(negedge clk);
    #1;
    check_output(value);
  endtask

  task automatic run_cycles(input int count);
    repeat (count)
      run_level(pick_level());
  endtask

  // a long rest at level 0 saturates every count at -15. the next level 1
  // moves one element, and at level 7 that element must then rank behind the
  // elements of its state that rested, which a wrapped -(-16) would reverse
  task automatic run_rest();
    repeat (20)
      run_level(4'd0);
    run_level(4'd1);
    run_level(4'd7);
  endtask

  // levels 8 to 15 hold every element on, and levels 0 and 8 in turn move
  // every element in every cycle, so the counts sit at both limits
  task automatic run_limits();
    repeat (64) begin
      run_level(4'(8 + next_random() % 8));
    end
    repeat (40) begin
      run_level(4'd0);
      run_level(4'(8 + next_random() % 8));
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
    clear_counts();
    find_error_bound();

    run_rest();
    run_limits();
    for (int part = 0; part < 8; part++) begin
      run_cycles(cycles / 16);
      run_rest();
      run_limits();
    end

    // asynchronous reset in mid run, released on a falling edge
    #2 rst_n = 1'b0;
    #1 count_unknowns("in run");
    @(negedge clk);
    rst_n = 1'b1;
    clear_counts();

    for (int part = 0; part < 8; part++) begin
      run_cycles(cycles / 16);
      run_rest();
    end
    run_cycles(cycles - 16 * (cycles / 16));

    finish_run();
  end

endmodule
