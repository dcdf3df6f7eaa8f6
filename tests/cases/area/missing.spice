.subckt top a b
x1 a b nothing
.ends
