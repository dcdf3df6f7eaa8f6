* Two made-up cells whose pin orders differ from their port lists in the netlist.
.subckt inv_x VSS A Y VDD
Mp Y A VDD VDD pch w=1u l=0.13u
Mn Y A VSS VSS nch w=1u l=0.13u
.ends

.subckt dff_r Q QB CLK D
+ RB VDD VSS
.ends

.subckt tie_hi HI VDD VSS
.ends
