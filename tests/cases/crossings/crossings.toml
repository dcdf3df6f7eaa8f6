kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["servo"]
schematic = "build/xschem/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.1
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.3
temp = 70
res = "bcs"
cap = "wcs"
hbt = "bcs"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "servo_leak"
deck = "benches/servo_leak.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "loop_pm"
figure = "stability.loop_pm_deg"
min = 60.0
unit = "deg"
at = {hg = [0, 1]}

[[spec]]
name = "servo_leak"
figure = "servo_leak.leak_fa"
max = 100.0
unit = "fA"

[[spec]]
name = "startup"
figure = "startup.iref_ua"
min = 0.1
unit = "uA"
stretch = true
