# CMRR samples: offset and drift after the servo search

## What we measured
Each cmrr_hg sample runs two 0.5 ms searches with the tones off. The first starts the servo outputs at zero and reads the output mean over its second half (odc), and each search moves the start by odc over the servo's gain Chp/Cfb (40). The first odc, divided by the high gain of 100, is the sample's input-referred offset as the chopped loop sees it, and the final start hp_v, times Chp/Cin (0.4), says the same from the servo's side. Three fixed-seed samples at tt (`signoff sim signoff/phachop.toml cmrr_hg --corner tt --samples 3`, build/tt13, servo with its first stage biased in the operating point):

| sample | first odc | input-referred | hp_v | hp_v · Chp/Cin | output offset, drift after the search (1 to 2.5 ms) | cmrr_db |
|---|---|---|---|---|---|---|
| 1 | −112 mV | −1.12 mV | 2.96 mV | 1.18 mV | 0.45 mV, 0.022 V/s | 97.3 |
| 2 | −4.0 mV | −0.04 mV | 0.11 mV | 0.04 mV | −0.07 mV, 0.031 V/s | 95.8 |
| 3 | −152 mV | −1.52 mV | 3.99 mV | 1.60 mV | 8.2 mV, −0.158 V/s | 103.3 |

The ten samples of the sign-off run print hp_v in their logs (build/signoff/phachop).

## Where the drift came from
Before the servo's first-stage fix (servo-first-stage-cm-slew.md) the operating point left that stage off, and it woke 1 to 3 ms into every run. The searches then read an output that had not settled, and the measured window drifted by several hundred millivolts or jumped rail to rail. That is the unsettled start of the earlier review: it was common to every sample because it was in the servo's bias, not in any one sample's offset. With the stage biased from the start, the output after the search drifts by 0.02 to 0.16 V/s, which the tone fit takes out with its linear term.

## Where the offset comes from
Not found yet. We split one sample's mismatch by device class on the earlier servo (four times the present sink current), re-running the search with mismatch only in the thin-oxide devices, only in the thick-oxide devices, only in the passives, or only in the transistors. Each gave an input-referred offset of 0.2 µV to 0.9 mV, against 10.9 mV for the whole sample. The class-only runs draw their own random values, since the draws follow the order of the devices, so they are new samples rather than parts of the old one, and the split says nothing about that sample. A decomposition needs each device's own draw held while the others are set to typical, which we have not built.
