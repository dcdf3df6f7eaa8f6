* phachop offset budget: first output offset of the cmrr_hg search, one device stepped
.include corner.inc
.include cells.spice
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* The cmrr_hg search with its tones off and the servo started at zero.
.param tone = 0
.param hpset = 0
vsig vsig 0 0
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 {vdd}
vhgqn hg_qn_drv 0 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

* CAPACITOR STEPS
* Each adds to one side's Cin, Cfb or Chp, and stays at zero otherwise.
cstep_cin xdut.xp xdut.vip 0
cstep_cfb xdut.fbp xdut.vip 0
cstep_chp xdut.hpcp xdut.vip 0

.control
optran 1 1 1 1u 2m 0
save v(outp) v(outn)

* HELD DRAWS

* STEPS
* Each entry is a device below xdut, or one of the capacitor steps. Its
* parameter is set to the step, the cmrr_hg first search is run, and the
* parameter goes back to its nominal value. Empty lists give the unstepped
* offset only.
set steps = ( )
set param = delvto
set step = 1e-3
set nominal = 0
set caps = ( )
set cap_step = 1e-15

tran 0.25u 0.5m 0 0.25u
let vo = v(outp) - v(outn)
meas tran odc avg vo from=0.25m to=0.5m
echo "odc_base = $&odc"
destroy all

foreach device $steps
  echo "step $device"
  alter @n.xdut.{$device}[$param] = $step
  let readback = @n.xdut.{$device}[$param]
  tran 0.25u 0.5m 0 0.25u
  let vo = v(outp) - v(outn)
  meas tran odc avg vo from=0.25m to=0.5m
  echo "odc $device $param $step $&readback = $&odc"
  alter @n.xdut.{$device}[$param] = $nominal
  destroy all
end

foreach cap $caps
  echo "step $cap"
  alter @{$cap}[capacitance] = $cap_step
  let readback = @{$cap}[capacitance]
  tran 0.25u 0.5m 0 0.25u
  let vo = v(outp) - v(outn)
  meas tran odc avg vo from=0.25m to=0.5m
  echo "odc $cap capacitance $cap_step $&readback = $&odc"
  alter @{$cap}[capacitance] = 0
  destroy all
end
.endc
.end
