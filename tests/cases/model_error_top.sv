module model_error_top;
  initial begin
    $error("model_error_top: an error that leaves the exit status at 0");
    $finish;
  end
endmodule
