# The OTA bench's DC loop hid a broken pair

The OTA bench closes a unity differential loop from the outputs to the inputs through 1e18 H inductors, so that the open-loop OTA has a balanced operating point. We removed half of Mpair_p's fingers from the extracted netlist to see whether the noise row would catch it. It did not: the loop supplied a 29 mV input offset and balanced the outputs, and the noise at 40 kHz read 22.5 nV/√Hz at tt and 27.5 at fast_hot on that layout, both under the 35 nV/√Hz limit.

The bench now takes the input offset and the output common-mode error from the operating point, and prints the noise figure only if the offset is under 2.1 mV, three times the pair's 0.7 mV budget, and the common mode is within 20 mV of vcm_out. The drawn OTA needs less than 0.001 µV. A pair with missing fingers, a missing sink, a pair drain on the wrong folding node or crossed demodulator phases now leave the row without a figure, so it fails.
