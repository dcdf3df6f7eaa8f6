module chop_ctrl;
endmodule
