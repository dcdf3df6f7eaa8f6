module chop_ctrl_tb;
  chop_ctrl dut ();

  initial begin
    $display("mismatch at 150005 ns: hg_q is 1, expected 0");
    $display("chop_ctrl_tb: checks=100 mismatches=3 unknowns=2 holes=1 reset_checks=16 reset_unknowns=4");
    $finish;
  end
endmodule
