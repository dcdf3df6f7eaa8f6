# CMRR samples: offset and drift after the servo search

## What we measured
Each cmrr_hg sample runs two 0.5 ms searches with the tones off. The first starts the servo outputs at zero and reads the output mean over its second half (odc), and each search moves the start by odc over the servo's gain Chp/Cfb (40). The first odc divided by the high gain of 100, and the final start hp_v times Chp/Cin (0.4), were taken at first for the sample's input-referred offset. The section on its origin below shows that they mostly read the servo's own input pair, through the way the bench starts the servo. Three fixed-seed samples at tt (`signoff sim signoff/phachop.toml cmrr_hg --corner tt --samples 3`, build/tt13, servo with its first stage biased in the operating point):

| sample | first odc | input-referred | hp_v | hp_v · Chp/Cin | output offset, drift after the search (1 to 2.5 ms) | cmrr_db |
|---|---|---|---|---|---|---|
| 1 | −112 mV | −1.12 mV | 2.96 mV | 1.18 mV | 0.45 mV, 0.022 V/s | 97.3 |
| 2 | −4.0 mV | −0.04 mV | 0.11 mV | 0.04 mV | −0.07 mV, 0.031 V/s | 95.8 |
| 3 | −152 mV | −1.52 mV | 3.99 mV | 1.60 mV | 8.2 mV, −0.158 V/s | 103.3 |

The ten samples of the sign-off run print hp_v in their logs (build/signoff/phachop).

## Where the drift came from
Before the servo's first-stage fix (servo-first-stage-cm-slew.md) the operating point left that stage off, and it woke 1 to 3 ms into every run. The searches then read an output that had not settled, and the measured window drifted by several hundred millivolts or jumped rail to rail. That is the unsettled start of the earlier review: it was common to every sample because it was in the servo's bias, not in any one sample's offset. With the stage biased from the start, the output after the search drifts by 0.02 to 0.16 V/s, which the tone fit takes out with its linear term.

## Where the offset comes from
The offset that the first search reads is the servo's, not the chopped path's. The draw of the servo's input pair (XM1P, XM1N) alone gives back both samples that we took apart to within 4 %, and in those two samples every other MOS of the channel together moves the first odc by 1.3 mV at the output or less. The pair's offset reaches the output this strongly because of the way the bench starts the servo, as described below.

All figures in this section come from the schematics with the extracted chopper, as the sign-off run simulated them: every run uses the cells file of the sign-off run's cmrr_hg sample 1 (build/signoff/phachop/spec/cmrr_hg/tt_sample_1/cells.spice, copied to build/offset/cells.spice), at tt, 1.2 V and 27 °C.

### Spread of the samples
The ten samples of the sign-off run (`signoff run signoff/phachop.toml`, build/signoff/phachop) read a first odc of −151.9 to +323.6 mV, with a standard deviation of 128 mV, or 1.28 mV at the input. Their hp_v has a standard deviation of 3.38 mV, which is 1.35 mV at the input. Sample 7 carries most of that. Its draw of the servo pair's threshold difference is +197.8 µV, 2.8 sigma, and without it the other nine samples have an rms first odc of 74 mV.

### Per-device budget
We stepped one device of each matched group in the kit's two MOS mismatch parameters, delvto and factuo, with everything else at the kit's typical models (`mos_tt` without mismatch), and reran the first search of cmrr_hg. Each step is the largest power of ten at or below that device's own sigma. The sigma is the kit's coefficient over sqrt(m W L) in µm, read from the mismatch parameters of the kit's ngspice model library (sg13g2_lv_nmos_delvto_mm 3.9 mV µm, lv_pmos 2.2, hv_nmos 7.0, hv_pmos 4.5; factuo 0.5, 0.33, 0.5 and 0.4 % µm), as the kit's `mos_tt_mismatch` section draws them. The kit also draws w and l with an absolute sigma of 2 to 4 nm; we count those as a current-factor error dw/W and dl/L and add them to factuo's sigma. A capacitor unit's sigma is 1 % over sqrt(W L), the kit's cap_cmim draw, which is 0.12 % for our 8.11 µm unit; we stepped one side's Cin, Cfb and Chp by 1 % with a parallel capacitor.

- Each group's share is the stepped device's sensitivity times its sigma, times the square root of the number of devices in the group, over the high gain of 100. The partners are taken to have the same sensitivity in magnitude. That holds by symmetry for the pairs, and it is an assumption for the chopper fingers and dummies and for the servo's pseudo-resistor strings, none of which matters.
- The unstepped channel reads a first odc of −13.7 µV.
- One step, CH_fb's PMOS finger x13 at factuo +0.1 %, lost the operating point ("Transient op failed, timestep too small"). The script then took it at −0.1 %, which ran.
- Below about 0.1 µV at the input a step moved odc by less than 1 µV, which is about the resolution of the transient at reltol 1e-3. Those rows only say that the group does not matter.

