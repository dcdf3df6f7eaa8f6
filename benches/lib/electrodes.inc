* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* ELECTRODES
* vsig is the differential electrode voltage and vcmsig the common-mode
* excursion, both set by the deck. The source resistors are noiseless, so
* .noise gives the channel's own noise.
vcm ecm 0 {vdd/2}
ep sp ecm vsig 0 0.5
en sn ecm vsig 0 -0.5
rsp sp spr 10k noisy=0
rsn sn snr 10k noisy=0
ecp inp spr vcmsig 0 1
ecn inn snr vcmsig 0 1

* LOAD
cloadp outp 0 2p
cloadn outn 0 2p
