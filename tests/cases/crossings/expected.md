# Crossings of the ranges

We ran each block's shortest bench once at the crossings of the specification's ranges, with `make -f crossings/crossings.mk crossings` started 2025-01-01 00:00 UTC. The benches were servo_leak, stability, startup, through `signoff sim crossings/crossings.toml` at each corner below on two cores. Every block is simulated from its schematic. This record is made outside CI by a make target, and it is no sign-off.

## Corners

| corner | process | vdd (V) | temp (°C) | res, cap, hbt |
|---|---|---|---|---|
| slow | ss | 1.1 | 0 | wcs |
| fast | ff | 1.3 | 70 | bcs, wcs, bcs |

## Figures

A value marked ✗ misses its limit. A cell without a value gives the first error of its run, whose log is in build/crossings/CORNER/spec/BENCH. The netlist column is signoff's word for the run: a bench of the whole channel reads schematic even where one of its blocks is extracted.

| figure | limit | unit | netlist | slow | fast |
|---|---|---|---|---|---|
| loop_pm hg=0 | ≥ 60 | deg | schematic | 70.25 | 80 |
| loop_pm hg=1 | ≥ 60 | deg | schematic | ✗ 55.5 | no value: Transient op failed, timestep too small |
| servo_leak | ≤ 100 | fA | schematic | 30.12 | ✗ 150.5 |
| startup (stretch) | ≥ 0.1 | uA | schematic | no value: doAnalyses: TRAN:  Timestep too small; time = 2.5e-07, timestep = 1.25e-18: trouble with node "inp", tran simulation(s) aborted | 0.2 |

4 cells miss their limit or hold no value.
