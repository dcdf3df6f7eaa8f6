# Noise sweep end point

## What failed
The noise script refused the first .noise run because the sweep did not reach 40 kHz.

## Cause
`noise ... dec 20 1 40k` stops at the last point of the decade grid below the stop frequency, 39.8 kHz.

## Fix
The benches sweep to 50 kHz and the script interpolates each density at 40 kHz on the log grid.