Run: `python3 scripts/offset_budget.py steps --cells build/offset/cells.spice --out build/offset/steps -j 2`, then `python3 scripts/offset_budget.py report build/offset/steps/steps.json` (116 first searches of about 28 s each, two at a time).

| group | stepped device, W/L (µm) | n | sigma Vt (mV) | odc per Vt (mV/mV) | sigma beta (%) | odc per beta (mV/%) | sigma at the input (µV) |
|---|---|---|---|---|---|---|---|
| servo input pair | xservo.xm1p, 1000/20 | 2 | 0.0495 | 436 | 0.0154 | −156 | 307 |
| servo loads | xservo.xm2xa, 160/160 | 2 | 0.0281 | −122 | 0.00364 | 156 | 49.1 |
| booster mirrors | xota.xmnc_boost_mir_p, 4/40 | 2 | 0.308 | −2.44 | 0.108 | 1.13 | 10.8 |
| booster diodes | xota.xmnc_boost_dio_p, 4/40 | 2 | 0.308 | 2.4 | 0.108 | −1.1 | 10.6 |
| servo class-AB CM sinks | xservo.xmcswb, 1/4 | 2 | 1.95 | −0.259 | 0.474 | 0.0955 | 7.17 |
| booster references | xota.xmnc_boost_ref_p, 40/10 | 2 | 0.11 | −3.32 | 0.0278 | 1.11 | 5.18 |
| booster inputs | xota.xmnc_boost_in_p, 40/10 | 2 | 0.11 | 3.31 | 0.0278 | −1.11 | 5.17 |
| OTA tops | xota.xmtop_p, 54/60 | 2 | 0.0387 | −8.7 | 0.00998 | 6.3 | 4.84 |
| servo class-AB diodes | xservo.xmndwb, 1/4 | 2 | 1.95 | −0.169 | 0.474 | 0.064 | 4.67 |
| servo class-AB inverters | xservo.xmpiwb, 1/2 | 2 | 1.56 | 0.178 | 0.474 | −0.0691 | 3.94 |
| servo class-AB CM sources | xservo.xmciwb, 1/4 | 2 | 1.1 | 0.205 | 0.436 | −0.0879 | 3.23 |
| servo output NMOS | xservo.xmonhpp, 4/4 | 2 | 0.975 | 0.181 | 0.168 | −0.0681 | 2.5 |
| servo output PMOS | xservo.xmophpp, 4/2 | 2 | 0.778 | −0.147 | 0.183 | 0.06 | 1.63 |
| OTA PMOS cascodes | xota.xmpc_p, 12/4 | 2 | 0.318 | −0.239 | 0.0767 | 0.113 | 1.08 |
| booster tails | xota.xmnc_boost_tail_p, 1.8/10 | 2 | 0.519 | 0.0403 | 0.236 | −0.0273 | 0.309 |
| OTA NMOS cascodes | xota.xmnc_p, 12/4 | 2 | 0.563 | 0.0383 | 0.0939 | −0.0109 | 0.305 |
| OTA demodulator, d1 | xota.xmdem_1a, 2/0.25 | 2 | 5.52 | −0.000433 | 1.09 | 0.00414 | 0.072 |
| OTA demodulator, d2 | xota.xmdem_2a, 2/0.25 | 2 | 5.52 | 0.000363 | 1.09 | −0.00397 | 0.0672 |
| OTA input pair | xota.xmpair_p, 640/1 | 2 | 0.178 | 0.0199 | 0.3 | −0.00694 | 0.0581 |
| CH_fb NMOS fingers | xchfb.x1, 1.5/0.3 | 8 | 5.81 | 0.000273 | 1.03 | −2.48e-05 | 0.0448 |
| CH_fb NMOS dummies | xchfb.x2, 1.5/0.3 | 4 | 5.81 | 0.000345 | 1.03 | 2.7e-05 | 0.0401 |
| CH_in PMOS fingers | xchin.x13, 3/0.3 | 8 | 2.32 | 0.000505 | 0.764 | 0.000147 | 0.0333 |
| CH_in PMOS dummies | xchin.x4, 3/0.3 | 4 | 2.32 | −0.000494 | 0.764 | 0.00155 | 0.0329 |
| CH_fb PMOS dummies | xchfb.x4, 3/0.3 | 4 | 2.32 | 0.000659 | 0.764 | 0.000222 | 0.0308 |
| CH_in NMOS fingers | xchin.x1, 1.5/0.3 | 8 | 5.81 | −0.000183 | 1.03 | −2.55e-05 | 0.0302 |
| CH_in NMOS dummies | xchin.x2, 1.5/0.3 | 4 | 5.81 | −0.00024 | 1.03 | 0.000175 | 0.0281 |
| OTA sinks | xota.xmsink_a, 21.5/20 | 2 | 0.188 | −0.01 | 0.0321 | 0.0129 | 0.0273 |
| CH_fb PMOS fingers | xchfb.x13, 3/0.3 | 8 | 2.32 | −0.00029 | 0.764 | −0.000457 | 0.0214 |
| servo follower sources | xservo.xmpsp, 0.3/30 | 3 | 0.733 | 0.00123 | 1.34 | −0.000185 | 0.0161 |
| CMFB tails | xcmfb.xmtp, 0.6/10 | 2 | 1.59 | 0.000631 | 0.698 | −0.000767 | 0.0161 |
| OTA CM sinks | xota.xmsink_cma, 16.3/20 | 2 | 0.216 | −0.00492 | 0.0383 | 0.00747 | 0.0156 |
| CMFB sense pair | xcmfb.xmsp, 0.15/40 | 2 | 1.59 | 0.000101 | 2.67 | 0.00029 | 0.0112 |
| CH_hp PMOS dummies | xchhp.x4, 3/0.3 | 4 | 2.32 | −0.000132 | 0.764 | 0.000372 | 0.00837 |
| servo CM pair | xservo.xmc1, 0.5/1 | 2 | 5.52 | 7.86e-05 | 1.09 | −0.000122 | 0.00641 |
| servo CM sense, middle side | xservo.xmsbhpp, 0.5/1 | 2 | 3.11 | 0.000105 | 0.948 | 0.000306 | 0.00618 |
| servo gate diodes | xservo.xmdgp, 96/5 | 3 | 0.205 | 0.000369 | 0.0628 | 0.00554 | 0.00617 |
| CH_hp NMOS dummies | xchhp.x2, 1.5/0.3 | 4 | 5.81 | −4.84e-05 | 1.03 | 1.72e-05 | 0.00564 |
| servo gate sinks | xservo.xmnsp, 0.3/40 | 3 | 1.13 | −0.00016 | 1.34 | 0.000163 | 0.00491 |
| OTA pseudo-resistors | xota.xmpr_p6, 0.3/40 | 12 | 2.02 | 6.14e-05 | 1.01 | 1.45e-05 | 0.00433 |
| servo reset T-switch | xservo.xms1p, 1/0.45 | 2 | 6.71 | 3.22e-05 | 0.943 | 0.000215 | 0.00419 |
| servo pseudo-resistors | xservo.xmrap0, 0.15/40 | 24 | 1.84 | 2.6e-05 | 2.01 | 3.05e-05 | 0.0038 |
| servo CM sense, output side | xservo.xmsahpp, 0.5/1 | 2 | 3.11 | 8.63e-05 | 0.948 | 8e-06 | 0.0038 |
| servo followers | xservo.xmsfp, 60/5 | 3 | 0.127 | 0.000103 | 0.0448 | 0.00456 | 0.00355 |
| CMFB reference pair | xcmfb.xmrp, 0.15/40 | 2 | 1.59 | −5.05e-05 | 2.67 | 8.46e-05 | 0.0034 |
| CH_hp PMOS fingers | xchhp.x13, 3/0.3 | 8 | 2.32 | 3.3e-06 | 0.764 | 0.000154 | 0.00333 |
| servo first-stage CM sense | xservo.xmka, 2/2 | 2 | 1.95 | 0.000115 | 0.335 | −0.000175 | 0.00327 |
| CH_hp NMOS fingers | xchhp.x1, 1.5/0.3 | 8 | 5.81 | −1.24e-05 | 1.03 | 5.01e-05 | 0.00251 |
| Cfb units | one side's 1 unit | 2 | | | 0.123 | 0.17 µV/fF | 0.0003 |
| Cin units | one side's 100 units | 2 | | | 0.0123 | 0.0006 µV/fF | 0.00001 |
| Chp units | one side's 40 units | 2 | | | 0.0195 | 0.0009 µV/fF | 0.00001 |
| root-sum-square | | | | | | | 312 |

