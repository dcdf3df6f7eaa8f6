* phachop high-gain bandwidth and input-referred noise, choppers held
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/dcloop_core.inc
.include benches/lib/servo_dc.inc
.include benches/lib/held.inc
.include benches/lib/held_start.inc

* STIMULUS
vsig vsig 0 dc 0 ac 1
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core


.control
ac dec 20 1 1meg
let gdb = db(v(outp) - v(outn))
meas ac g200 find gdb at=200
let target = g200 - 3.0103
meas ac bw_hz when gdb=$&target fall=1
echo "gain_db = $&g200"
echo "bw_hz = $&bw_hz"

noise v(outp,outn) vsig dec 20 1 50k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
