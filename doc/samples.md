# Mismatch samples of thd_lg and servo_hg

The sign-off runs mismatch only in cmrr_hg. We ran a few fixed-seed samples of the THD and servo benches once, outside CI, at tt, on the schematic with the chopper extracted (2026-12-22):

    signoff sim signoff/phachop.toml thd_lg --corner tt --samples 3
    signoff sim signoff/phachop.toml servo_hg --corner tt --samples 2 --at vos=-0.3,0.3

## thd_lg

| run | thd_db (limit −60) | cm_err_mv |
|---|---|---|
| typical | −61.98 | 3.0 |
| sample 1 | −61.20 | 7.0 |
| sample 2 | −63.53 | 5.1 |
| sample 3 | −65.14 | 6.3 |

## servo_hg

| run | vos | gain_shift_db (limit 1) | vg_step_mv (limit 30) | servo_margin_mv (limit 25) |
|---|---|---|---|---|
| typical | +0.3 V | 0.006 | 8.5 | 70.8 |
| typical | −0.3 V | no value: timestep too small at 0.788 ms of the reference run without offset (8.6 mV and 70.8 mV printed before) | | |
| sample 1 | +0.3 V | 0.229 | 9.5 | 74.4 |
| sample 1 | −0.3 V | no value: timestep too small at 2.238 ms of the reference run without offset (8.2 mV and 75.4 mV printed before) | | |
| sample 2 | +0.3 V | 0.196 | 9.0 | 56.7 |
| sample 2 | −0.3 V | 0.268 | 9.9 | 61.4 |

Every value that was printed meets its limit. The stops are the same edge failure as in the sign-off (doc/notes/servo-offset-bench-timestep.md), here in the deck's last run, at vos = 0 after the offset run, and signoff voids the whole run on it.
