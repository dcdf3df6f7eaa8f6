* phachop low-gain THD, 40 mVpp differential at 1 kHz
.include netlist/channel.spice
.include benches/lib/electrodes.inc
.include benches/lib/oploop_core.inc
.include benches/lib/phases.inc

* STIMULUS
* The tone is switched by toneon, so that two runs from one start differ by
* the tone alone.
vsig vsig vtone dc 0
btone vtone 0 v = v(toneon)*20m*sin(6.283185307*1k*time)
vtoneon toneon 0 0
vcmsig vcmsig 0 0
vhgq hg_q_drv 0 0
vhgqn hg_qn_drv 0 {vdd}

.param hpset = 0

xdut vdd vss inp inn outp outn outp outn outp outn vcmfb vcmfb
+ c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst channel_core

.control
* A 2 ms pseudo-transient settles the nanoampere reference nodes wherever
* the true operating point fails.
optran 1 1 1 1u 2m 0
save v(outp) v(outn)

* QUIET RUN
* The start's settling is not periodic, and over the last period a drift of
* 1 mV puts about -64 dB into the harmonics, so fourier reads the
* difference of the runs with and without the tone.
tran 0.5u 1.55m 0 0.5u
let vo = v(outp) - v(outn)
linearize vo
set quiet_plot = "$curplot"

* TONE RUN
alter vtoneon dc = 1
tran 0.5u 1.55m 0 0.5u
let vo = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
set tone_plot = "$curplot"
linearize vo
let dvo = vo - {$quiet_plot}.vo

* HARMONICS 2 TO 9 OF THE LAST PERIOD
* The 40 kHz ripple is harmonic 40, outside the ten that fourier reports.
set fourgridsize=4000
fourier 1k dvo
let thd_db = 20*log10(thd11/100)
echo "thd_db = $&thd_db"

* COMMON MODE AT THE TONE'S PEAKS
setplot $tone_plot
meas tran tmax max_at vo from=0.55m to=1.55m
meas tran tmin min_at vo from=0.55m to=1.55m
meas tran cmavg avg vc from=0.55m to=1.55m
meas tran cmhi find vc at=$&tmax
meas tran cmlo find vc at=$&tmin
let cm_err_mv = 1000*max(abs(cmhi - cmavg), abs(cmlo - cmavg))
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
