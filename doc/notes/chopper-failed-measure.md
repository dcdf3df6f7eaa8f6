# Failed measures in the chopper testbench

We checked the chopper testbench with a window outside the sweep (1.40 to 1.70 V). Inside the `.control` block the failed `meas dc` left its result at 0, not at the value set before it, so a worst-case figure built from it would have looked like a perfect switch.

The testbench now sets each result to -1 before its measure, treats any result at or below zero as a failure, prints which path failed, and then prints neither `ron_in_kohm` nor `ron_fb_kohm`, so the row fails for want of a figure.
