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
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vdd dir=inout}
L 7 -120 10 -100 10 {}
T {vdd} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
L 7 -120 30 -100 30 {}
T {vss} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=ib_ota dir=inout}
L 7 -120 50 -100 50 {}
T {ib_ota} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=ib_cmfb dir=inout}
L 7 -120 70 -100 70 {}
T {ib_cmfb} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=ib_servo dir=inout}
L 7 -120 90 -100 90 {}
T {ib_servo} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vcm_in dir=out}
L 7 -120 110 -100 110 {}
T {vcm_in} -95 104 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=vcm_out dir=out}
L 7 -120 130 -100 130 {}
T {vcm_out} -95 124 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=vmid dir=out}
L 7 -120 150 -100 150 {}
T {vmid} -95 144 0 0 0.2 0.2 {}
T {@symname} -40 175 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
