# Cout_hg as a MOS capacitor

We tried a 10 µm by 10 µm lv NMOS with its gate as the plate for Cout_hg, source, drain and bulk on vss, and read its capacitance and conductance from a 1 kHz .ac at gate levels from 0.2 to 0.9 V (schematic, device alone).

| corner | C at 0.2 V | C at 0.6 V | C at 0.9 V | gate conductance at 0.9 V |
|---|---|---|---|---|
| slow_cold | 0.44 pF | 1.14 pF | 1.20 pF | 10 nS |
| tt | 0.69 pF | 1.18 pF | 1.24 pF | 47 nS |
| fast_hot | 0.88 pF | 1.22 pF | 1.28 pF | 240 nS |

Two things rule it out. The capacitance drops by up to a factor of 2.7 at the low end of the output swing, so the high-gain bandwidth would follow the output level. The thin oxide also tunnels: scaled to 35 pF (about 29 of these devices) the gate conductance reaches about 1.4 µS at tt and 7 µS at fast_hot, which loads the OTA output far more than the loop's β·gm of about 0.6 µS in the high-gain range.

Cout_hg is MIM in the first cut, like Cout_lg. This costs about 46,700 µm² of MIM for the two sides. A thick-oxide MOS capacitor held in strong inversion remains the option for the area.
