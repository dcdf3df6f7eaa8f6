# Latch-up distance of the OTA's tall NMOS

The reference follower Mnc_boost_fol is one 30 µm finger, as its schematic has it, in the references row. That row's only substrate ties are in its tie row above the gate channel. The kit's KLayout deck passed it, because its LU.b check drops any N+Activ shape that a grown tie touches anywhere, and the upper end of this finger is close to the tie row. Judged part by part, the middle of the finger, (71.37, 73.25) to (74.05, 76.02) µm in the OTA's cell, was 21.4 µm from the nearest tie, against the rule's 20 µm.

Every NMOS strip whose fingers are taller than 10 µm now has a substrate tie up each side, as every PMOS strip has a well tap, and metal1 takes each to the row's vss tie track. The largest distance of any part of N+Activ to a tie in the OTA is now 11.91 µm. `scripts/latchup.py` judges each part of N+Activ on every drawn layout in `make check` (`make latchup`), so a tall finger that the deck passes fails there.
