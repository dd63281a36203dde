module model_width_top;
  logic [7:0] wide;
  logic [3:0] narrow;
  initial begin
    wide = 8'hff;
    narrow = wide;
    $display("narrow = %0d", narrow);
    $finish;
  end
endmodule
