# CMFB output mirror ratio and common-mode error

The CMFB's sense pairs are degenerated for a wide linear range, so their transconductance is small. A mismatch between the current the OTA's common-mode sinks need and the current the CMFB delivers at balance shows as a common-mode error. The common-mode transconductance a side is roughly the common-mode sink current divided by the linear range, whatever the CMFB's own current, so only less degeneration or a better tracking ratio reduces the error.

The first cut had the vcmfb diode at one sixth of a common-mode sink and the degeneration at W 0.15 µm, L 100 µm. The chopped transient (high gain) left the common mode +11 mV off vcm_out at tt, +48 mV at slow_cold and -23 mV at fast_hot.

With the regulated cascode the OTA's own currents track well (tops 0.46 µA, pair 3.95 to 3.97 µA, fixed sinks 3.58 to 3.63 µA across corners), and the fixed sinks are now W 24.8 µm so that the common-mode sinks need about 0.8 µA. We tried three degenerations (schematic, operating point, high gain):

| degeneration | tt | slow_cold | fast_hot | low-gain common mode at tt, 0.4 V peak differential |
|---|---|---|---|---|
| W 0.3 µm, L 50 µm, sinks W 24 µm | +23 mV | +44 mV | +3 mV | not run |
| W 0.6 µm, L 25 µm | +3 mV | +16 mV | -12 mV | -40 mV |
| W 0.3 µm, L 50 µm | +1 mV | +19 mV | -20 mV | -21 mV |

The strongly degenerated pair leaves the largest static error, and the lightly degenerated one lets the common mode move with a large differential signal, because one sense pair runs out of range at the tone's peaks. We keep W 0.3 µm, L 50 µm. The cure for both is a ratio that tracks: the vcmfb diode runs at 0.3 V drain while the common-mode sinks sit at 0.2 V.

In the chopped transients (schematic, ideal bench choppers) the common mode sits -1 mV off vcm_out at tt, +23 mV at slow_cold and -23 mV at fast_hot in high gain with a small tone. With the low-gain tone of 0.4 V peak differential it moves to -21 mV, +32 mV and -47 mV. Both exceed the ±20 mV we aim for at the outer corners.

The degenerated sense pairs described here have since been replaced by plain pairs, because they ran out of range at the low-gain tone's peaks (see the note on CMFB sense range).
