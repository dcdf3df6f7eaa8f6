Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part
in it worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the
longest run) and reported only faults they could show. A second reading of the
plan added case C1, a review of the first landed circuit added R9 to R18,
and a review of the drawn core added R19 to R26.
The table keeps each fault, its fix and the run of this repository that
covers it. Benches are named as in ``signoff/phachop.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Minimum-size transmission gates at slow_cold (ss, 1.1 V, 0 °C) with the
       signal at mid-rail are below threshold on both devices. Ron of 0.2 to
       4 MΩ stops Cin's charge transfer in a 12.5 µs phase, adds about
       1.1 µVrms of noise and turns Ron mismatch into about 64 dB of CMRR.
     - high
     - Every switch is sized for Ron at slow_cold over its whole signal range:
       CH_in at most 5 kΩ over 0.40 to 0.70 V, CH_fb, CH_hp and the range
       switches at most 20 kΩ over 0.25 to 0.85 V, with long-L devices and
       half-size dummies.
     - ``chopper`` (Ron sweep at every corner); ``gain_hg``, ``gain_lg``,
       ``thd_lg``, ``cmrr_hg``
   * - R2
     - The first noise budget missed the sinks ahead of the demodulator, the
       tops' white noise, the servo transconductor's kT/gm noise and the
       source resistors. The total came to 0.96 to 1.10 µVrms against 1.0.
     - high
     - Pair at 4 µA a side and gm/Id of at least 24, tops at 0.75 µA, sinks at
       4.75 µA and low gm/Id, f_HP of 0.5 Hz with C_int of 100 pF a side,
       noiseless source resistors in the noise benches. New budget
       0.80 µVrms at 14.1 µA.
     - ``ac_hg`` (noise_hg and each group's share), ``model`` (not built yet)
   * - R3
     - At ±300 mV of electrode offset every chopper edge swaps Chp between
       servo outputs 0.6 V apart, so 2 to 3 pC a side must arrive within
       about 0.5 µs. A class-A output at 0.3 to 0.5 µA leaves up to 0.19 V on
       the virtual ground and shifts the high gain by 0.6 to 1.9 dB.
     - high
     - Class-AB servo output (at least 4 µA peak, at most 0.3 µA quiescent a
       side) with a 40 pF reservoir a side ahead of CH_hp.
     - ``servo_hg`` (gain shift, virtual-ground step 1 µs after an edge,
       range margin)
   * - R4
     - The integrating node had no leakage budget. A minimum lv switch leaks 1
       to 500 pA at 70 °C and a thin-oxide MOS C_int tunnels, so the channel
       settles at I_leak/gm_s, far outside the output range.
     - high
     - T-switch reset whose middle node is held at the integrator's input
       while open, C_int without a large thin-oxide gate, net node leakage of
       at most 0.1 pA at fast_hot.
     - ``servo_leak`` (node current with 0.3 V across C_int, every corner);
       ``servo_hg`` at fast_hot
   * - R5
     - A reset at t = 0 wipes the servo bench's own initial condition, and
       flops left undefined in the operating point can clear C_int. From zero
       the servo needs 8 to 16 s to settle, which no transient can show.
     - high
     - The servo bench drives the logic's outputs directly with reset released
       from t = 0 and starts C_int at its settled value, found by a short
       search. The datasheet states the recovery time after reset.
     - ``servo_hg``; recovery time from the model (not built yet)
   * - R6
     - A degenerated PMOS CMFB pair needs its tail above the supply at 1.1 V,
       and an NMOS pair's tail collapses at the THD tone's troughs, so the
       common mode compresses where THD is judged.
     - medium
     - NMOS sensing pairs, long L and low threshold, degenerated for ±0.25 V,
       and vcm_out at the centre of the real output window.
     - ``thd_lg`` (THD and the common-mode error at the tone's peaks)
   * - R7
     - About 15,600 chopper periods of transient at 90 to 160 points a period
       would take 37 to 67 minutes of simulation on two cores.
     - medium
     - CI is budgeted in chopper periods (at most 12,000 a run, tmax 0.25 µs),
       one shared settle for both CMRR windows, a seeded servo search, and
       recorded wall times.
     - ``.ci/run`` prints each configuration's wall time; the README records it
   * - R8
     - The capacitor array and the MIM part of Cout alone need 54,000 µm² of
       MIM before spacing, against a budget of 35,000.
     - medium
     - Area budget of 0.13 to 0.15 mm², C_int and Cres in MOS under MIM where
       the device allows, area reported from the drawn core plus an estimate.
     - README area estimate (schematic devices; no block is drawn yet)
   * - C1
     - The .ac, .noise and stability benches have no time axis, so reset can
       never be released in them. Held in reset, C_int is shorted and the
       range is forced to 40 dB, so the noise estimate loses the servo
       transconductor and the low-gain stability rows measure the high-gain
       load. Released with no clock, the flops and the integrator have no
       defined DC point.
     - high
     - These benches drive the logic's outputs directly (reset released,
       range as wanted, choppers and demodulator in phase 1) and hold the
       servo's integrating nodes at their DC point through bench-only 1 PH
       inductors. The noise script fails when the servo's share is missing.
     - ``ac_hg``, ``ac_lg``, ``stability``; ``tests/test_noise_groups.py``
   * - R9
     - The servo gave 0.62 to 0.82 µVrms of the high-gain noise (1.07 µVrms in
       all at fast_hot). A Miller integrator passes its amplifier's input noise
       to its output at unity above f_HP, and CH_hp brings it to the input
       times Chp/Cin, while the integrating pseudo-resistor adds a term in
       f_HP·Chp/C_int.
     - high
     - Chp 40 Cu, f_HP near 0.25 Hz (wider replica diodes for the
       pseudo-resistor gates), C_int 100 pF a side in MIM only. The servo's
       share is the project's own row servo_noise, at most 0.45 µVrms at
       every corner. It reads 0.462 µVrms at tt and 0.573 at fast_hot on the
       drawn core and is recorded as out of reach after three attempts
       (doc/notes/servo-third-cut.md): the integrating conductance and the
       input pair's flicker hold 0.45 µVrms at fast_hot between them.
     - ``ac_hg`` (noise_servo_uvrms) at every corner, row servo_noise;
       ``model`` (not built yet)
   * - R10
     - At 1.1 V the servo outputs had to reach vcm_out ± 0.3 V, past the
       class-AB stage's range, and the virtual-ground step 1 µs after an edge
       was 35 to 42 mV against 30.
     - high
     - The servo's output common mode follows its own reference, vmid (vdd/2
       from a high-resistance divider in the bias block). Cres is 92 pF of
       MIM a side, flat over the swing.
     - ``servo_hg`` at every corner and both signs of vos, with the rows
       servo_vg_step (at most 30 mV) and servo_margin (at least 25 mV);
       the crossings run (``make crossings``)
   * - R11
     - The held-chopper benches tied the servo outputs to the DUT's own
       vcm_out through 1e18 H, so at slow_cold the class-AB stage's DC current
       landed on a diode stack and no operating point was found.
     - high
     - Every bench aid reads its reference through a controlled source (an
       unloaded copy) and never connects to the DUT's reference nodes. The
       servo outputs are tied to each other at DC, so the servo's own
       common-mode loop sets their level, and the held benches find their
       operating point in two passes: a pseudo-transient and a 20 s
       transient with the DC loops also closed through resistors and nothing
       held, then Newton seeded from its end on all 113 named nodes with the
       resistors out (doc/notes/held-op-slow-cold.md). This converges on the
       drawn core at the three corners and the five crossings.
     - ``ac_hg``, ``ac_lg``, ``stability`` at slow_cold; the crossings run
       (doc/crossings.md)
   * - R12
     - thd_lg was −44 dB at slow_cold, because the servo's output common mode
       settled late, inside the THD window, and coupled through Chp into the
       OTA's input.
     - high
     - The servo's common-mode loop holds vmid, and the benches start the
       servo outputs at vmid.
     - ``thd_lg`` at every corner (cm_err_mv printed)
   * - R13
     - One CMRR sample read 53 dB because its output offset was never
       cancelled within the run, and CH_in was about 40% wider than its Ron
       limit needed, so it injected more charge than it had to.
     - high
     - Each sample finds its own servo start in two short seeded runs before
       the measured ones. The common-mode gain is the difference of two runs
       from that start, with and without the common-mode tone, because a fit
       over part of a tone period took the start's settling for tone and
       moved the figure by tens of dB with its window
       (doc/notes/cmrr-common-mode-fit.md). CH_in is NMOS 3 µm and PMOS 6 µm
       at L 0.3 µm, sized to its 5 kΩ limit at slow_cold.
     - ``cmrr_hg``, 10 samples; ``chopper``; the offset origin in
       doc/notes/cmrr-sample-offset.md
   * - R14
     - After reset with ±300 mV of offset the servo is slew-limited by its
       transconductor's saturation current, so recovery takes minutes, not
       the plan's 8 to 16 s.
     - medium
     - The datasheet reports the slew-limited recovery from the model.
     - ``model`` and the datasheet (not built yet)
   * - R15
     - The OTA's input pair is sg13_hv_pmos where the specification names an
       sg13_lv PMOS pair, and this was not written down.
     - medium
     - The departure is stated in the README and in this table, and stands
       in signoff/pending with the two thin-oxide attempts (gate current of
       17 to 108 pA, pseudo-resistors of 0.05 to 1.15 GΩ, an input corner of
       14 to 200 Hz in the held estimate; see doc/notes/ota-gate-leakage.md).
     - signoff/pending (ota_input_pair)
   * - R16
     - The bias start-up was a capacitive kick on the supply ramp with no DC
       path, so a slow ramp or a brown-out could leave the core off.
     - medium
     - A start-up device senses the zero-current state and injects into the
       core until it runs, then draws nothing (doc/notes/bias-start-up-dc-path.md).
     - ``startup`` (1 µs and 1 ms ramps) and ``startup_held`` (brown-out to
       0.2 V, supply back up) at every corner
   * - R17
     - CI ran past 30 minutes on 8 cores, and on a machine twice as slow the
       longest runs passed signoff's 30-minute time-out.
     - high
     - Shorter windows (a least-squares tone fit that also takes out the
       output's offset and drift, ``scripts/sine_fit.py``, over 1 to 2.4 ms),
       tmax 0.5 µs, the logic's transistors only in the channel, power and
       start-up benches whose rows need them, and the longest benches first
       in the configuration. In the clean-clone CI run of f824bbf the longest
       run took 483 s, CI 22.7 minutes on 8 cores, and the benches' runs 125
       CPU-minutes (136 with the faults), against 197 before. The drawn
       OTA is now simulated from its extraction with each device's fingers
       merged, which roughly halves the core benches' time, and the channel
       bench starts in reset with no aid, where that netlist finds its
       operating point (doc/notes/ota-merged-fingers.md). The CPU figures of
       the latest CI run are in the README.
     - ``.ci/run``'s printed wall times; the README's simulation time
   * - R18
     - The servo's MIM units were 129 and 115.5 µm square, over the kit's
       75 µm limit for one MIM device.
     - medium
     - Every MIM capacitor is made of units of at most 74.5 µm square, each
       its own instance.
     - the schematics (largest unit 74.5 µm); DRC once the servo is drawn
   * - R19
     - With electrode offset, each chopper edge moved Chp's plate by the
       servo outputs' difference in nanoseconds, while Cin's opposite charge
       came through the electrode and CH_in in 100 to 160 ns. The virtual
       ground swung by about 0.5 V, the gain fell by up to 0.69 dB at
       slow_cold, and the runs at +0.3 V stopped at tt and fast_hot.
     - high
     - A kit poly resistor (rppd, 28 kΩ) between each servo output node and
       CH_hp makes both charges arrive together
       (doc/notes/servo-charge-path.md). servo_hg prints the peak excursion
       during an edge (about 30 mV), the step 1 µs after it, the output's
       40 kHz ripple and vcm_in's kick, and every corner's run at ±0.3 V
       runs to its end. The resistors add 0.171 µVrms at tt to the servo's
       noise share, which stays over its row (servo_noise, pending), and
       take low-gain THD at slow_cold from −78 to −65 dB, inside its −60 dB
       row (doc/notes/thd-charge-path.md). The output ripple with offset
       (about 40 to 53 mVpp) is printed and has no limit yet.
     - ``servo_hg`` at every corner and both signs; ``make servo-sweep``
       over electrode resistances and unequal sides, outside CI
   * - R20
     - After a supply ramp the OTA inputs' only DC path was the TΩ chains,
       so the pair stayed starved for seconds, and no bench could see it.
     - high
     - hv reset switches tie vip and vin to a buffered copy of vcm_in while
       rst is high. The buffer runs only in reset and, once rst falls, a
       switch ties its node back to vcm_in, so the open switches see no
       voltage (doc/notes/power-up-input-reset.md). The power_up bench
       starts the whole channel from a 0 V supply with no aid and releases
       rst_n 55 µs after the ramp. The channel bench starts in reset with
       no aid, and the power bench from a 0 V supply. The core benches that
       drive the logic's outputs keep their aids, because a start in reset
       failed Newton and stepping at slow_cold (gain_hg). After power-up the
       servo holds its outputs 0.15 V above vmid and draws about 125 µA for
       1.2 ms (doc/notes/servo-power-up-current.md, pending).
       A release during the supply ramp leaves the ramp's charge on the
       OTA inputs and no gain for seconds, so the datasheet's operating
       conditions hold rst_n low until vdd is in range and 55 µs after.
     - ``power_up`` at slow_cold (the project's own row), ``channel``,
       ``power``
   * - R21
     - cmfb_pm was read by one series voltage source between the CMFB's
       diode output (about 1 MΩ) and the sinks' gates (5 to 6 pF), two
       impedances of the same order at the crossover, so the bench dropped
       the pole between them and read 85 to 89°.
     - high
     - Every loop is measured by a double injection (a series voltage and a
       shunt current at the same break, combined as Middlebrook's loop
       gain), and the bench prints the impedance ratio at each crossover
       beside the voltage-only margin. On a resistor-capacitor loop with a
       known answer it agrees within 4·10⁻⁹, and on the common-mode loop
       broken at the sense pair's gates within 0.15°. cmfb_pm reads 50.2 to
       54.0° in low gain and 67.4 to 71.5° in high gain at the three
       corners, and 49.5° at least at the crossings (ss_bcs, low gain), so
       the CMFB was left as it is (doc/notes/stability-cmfb-probe.md).
     - ``stability`` at every corner in both ranges; stability at the five
       crossings, run once outside CI and recorded in the note (not yet in
       doc/crossings.md)
   * - R22
     - The gain rows fitted 0.24 to 0.3 of a tone period with a free offset
       and drift, over which a settling tail of amplitude a moves the fitted
       amplitude by up to 3.8·a at 200 Hz and 6.3·a at 100 Hz.
     - medium
     - Every gain is fitted to the difference of two runs from one start,
       with and without the tone, with no offset or drift terms. The fit
       refuses a window with offset and drift terms unless it spans whole
       tone periods, and its tests hold a tone with a known exponential tail.
     - ``gain_hg``, ``servo_hg``, ``channel``, ``modes``, ``cmrr_hg``;
       ``tests/test_sine_fit.py``
   * - R23
     - servo_margin was a fixed sum at 1.1 V, 25 mV by construction, and
       the servo's output common mode came from a 0.5 × 1 µm pair.
     - medium
     - The margin is taken from an unloaded copy of the servo, run in a deck
       of its own at the same corner, as the settled outputs' distance from
       where the class-AB stage's incremental gain has halved (0.097 to
       0.997 V at slow_cold, margin 65.4 mV there).
       The common-mode pair is 2 × 4 µm, with wider sense diodes so that its
       gate current does not move the level (doc/notes/servo-margin-swing.md).
     - ``servo_hg`` at every corner and both signs; three fixed-seed
       samples at slow_cold in ``make servo-sweep``
   * - R24
     - startup_held brought the supply back on a 100 µs ramp, so a core that
       restarted on the ramp passed, and the dip current was not checked.
     - medium
     - The supply stays up. Bench devices hold the beta multiplier's mirror
       nodes dead from t = 0 and release them at 100 µs, and the bench
       prints no figure unless every core branch is under 1 nA just before
       the release. The largest branch read 0.00016 to 0.18 nA, and the core
       started 1.3 to 14.4 µs after the release (doc/notes/startup-held-core.md).
       A copy with the hold kept on and one with no hold both leave the row
       without a figure.
     - ``startup_held`` at every corner
   * - R25
     - The range flops flipped for half a clock period with their data and
       clock steady (range_glitch).
     - medium
     - Numerical, not a coupling. With the flops' internal nodes saved, a
       0.28 ns step on a ph1 fall put a closed master latch into its other
       stable state before its clock inverter had switched. Bench-only
       pulses put a time-step corner every 0.5 ns across each ph1 edge,
       and the channel bench then runs without a flip at every corner, with
       the reset synchroniser releasing on the edge the logic intends
       (doc/notes/range-glitch.md).
     - ``channel`` at every corner, ``power`` and ``power_up``, the benches
       that run the logic, through ``benches/lib/clock.inc``
   * - R26
     - ph1 and ph2, and in most benches c1 to d2, came straight from ideal
       sources.
     - low
     - The clocks and the reset reach the channel through 2 kΩ, the output
       resistance of a kit x2 driver. Where a bench drives the logic's
       outputs itself, c1 to c2_n go through 500 Ω (the x8 cells that drive
       them in chop_ctrl) and d1, d2, rst and the range lines through 2 kΩ,
       from the liberty's delay slope at typical.
     - every transient bench (``benches/lib/clock.inc``,
       ``benches/lib/phases.inc``, ``benches/lib/drivers.inc``)
