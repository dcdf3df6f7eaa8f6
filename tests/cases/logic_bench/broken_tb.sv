module chop_ctrl_tb;
  chop_ctrl dut ()

  initial $finish;
endmodule
