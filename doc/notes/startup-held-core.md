# Start-up bench: restart from a held core

## What failed
The startup_held bench brought the supply down to 0.2 V for 50 µs and back over 100 µs. A core that restarts on the slow ramp passes that test whether or not the start-up circuit works, and the current at the dip was printed but never checked. The bench therefore did not show that the injector starts a core that sits dead at full supply.

## Fix
The supply now comes up in 1 µs and stays up. Two bench devices (lv, 1/0.13 µm) hold the beta multiplier's mirror nodes in the zero-current state from t = 0: one pulls nb to vss, the other pulls pb to vdd, which overpowers the injector (MSI) on pb. The start-up's sense node sy is left free, so the sense branch sees the dead core as it would without the bench. Both devices are turned off over 1 µs at 100 µs. Their gate charge pushes nb down and pb up, away from a start, and their leakage afterwards works against the start as well.

The bench reads the current of every branch of the core (MN1, MN2, MP3 and MP4) 0.5 µs before the release, and the supply at the same instant. If a branch carries 1 nA or more, the core was not dead and iref_held_ua is left unprinted, so the row fails. Otherwise iref_held_ua is the current of MN2 200 µs after the release, and start_us the time from the release until it passes 0.1 µA.

## Results
startup_held with the chopper, the capacitor array and the OTA from their extracted layouts and the other cells from their schematics (`signoff sim signoff/phachop.toml startup_held`, build/loops_work/held3):

| corner | largest branch current before the release | start after the release | core current 200 µs after the release |
|---|---|---|---|
| tt | 0.0045 nA | 4.2 µs | 0.251 µA |
| slow_cold | 0.00016 nA | 14.4 µs | 0.208 µA |
| fast_hot | 0.18 nA | 1.3 µs | 0.318 µA |

Two copies of the deck check that the bench can fail (build/loops_work/heldcopies_run):

- With the hold kept on, the core stays dead and the bench prints 2.1e-6, 5.3e-8 and 1.4e-4 µA at tt, slow_cold and fast_hot, against the row's 0.1 µA.
- With no hold, the core starts on the supply ramp and carries 208 to 323 nA before the release, so the bench prints no figure.
