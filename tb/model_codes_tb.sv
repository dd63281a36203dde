`timescale 1ns / 1ps

// Codes change after a rising edge, as they do at the shaper's output, and
// the model takes them at the next falling edge.

module model_codes_tb;

  logic       clk;
  logic [7:0] sel;

  real        current;
  logic [7:0] applied;
  int         transitions;
  logic       valid;

  int codes [$];
  int hold = 1;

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

  function automatic bit is_space(byte character);
    // Icarus reads "\r" as a plain r, so the codes are numeric
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic int digit_value(byte character);
    if (character >= "0" && character <= "9")
      return int'(character) - int'("0");
    if (character >= "a" && character <= "f")
      return int'(character) - int'("a") + 10;
    if (character >= "A" && character <= "F")
      return int'(character) - int'("A") + 10;
    return 99;
  endfunction

  // decimal, or hex after 0x; -1 for anything else
  function automatic int parse_code(string token);
    int base;
    int start;
    int value;
    base = 10;
    start = 0;
    if (token.len() > 2 && token[0] == "0" && (token[1] == "x" || token[1] == "X")) begin
      base = 16;
      start = 2;
    end
    if (token.len() <= start || token.len() - start > 8)
      return -1;
    value = 0;
    for (int k = start; k < token.len(); k++) begin
      if (digit_value(token[k]) >= base)
        return -1;
      value = value * base + digit_value(token[k]);
    end
    return value;
  endfunction

  task automatic read_codes(input string path);
    int    file;
    int    line_number;
    string line;
    int    first;
    int    last;
    string token;
    int    value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_codes_tb: cannot open code file '%s'", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;

      // trim
      first = 0;
      while (first < line.len() && is_space(line[first]))
        first++;
      last = line.len() - 1;
      while (last >= first && is_space(line[last]))
        last--;

      // blank lines and comments are skipped with an if, because Icarus 13
      // runs past the end of the loop after a continue
      if (last >= first && line[first] != "#") begin
        token = line.substr(first, last);
        value = parse_code(token);
        if (value < 0 || value > 255)
          $fatal(1, "model_codes_tb: %s line %0d: '%s' is not a code from 0 to 255", path, line_number, token);
        codes.push_back(value);
      end
    end
    $fclose(file);
    if (codes.size() == 0)
      $fatal(1, "model_codes_tb: %s holds no code", path);
  endtask

  initial begin
    string codes_path;
    string record_path;
    int    file;

    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_codes_tb: no +codes=PATH");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "model_codes_tb: no +record=PATH");
    void'($value$plusargs("hold=%d", hold));
    if (hold < 1)
      $fatal(1, "model_codes_tb: +hold=%0d is not positive", hold);
    read_codes(codes_path);

    file = $fopen(record_path, "w");
    if (file == 0)
      $fatal(1, "model_codes_tb: cannot write '%s'", record_path);

    // 17 digits, so the record holds the model's doubles exactly
    foreach (codes[index]) begin
      repeat (hold) begin
        @(posedge clk);
        #1 sel = 8'(codes[index]);
        @(negedge clk);
        #1;
        if (valid !== 1'b1)
          $fatal(1, "model_codes_tb: the model has no valid output at %0t", $time);
        $fwrite(file, "%0d %.16e\n", applied, current);
      end
    end
    $fclose(file);

    $display("recorded_cycles = %0d", codes.size() * hold);
    $finish;
  end

endmodule
