# CLOCK
# ph1 clocks both synchronisers at the 40 kHz chopping rate.
create_clock -name ph1 -period 25000 [get_ports ph1]

# BOUNDARY
# Inputs come from the on-chip clock generator and control logic. The
# chopper switches put 0.5 pF of gates and 50 fF of wire on c1 to c2_n.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.55 [get_ports {c1 c1_n c2 c2_n}]
set_load 0.05 [get_ports {d1 d2 hg_q hg_qn rst}]

# PHASE DRIVERS
# Each phase output follows ph1 or ph2 through one cell. A 20 ns bound, a
# fifth of the 100 ns non-overlap gap, keeps c1 and c2 apart.
set_max_delay 20 -from [get_ports {ph1 ph2}] -to [get_ports {c1 c1_n c2 c2_n d1 d2}]

# ASYNCHRONOUS INPUTS
# hg and rst_n change at any time and enter only the synchronisers, so they
# keep a loose bound and no hold or removal check.
set_max_delay 20 -ignore_clock_latency -from [get_ports {hg rst_n}]
set_false_path -hold -from [get_ports {hg rst_n}]

# SYNCHRONISED OUTPUTS
# hg_q, hg_qn and rst must settle within phase 1 of the cycle in which they
# change, half a period after the ph1 edge.
set_output_delay -max 12500 -clock ph1 [get_ports {hg_q hg_qn rst}]
