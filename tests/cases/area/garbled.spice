.subckt top a b
XC1 a b cap_cmim w=ten l=10e-6 m=1
.ends
