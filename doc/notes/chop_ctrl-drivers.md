# Output drivers of chop_ctrl

The first synthesis of chop_ctrl with plain assignments joined c1 to ph1 and c2 to ph2 as wires, shared one inverter between c1_n and d2 and another between c2_n and d1, and used the minimum inverter for all of them. A subcircuit cannot alias two ports without an ideal element, and a minimum inverter is too weak for up to 0.5 pF of switch gates.

The RTL now places kit cells as the drive stage, one for each output: buf_8 and inv_8 for c1, c1_n, c2 and c2_n, inv_2 for d1, d2, hg_q and rst, and buf_2 for hg_qn. The netlist converter refuses a module in which two ports share a net.

With 0.5 pF plus 50 fF of wire on each of c1 to c2_n, the synthesised netlist gave at most 0.6 ns (c1, c2) and 1.4 ns (c1_n, c2_n) from 10% to 90% at slow_cold, and c1_n led c1 by 0.3 to 0.5 ns (tt and slow_cold, schematic transient).
