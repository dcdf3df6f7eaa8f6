# Servo: reset with a level-shifted integrating node

## What failed
A T-switch across C_int forces each output to the level of its integrating node during reset. With the integrating nodes about 0.2 V above vcm_out, the output common-mode loop then drags the integrating nodes down, and after release the pseudo-resistors saturate in common mode for tens of seconds.

## Fix
Reset clears the differential charge instead:
- an hv PMOS T-switch joins each integrating node to the middle node, which is the reference follower output at the integrating nodes' own level, so the open switches see only the follower mismatch;
- the two first-stage outputs are joined, so the output stages get no differential drive;
- hpp and hpn are joined through a transmission gate, while the output common-mode loop holds them at vcm_out.

Both C_int then hold vcm_out minus the reference level, which is the state with no differential output.
