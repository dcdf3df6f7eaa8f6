v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 210 100 210 {}
L 4 -100 -10 -100 210 {}
L 4 100 -10 100 210 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=rst dir=in}
L 7 -120 50 -100 50 {}
T {rst} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=outp dir=in}
L 7 -120 70 -100 70 {}
T {outp} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=outn dir=in}
L 7 -120 90 -100 90 {}
T {outn} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=hpp dir=out}
L 7 -120 110 -100 110 {}
T {hpp} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=hpn dir=out}
L 7 -120 130 -100 130 {}
T {hpn} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vcm_out dir=in}
L 7 -120 150 -100 150 {}
T {vcm_out} -95 144 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=vmid dir=in}
L 7 -120 170 -100 170 {}
T {vmid} -95 164 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=ib dir=inout}
L 7 -120 190 -100 190 {}
T {ib} -95 184 0 0 0.2 0.2 {}
T {@symname} -40 215 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
