# CMFB: sense pairs running out of range

## What failed

With the low-gain THD tone (0.38 V peak differential, 0.19 V a side) the output common mode fell at the tone's peaks: 52 mV under vcm_out at tt, and up to 82 mV at fast_hot, in the chopped low-gain bench. A DC sweep of the CMFB alone (cmfb_dc deck, both outputs moved apart around vcm_out) showed the cause. The degenerated sense pairs are fully steered at 0.2 V a side, so the CMFB's common-mode gain falls to 12 % (tt) and 7 % (slow_cold) of its balanced value, and the loop can no longer hold the common mode there. The triode degeneration also moves with the pair's source level, which adds an even-order error.

## Fix

Each sense pair is now a plain pair of lv NMOS at W 0.15 µm, L 40 µm (overdrive near 0.2 V), with one 80 nA tail. The transfer of a plain pair is odd, so the two pairs cancel their even error. In the same DC sweep the common-mode shift at 0.2 V a side is now -3 mV (slow_cold) and -4 mV (fast_hot), with 60 % and 80 % of the balanced gain left. Longer devices or more tail current widened the range at tt but took the tail out of saturation at slow_cold, where vcm_out is 0.58 V and the tail node sits near 0.12 V.

The common-mode sinks in the OTA now carry 1.7 µA a side (about a third of the sink current) so that errors of the fixed currents are small against the part the CMFB controls.

## Results

Chopped low-gain bench (ideal bench switches, schematic), 1 kHz tone of 0.38 V peak differential:

| corner | CM mean - vcm_out | CM at the tone's peaks - vcm_out |
|---|---|---|
| tt | -0.3 mV | -2.2 mV |
| slow_cold | +24 mV | +25 mV |
| fast_hot | -27 mV | -30 mV |

The swing no longer moves the common mode, but a static error of about ±25 mV remains at the outer corners. Its source is the CMFB's own tail: the tail mirror (L 10 µm) loses about 12 % of its current at slow_cold because its drain sits at 0.12 V, and gains a few percent at fast_hot, while the current the OTA needs from its common-mode sinks varies only ±3 %. A tail that stays saturated at slow_cold without a higher vcm_out is still open. A wider and longer tail at lower density (W 9.6 µm, L 20 µm) made the spread worse in the operating point, and we reverted it.
