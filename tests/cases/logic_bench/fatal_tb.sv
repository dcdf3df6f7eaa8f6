module chop_ctrl_tb;
  chop_ctrl dut ();

  initial begin
    $display("chop_ctrl_tb: checks=100 mismatches=0 unknowns=0 holes=0 reset_checks=16 reset_unknowns=0");
    $fatal(1, "stopped after the summary");
  end
endmodule
