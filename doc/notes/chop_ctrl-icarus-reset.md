# Reset of the kit's flop models in Icarus

In an Icarus run of chop_ctrl with the kit's Verilog cell models, rst, hg_q and hg_qn stayed unknown while rst_n was held low, when rst_n was set to 0 by its declaration. The flops are user-defined primitives and only react to an event on RESET_B, and an initial value in the declaration makes none.

A testbench must drive rst_n low from an `initial` statement (an event from x to 0). With that, rst = 1, hg_q = 1 and hg_qn = 0 from the start of reset.
