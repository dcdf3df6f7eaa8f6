.subckt unit a b vdd vss
XC1 a b cap_cmim w=10e-6 l=10e-6 m=1
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XR1 a b rppd w=0.5e-6 l=9e-6 m=1 b=0
XR2 a b vss rhigh w=0.5e-6 l=9e-6 m=1 b=2
.ends
.subckt top a b vdd vss
x1 a b vdd vss unit
x2 b a
+ vdd vss unit
xlogic a b vdd vss logic
.ends
