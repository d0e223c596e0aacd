# dac10's limits with the inl row left out
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "dnl"
figure = "static.dnl_lsb"
max = 0.5
unit = "LSB"
samples = 40
corners = ["tt", "ss_hot", "ff_cold"]
about = "worst code, worst of 40 seeded mismatch samples at each corner"

[[spec]]
name = "full_scale"
figure = "static.ifs_ma"
min = 1.8
max = 2.2
unit = "mA"
about = "full-scale output current, 2 mA within 10 percent"

[[spec]]
name = "settling"
figure = "dynamic.settle_ns"
max = 20.0
unit = "ns"
about = "from the latching clock edge until the differential output stays within 0.5 LSB, full-scale steps both ways"

[[spec]]
name = "supply_current"
figure = "dynamic.idd_over_fs_ma"
max = 3.0
unit = "mA"
about = "mean supply current beyond the full-scale current, at 50 MS/s"

[[spec]]
name = "core_area"
figure = "$top.area_um2"
max = 200000
unit = "um2"
about = "bounding box of the DAC core, 0.2 mm2"

[[spec]]
name = "sfdr"
figure = "sine.sfdr_dbc"
min = 60
unit = "dBc"
stretch = true
corners = ["tt"]
about = "coherent 1.9 MHz tone (19 cycles in 500 samples at 50 MS/s), first Nyquist zone"
