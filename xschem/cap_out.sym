v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=hg dir=in}
L 4 -100 40 -80 40 {}
T {hg} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=hg_n dir=in}
L 4 -100 60 -80 60 {}
T {hg_n} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcm_out dir=in}
L 4 -100 80 -80 80 {}
T {vcm_out} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=inout}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
