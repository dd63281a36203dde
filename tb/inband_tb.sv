`timescale 1ns / 1ps

// Every line of the record holds the level that the shaper sampled at a
// rising edge and the model's output over the cycle that the next falling edge
// starts. SHAPER names another selection module of the same ports.

`ifndef SHAPER
`define SHAPER shaper
`endif

module inband_tb;

  localparam int WARM_UP = 1024;

  int cycles = 65536;

  logic       clk;
  logic       rst_n;
  logic [3:0] level;
  logic [7:0] sel;
  logic       overflow;
  logic [3:0] received;

  real        current;
  logic [7:0] applied;
  int         transitions;
  logic       valid;

  modulator source (
    .clk   (clk),
    .rst_n (rst_n),
    .level (level)
  );

  `SHAPER #(.N(8)) dut (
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

  // clamped as in the shaper
  always @(posedge clk)
    received <= (level > 4'd8) ? 4'd8 : level;

  initial begin
    string path;
    int    file;
    int    off_level;
    longint toggles;

    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%f", source.amplitude));
    if (cycles < 1)
      $fatal(1, "inband_tb: +cycles=%0d is not positive", cycles);
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "inband_tb: no +record=PATH");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "inband_tb: cannot write '%s'", path);

    // reset and warm-up
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (WARM_UP) @(negedge clk);

    // record
    off_level = 0;
    toggles = 0;
    repeat (cycles) begin
      @(negedge clk);
      #1;
      if (valid !== 1'b1)
        $fatal(1, "inband_tb: the model has no valid output at %0t", $time);
      if ($countones(applied) != received)
        off_level++;
      toggles += longint'(transitions);
      $fwrite(file, "%0d %.9e\n", received, current);
    end
    $fclose(file);

    $display("recorded_cycles = %0d", cycles);
    $display("cycles_off_level = %0d", off_level);
    $display("overflow = %0d", overflow);
    $display("transitions_per_cycle = %.4f", real'(toggles) / cycles);
    $finish;
  end

endmodule
