// Error feedback gives NTF (1 - z^-1)^2. The tone runs 331 cycles in 65536
// samples (404 kHz at 80 MHz), coherent and inside fs/64. Its amplitude is
// AMPLITUDE levels (-6 dBFS of the 4 levels of full scale) unless a testbench
// sets amplitude at time zero.

module modulator #(
  parameter int  PERIOD = 65536,
  parameter int  CYCLES = 331,
  parameter real CENTRE = 4.0,
  parameter real AMPLITUDE = 2.0
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] level
);

  localparam real TWO_PI = 6.283185307179586;

  int  phase;
  real error_1;
  real error_2;
  real amplitude = AMPLITUDE;

  function automatic int quantize(real value);
    real rounded;
    rounded = $floor(value + 0.5);
    if (rounded < 0.0)
      return 0;
    if (rounded > 8.0)
      return 8;
    return $rtoi(rounded);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase   <= 0;
      error_1 <= 0.0;
      error_2 <= 0.0;
      level   <= 4'd4;
    end else begin
      real input_value;
      real wanted;
      int  chosen;

      // phase wraps exactly so the tone stays coherent
      input_value = CENTRE + amplitude * $sin(TWO_PI * CYCLES * phase / PERIOD);
      wanted = input_value - 2.0 * error_1 + error_2;
      chosen = quantize(wanted);

      level   <= 4'(chosen);
      error_2 <= error_1;
      error_1 <= $itor(chosen) - wanted;
      phase   <= (phase == PERIOD - 1) ? 0 : phase + 1;
    end
  end

endmodule
