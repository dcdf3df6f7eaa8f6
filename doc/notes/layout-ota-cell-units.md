# Device cells read back at the wrong scale

The first OTA layout failed LVS with vdd and ib shorted. The script reads each generated device cell back from its saved `.mag` file to find the gate and diffusion contacts, and it took every file to be in 5 nm units. Magic saves a cell in 10 nm units and writes a `magscale 1 2` line only when the geometry needs 5 nm, so most strips were placed at half their true offset. The L = 10 µm tail then lay over the left trunks and its source and gate shapes met the ib wiring.

The script now reads the magscale line of each file and scales by it. The contact lists are also checked against the number of columns and gates given for the strip, so a misread cell stops the script.
