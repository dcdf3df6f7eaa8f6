module chop_ctrl_tb;
  chop_ctrl dut ();

  initial begin
    $display("coverage: short_reset=0");
    $finish;
  end
endmodule