The sum is 0.31 mV at the input, a quarter of the samples' 1.28 mV, and the servo's input pair alone is 0.307 mV of it. Everything outside the servo adds up to 17.5 µV, led by the boosters of the NMOS cascodes and the OTA's tops. The OTA's input pair gives 0.06 µV. Its kit sigma is 0.178 mV a device, 0.25 mV for the pair, and each millivolt of it moves the first odc by 0.02 mV, where an unchopped channel would move it by 100 mV.

### The servo pair is not linear here
The servo pair's row above is taken at a 10 µV step. Stepping XM1P alone over a wider range (the script's steps on one device at a time, build/offset/curve) gave

| XM1P step (µV) | 10 | 20 | 50 | 100 | 200 | 300 |
|---|---|---|---|---|---|---|
| first odc (mV) | 4.35 | 8.98 | 26.9 | 82.5 | 331 | 728 |
| odc per step (mV/mV) | 436 | 450 | 539 | 825 | 1,656 | 2,428 |

and the same values within 1 % with the opposite sign for steps of −10, −50 and −200 µV. We integrated this curve, interpolated as a power law between the points, over a normal draw of the pair's threshold difference with the kit's sigma of 70 µV. That gives an rms first odc of 71 mV, 0.71 mV at the input, from the servo pair alone. This is close to the nine samples without sample 7 (74 mV) and about 60 % of all ten (124 mV). Ten samples, one of them with a 2.8-sigma draw, cannot tell these apart more finely.

