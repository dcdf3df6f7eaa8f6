v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=c1 dir=in}
L 4 -100 40 -80 40 {}
T {c1} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=c1_n dir=in}
L 4 -100 60 -80 60 {}
T {c1_n} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=c2 dir=in}
L 4 -100 80 -80 80 {}
T {c2} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=c2_n dir=in}
L 4 -100 100 -80 100 {}
T {c2_n} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ap dir=inout}
L 4 80 0 100 0 {}
T {ap} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=an dir=inout}
L 4 80 20 100 20 {}
T {an} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=bp dir=inout}
L 4 80 40 100 40 {}
T {bp} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=bn dir=inout}
L 4 80 60 100 60 {}
T {bn} 75 54 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
