* LOGIC DRIVERS
* Output resistance of chop_ctrl's drive cells (sg13g2_buf_8 and inv_8 on
* c1 to c2_n, inv_2 and buf_2 on the rest), from the liberty's delay slope.
* They are noiseless, so .noise gives the channel's own noise.
rc1 c1_drv c1 500 noisy=0
rc1n c1_n_drv c1_n 500 noisy=0
rc2 c2_drv c2 500 noisy=0
rc2n c2_n_drv c2_n 500 noisy=0
rd1 d1_drv d1 2k noisy=0
rd2 d2_drv d2 2k noisy=0
rrst rst_drv rst 2k noisy=0
rhgq hg_q_drv hg_q 2k noisy=0
rhgqn hg_qn_drv hg_qn 2k noisy=0