### Held draws of two samples
A sample's draws can be read from its own deck. We reran the sign-off decks of samples 1 and 7 with their control section replaced by prints of every MOS instance's delvto, factuo, w and l, followed by the first search (`python3 scripts/offset_budget.py draws --cells build/signoff/phachop/spec/cmrr_hg/tt_sample_N/cells.spice --deck build/signoff/phachop/spec/cmrr_hg/tt_sample_N/run.sp --out build/offset/sampleN`). Both gave the sign-off run's first odc to the last printed digit, −111.838 and +323.624 mV, so the draws are the sign-off run's own. We then set chosen devices of the typical channel to these draws and left everything else typical (`python3 scripts/offset_budget.py held --cells build/offset/cells.spice --draws build/offset/sampleN/draws.json --out build/offset/heldN all=x servo=xservo. servo_pair=xservo.xm1p.,xservo.xm1n. not_servo=xota.,xcmfb.,xchin.,xchfb.,xchhp.,xbias.,xcaps.,xcout.`). The passive draws (MIM units, rppd, rhigh) are not held.

| devices at their draw | sample 1, first odc (mV) | sample 7, first odc (mV) |
|---|---|---|
| all, the sign-off sample | −111.8 | +323.6 |
| every MOS | −113.7 | +325.7 |
| the servo's MOS | −118.8 | +327.0 |
| the servo pair, XM1P and XM1N | −116.2 | +325.0 |
| every MOS outside the servo | −1.27 | +0.21 |

The servo pair's threshold differences are −125.3 µV in sample 1 and +197.8 µV in sample 7, and the curve above puts them at −130 and +324 mV. This is a decomposition of two samples by held draws, not of all ten.

### Why the servo pair counts so much
The bench's aids hold the servo's integrating nodes at l1r and its outputs at hpset around vmid through 1 kΩ switches, but they leave its first-stage outputs xa and xb free. In the operating point the first stage therefore amplifies its own offset open loop, and the class-AB output stage pushes against the aids' switches. With XM1P stepped by 0.1 mV (build/offset/mech/p100.sp, the budget deck with the servo's nodes saved), xa − xb was 126 mV and hp was already 1.7 mV when the aids opened. hp then swung to 15 mV within 5 µs and settled at 2.2 mV after about 50 µs, and the first odc read 82.5 mV, 40 times hp.

The reset holds xa and xb together through MSXP. With a switch across them that opens with the aids (build/offset/mech/p100r.sp), xa − xb started at 1 µV, hp settled at 0.13 mV, and odc read 4.75 mV, which is 47.5 mV/mV. At a 10 µV step it was 46.3 mV/mV, so that start is linear. hp has to move 1.29 times the step to move the integrating nodes by the step, because C_int shares its charge with the nodes' own capacitance.

So most of what the first search measures, and what hp_v cancels, is the bench's start state: the servo's own offset of about 50 µV, raised by its first stage's open-loop gain before the aids open. We have not run the channel through a reset release with mismatch, so the channel's own start offset is not measured yet.

### The budget with the reset's start
We ran the whole budget again with xa and xb held together until the aids open (`python3 scripts/offset_budget.py steps --first-stage-held --cells build/offset/cells.spice --out build/offset/steps_reset -j 2`, then `python3 scripts/offset_budget.py report build/offset/steps_reset/steps.json`). This is the bench's start with the reset's switch added, not a reset release of the channel.

