# Channel model: OTA noise measured behind 1 F

## Failure
The first cut of the model bench measured the OTA's noise as the OTA testbench does, with each input driven through 1 F, and referred it to the channel input by the noise gain Ctot/Cin. The OTA's devices after the demodulator then gave 0.251 µVrms at tt and 0.346 µVrms at fast_hot, where the held-chopper estimate of the whole channel gives 0.294 and 0.464 for the same groups. The model's total was 7.5 % under the estimate at fast_hot, close to the 10 % of the model_noise row.

## Cause
Behind 1 F the OTA inputs are AC grounds, so noise currents into vip and vin never reach the output. In the channel the inputs see only the array's capacitors, and those currents count as 1/(2πf·Cin) at the input. The off reset switches and their buffer (the ota_bias group) carry most of them, and their leakage grows with temperature, so the gap was widest at fast_hot.

## Fix
The OTA noise deck now drives each input through Cin and loads it with the array's other capacitors (Cfb, Cfb_lg, Chp and the wiring at vip, read from the netlist). Its densities are referred to the channel input directly and hold both the voltage and the current noise, so the model no longer multiplies them by the noise gain. The back-end share now reads 0.294 µVrms at tt and 0.464 at fast_hot, and the model's total is 1.2 % and 1.7 % from the estimate.
