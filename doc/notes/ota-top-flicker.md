# OTA top current sources and baseband flicker

The PMOS tops sit after the demodulator, so their flicker reaches the output at baseband. With the tops at W 13.5 µm and L 10 µm, the noise bench at tt gave 0.49 µVrms (1 Hz to 200 Hz) OTA input-referred for each top, or about 1.1 µVrms at the channel input for the pair of them. That alone exceeds the specification's noise limit.

In strong inversion at a fixed current and W/L, the drain flicker current scales as 1/L. The tops then went to W 40.5 µm and L 30 µm (same W/L, gm/Id 14), which brought each top to about 0.17 µVrms OTA input-referred at tt.

The tops now carry 0.5 µA at W 54 µm, L 60 µm (the sinks carry the difference), which lowers the drain flicker current roughly in proportion to the current and again to 1/L². The noise bench at tt gives 79 nVrms a top, OTA input-referred.

The tops' gate is shared with the L = 10 µm reference and tail, so their ratio depends on the L dependence of the threshold. The CMFB absorbs that error.
