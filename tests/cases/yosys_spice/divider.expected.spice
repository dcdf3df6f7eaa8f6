.subckt divider vdd vss clk q q_n
Xabc_12_inv vss q n5 vdd inv_x
Xout_inv vss q q_n vdd inv_x
Xspare_reg spare_1_0__0 spare_1_0__1 clk vss vdd vdd vss dff_r
Xstate_reg q state_reg_QB_open clk n5 reset_hold vdd vss dff_r
Xtie reset_hold vdd vss tie_hi
.ends
