# CMRR bench: the common-mode gain depended on the fit window

## Failure
cmrr_hg ran the differential tone first and the common-mode tone from 2.5 ms, and fitted the common-mode gain over 3 to 4.5 ms with an offset and a linear drift beside the tone. Refitting the waves of the clean-clone CI run on the drawn core (samples 1, 5 and 9 at tt) over neighbouring windows moved the common-mode gain from −28 to −72 dB:

| window (ms) | sample 1 | sample 5 | sample 9 |
|---|---|---|---|
| 3 to 4.5, as signed off | −59.0 | −57.5 | −57.7 |
| 2.75 to 4.25 | −32.9 | −32.3 | −32.0 |
| 3 to 4 | −45.8 | −45.2 | −46.8 |
| 3.25 to 4.5 | −65.5 | −71.7 | −70.8 |

With the common-mode tone first (0 to 2.5 ms) the spread was still −40 to −69 dB for sample 1.

## Cause
The common-mode output is a tone of about 15 µV at the output. It rides on the start's settling, which has a tail of some hundreds of microvolts that bends over milliseconds (the differential tone's end, or the servo's start). A window of less than half a tone period cannot tell a bent tail from part of a sine once the fit has an offset and a drift of its own, so the fit took the tail for tone.

## Fix
- The bench runs each sample twice after its servo search: the differential tone alone, then the same run with the common-mode tone added. Both runs start from the same state and hold the same settling and the same differential tone, so their difference, on a common 0.5 µs grid (ngspice's linearize), is the common-mode response alone.
- sine_fit fits that difference with sine and cosine only (`--bare`), and the reference with its offset and drift as before. The differential gain comes from the first run.
- On the drawn core (`signoff sim signoff/phachop.toml cmrr_hg --corner tt --samples 2`, build/cpu/cmrr) the common-mode gain now moves by about 1 dB over the same kind of window changes (sample 1: −68.5 to −69.9 dB, sample 2: −70.1 to −71.3 dB), and the CMRR of the two samples reads 108.9 and 110.3 dB, against 98.3 and 93.2 dB from the signed-off windows before.