| group | odc per Vt (mV/mV) | sigma at the input (µV) |
|---|---|---|
| servo input pair | 47.7 | 33.6 |
| booster mirrors | −2.44 | 10.8 |
| booster diodes | 2.40 | 10.6 |
| servo class-AB CM sinks | −0.259 | 7.17 |
| servo loads | −13.4 | 5.41 |
| every other group | as in the table above, within 2 % | 11.5 together |
| root-sum-square | | 39.6 |

The servo pair's gain of 47.7 mV/mV at the 10 µV step matches the 47.5 mV/mV at 0.1 mV above. Three steps lost the operating point in this run and were taken at the opposite sign: the servo's pseudo-resistor XMRAP0 at delvto −1 mV, the booster tail at factuo −0.1 % and CH_in's finger x1 at factuo −1 %.

Held draws with the same start (`held --first-stage-held`, build/offset/held1_reset and held7_reset) read −5.95 mV with every MOS at its draw and −5.75 mV with the servo pair alone in sample 1, and +8.88 and +9.47 mV in sample 7, which is −59 and +89 µV at the input.

### Against the architecture's budget
- The OTA pair's budget holds with a wide margin. The hv pair's kit sigma is 0.25 mV for the pair against the 0.7 mV planned for the lv pair, and the chopping leaves 0.06 µV of it at the input.
- The chopped path outside the servo adds up to 17.5 µV at the input in both budgets. The held draws of samples 1 and 7 agree (−12.7 and +2.1 µV).
- The servo's input pair has no line in the architecture's budget, and it sets the samples' spread. With the bench's start it gives about 0.7 mV rms at the input, nonlinearly. With the reset's start it gives 34 µV, still the largest share.
- After the servo has settled, its own input offset should shift the output by about its own size, 70 µV rms, which is 0.7 µV at the input. We have not simulated this.

Two changes would make the cmrr_hg search read the channel's own start: hold xa and xb together in the aids as the reset does, or run the operating point with the servo in reset and release it with the aids.

### Running it again
The deck `benches/offset_budget.sp` runs in a folder that holds `cells.spice`, a `corner.inc` with the kit's libraries, the options and vdd, and a `.spiceinit` that loads the kit's OSDI models and puts the repository on ngspice's sourcepath. There, `ngspice -b <repository>/benches/offset_budget.sp` prints the unstepped first odc. `scripts/offset_budget.py` writes those files and the decks of each command. Its steps command fails when a step's transient stops and the opposite step stops too, when a log lacks a step or reads back another value than it set, and when the unstepped offset differs between batches. The steps run takes about 30 minutes, two transients at a time.

## Railed starts and sample 6
In the clean-clone CI run of 0ebc017, five of the ten samples started with the output on a rail (a first odc of ±0.9 to ±1.1 V), against −152 to +324 mV when this note was first written. Two searches of odc over 40 could not bring such a sample back, so sample 2 read 70.7 dB and sample 6 52.7 dB with gains of 37.1 and 26.5 dB, and sample 1 lost its start ("timestep too small"). That run reported the row as an error and not as these two misses.

- The start's pseudo-transient now ramps its sources over 100 µs, which gives sample 1 its start.
- A railed search run moves the servo start by a whole linear range (1.2 V over 40), and the search runs until the mean is within 50 mV, four runs at most. Each run ends in a reset. Without it the measured runs of samples 4 and 5 followed a search run directly, started from another point and read 34.0 and 42.7 dB of gain (build/coord/cmrr10d).
- A start with the OTA's inputs and outputs both held balanced, instead of the loop closed through the outputs, railed seven of the ten samples (build/coord/cmrr10c) and was dropped.

With the search (build/coord/cmrr10e, seeds 1 to 10 at tt) nine samples read 93.8 to 110.4 dB. Sample 6 reads 69.6 dB with 38.5 dB of gain, after its search ended 31 mV from zero with hp_v = 75.7 mV, the largest of the ten. In a copy of its run with the quiet run's output printed (build/coord/s6), the output's mean is −19 mV and its 40 kHz ripple spans −125 to +82 mV, against 2.7 to 12.9 mV in sample 9 (build/coord/s9). Its common-mode response is a 200 Hz tone of 1.4 mV for the 50 mV common-mode input, with 1.6 mVpp of ripple residue, so the miss is a baseband conversion and not a fit of the ripple. Why this sample's chopped offset is so large, and how the common mode converts through it, is not found yet; cmrr_hg stands in signoff/pending.
