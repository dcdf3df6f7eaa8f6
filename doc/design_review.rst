Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part
in it worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the
longest run) and reported only faults they could show. A second reading of the
plan added case C1. The table keeps each fault, its fix and the run of this
repository that covers it. Benches are named as in ``signoff/phachop.toml``.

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
