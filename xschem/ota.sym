v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vip dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vin dir=in}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
B 5 -102.5 87.5 -97.5 92.5 {name=vcmfb dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=d1 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=d2 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=ib dir=inout}
B 5 -102.5 167.5 -97.5 172.5 {name=vcm_in dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=rst dir=in}
L 4 -80 -10 80 -10 {}
L 4 -80 210 80 210 {}
L 4 -80 -10 -80 210 {}
L 4 80 -10 80 210 {}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {vip} -75 44 0 0 0.15 0.15 {}
L 4 -100 70 -80 70 {}
T {vin} -75 64 0 0 0.15 0.15 {}
L 4 100 10 80 10 {}
T {outp} 75 4 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
T {outn} 75 24 0 1 0.15 0.15 {}
L 4 -100 90 -80 90 {}
T {vcmfb} -75 84 0 0 0.15 0.15 {}
L 4 -100 110 -80 110 {}
T {d1} -75 104 0 0 0.15 0.15 {}
L 4 -100 130 -80 130 {}
T {d2} -75 124 0 0 0.15 0.15 {}
L 4 -100 150 -80 150 {}
T {ib} -75 144 0 0 0.15 0.15 {}
L 4 -100 170 -80 170 {}
T {vcm_in} -75 164 0 0 0.15 0.15 {}
L 4 -100 190 -80 190 {}
T {rst} -75 184 0 0 0.15 0.15 {}
T {@symname} -40 215 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
