# Servo: supply current after power-up

## Failure
The power bench, started from a 0 V supply with no aid, read 114 µW over 1 to 1.25 ms against 17.1 µW once settled. Supply windows of 0.2 ms at tt in high gain (power deck run to 3 ms, rst_n released at 65 µs):

| window (ms) | supply power (µW) |
|---|---|
| 0.2 to 0.8 | 165 |
| 0.8 to 1.0 | 164 |
| 1.0 to 1.2 | 139 |
| 1.2 to 1.4 | 17.0 |
| 1.4 to 3.0 | 17.1 |

With each block on its own supply source (a copy of the deck on the servo before its charge-path resistor, reset released at 0.6 ms), the servo drew 125 µA over 0.3 to 0.4 ms and 1.5 µA over 1.3 to 1.4 ms. Every other block was at its settled current. The excess ends near 1.15 ms after the ramp whether rst_n is released at 65 µs or at 0.6 ms.

## What the runs show
vmid has settled to 0.600 V by 0.2 ms. The servo's outputs, tied together in reset and equal after it, sit at 0.755 V, 0.155 V above vmid, until about 1.0 ms, and fall to 0.603 V by 1.4 ms. The servo's output common-mode loop holds its outputs away from vmid for about 1 ms after the supply comes up, and its class-AB stage conducts about 125 µA meanwhile.

## Fix
None yet. The power bench measures after 1.5 ms and checks that the supply current has settled (two windows of 10 chopper periods within 1 %). The start-up of the servo's output common-mode loop stands in signoff/pending as servo_power_up_current.
