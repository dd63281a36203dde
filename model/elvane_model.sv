module elvane_model (
  input  logic       clk,
  input  logic [7:0] sel,
  output real        current,
  output logic [7:0] applied,
  output int         transitions,
  output logic       valid
);

  localparam int ELEMENTS = 8;

  real period_s;
  real load_ohms;
  real current_a [ELEMENTS];
  real q_rise [ELEMENTS];
  real q_fall [ELEMENTS];
  real level_coefficient [ELEMENTS];

  logic       loaded;
  logic       started;
  logic [7:0] previous;
  real        voltage;

  // parameter file
  function automatic bit is_space(byte character);
    // Icarus reads "\r" as a plain r, so the codes are numeric
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // -1 unless the token is a small decimal integer. Icarus 13 crashes in
  // atoi() on an element of a string array, so the digits are read here.
  function automatic int index_value(string token);
    int value;
    if (token.len() == 0 || token.len() > 6)
      return -1;
    value = 0;
    for (int k = 0; k < token.len(); k++) begin
      if (!is_digit(token[k]))
        return -1;
      value = value * 10 + int'(token[k]) - int'("0");
    end
    return value;
  endfunction

  // a plain decimal number with an optional exponent, so nan, inf and hex are refused
  function automatic bit is_number(string token);
    int k;
    int digits;
    k = 0;
    digits = 0;
    if (k < token.len() && (token[k] == "+" || token[k] == "-"))
      k++;
    while (k < token.len() && is_digit(token[k])) begin
      k++;
      digits++;
    end
    if (k < token.len() && token[k] == ".") begin
      k++;
      while (k < token.len() && is_digit(token[k])) begin
        k++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (k < token.len() && (token[k] == "e" || token[k] == "E")) begin
      k++;
      if (k < token.len() && (token[k] == "+" || token[k] == "-"))
        k++;
      digits = 0;
      while (k < token.len() && is_digit(token[k])) begin
        k++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return k == token.len();
  endfunction

  function automatic real number(string token, string path, int line_number);
    if (!is_number(token))
      $fatal(1, "elvane_model: %s line %0d: '%s' is not a number", path, line_number, token);
    return token.atoreal();
  endfunction

  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    string line;
    string tokens [8];
    int    count;
    int    start;
    bit    in_token;
    int    index;
    bit    have_period;
    bit    have_load;
    bit    have_element [ELEMENTS];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "elvane_model: cannot open parameter file '%s'", path);

    line_number = 0;
    have_period = 0;
    have_load = 0;
    for (int i = 0; i < ELEMENTS; i++)
      have_element[i] = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;

      // split on white space
      count = 0;
      in_token = 0;
      start = 0;
      for (int k = 0; k <= line.len(); k++) begin
        if (k == line.len() || is_space(line[k])) begin
          if (in_token) begin
            if (count < 8)
              tokens[count] = line.substr(start, k - 1);
            count++;
          end
          in_token = 0;
        end else if (!in_token) begin
          in_token = 1;
          start = k;
        end
      end

      // Icarus 13 runs past the end of this loop after a continue, so blank
      // lines and comments are skipped with an if
      if (count > 0 && tokens[0][0] != "#") begin
        if (tokens[0] == "period_s") begin
          if (count != 2)
            $fatal(1, "elvane_model: %s line %0d: period_s takes one value", path, line_number);
          if (have_period)
            $fatal(1, "elvane_model: %s line %0d: period_s repeated", path, line_number);
          period_s = number(tokens[1], path, line_number);
          have_period = 1;
        end else if (tokens[0] == "load_ohms") begin
          if (count != 2)
            $fatal(1, "elvane_model: %s line %0d: load_ohms takes one value", path, line_number);
          if (have_load)
            $fatal(1, "elvane_model: %s line %0d: load_ohms repeated", path, line_number);
          load_ohms = number(tokens[1], path, line_number);
          have_load = 1;
        end else if (tokens[0] == "element") begin
          if (count != 6)
            $fatal(1, "elvane_model: %s line %0d: element takes an index and four values", path, line_number);
          index = index_value(tokens[1]);
          if (index < 0 || index >= ELEMENTS)
            $fatal(1, "elvane_model: %s line %0d: element index '%s' is not 0 to %0d",
                   path, line_number, tokens[1], ELEMENTS - 1);
          if (have_element[index])
            $fatal(1, "elvane_model: %s line %0d: element %0d repeated", path, line_number, index);
          current_a[index] = number(tokens[2], path, line_number);
          q_rise[index] = number(tokens[3], path, line_number);
          q_fall[index] = number(tokens[4], path, line_number);
          level_coefficient[index] = number(tokens[5], path, line_number);
          if (!(current_a[index] > 0.0))
            $fatal(1, "elvane_model: %s line %0d: element %0d current is not positive", path, line_number, index);
          have_element[index] = 1;
        end else begin
          $fatal(1, "elvane_model: %s line %0d: unknown keyword '%s'", path, line_number, tokens[0]);
        end
      end
    end
    $fclose(file);

    // completeness
    if (!have_period)
      $fatal(1, "elvane_model: %s has no period_s", path);
    if (!have_load)
      $fatal(1, "elvane_model: %s has no load_ohms", path);
    for (int i = 0; i < ELEMENTS; i++)
      if (!have_element[i])
        $fatal(1, "elvane_model: %s has no element %0d", path, i);
    if (!(period_s > 0.0))
      $fatal(1, "elvane_model: %s: period_s is not positive", path);
    if (!(load_ohms > 0.0))
      $fatal(1, "elvane_model: %s: load_ohms is not positive", path);
    loaded = 1'b1;
  endtask

  initial begin
    string path;

    loaded = 1'b0;
    started = 1'b0;
    current = 0.0;
    applied = '0;
    transitions = 0;
    valid = 1'b0;

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "elvane_model: no +parameters=PATH");
    read_parameters(path);
  end

  function automatic real static_output(logic [7:0] selects);
    real total;
    total = 0.0;
    for (int i = 0; i < ELEMENTS; i++)
      total += (2.0 * selects[i] - 1.0) * current_a[i];
    return total;
  endfunction

  // the latches pass sel while clk is low, so every cycle of the output
  // starts at a falling edge, half a clock after the shaper registers sel
  always @(negedge clk) begin
    if (!loaded || $isunknown(sel)) begin
      // an unknown select carries no defined current, so the model holds and starts again on the next known one
      started <= 1'b0;
      valid <= 1'b0;
    end else begin
      logic [7:0] prior_sel;
      real        prior_voltage;
      real        total;
      int         count;

      // no transition and a static output before the first cycle
      prior_sel = started ? previous : sel;
      prior_voltage = started ? voltage : -load_ohms * static_output(sel);

      total = 0.0;
      count = 0;
      for (int i = 0; i < ELEMENTS; i++) begin
        logic rise;
        logic fall;
        logic toggle;
        real  steered;
        real  charge;

        rise = sel[i] & ~prior_sel[i];
        fall = ~sel[i] & prior_sel[i];
        toggle = rise | fall;

        steered = (2.0 * sel[i] - 1.0) * current_a[i];
        charge = q_rise[i] * rise
               + q_fall[i] * fall
               + level_coefficient[i] * toggle * prior_voltage;
        total += steered + charge / period_s;
        count += toggle;
      end

      // Vp - Vn of this cycle for the next one
      started <= 1'b1;
      previous <= sel;
      voltage <= -load_ohms * total;
      current <= total;
      applied <= sel;
      transitions <= count;
      valid <= 1'b1;
    end
  end

endmodule
