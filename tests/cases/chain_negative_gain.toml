name = "tx_test"
process = "../../process/sky130_g5v0d10v5.json"

[signal]
channel_mhz = 10.0
papr_db = 9.5
transmitter_evm_pct = 3.0
baseband_share = 0.5
image_rejection_dbc = 45.0
filter_droop_db = 0.5
rates_msps = [50.0, 100.0]

[dac]
spec = "../../specs/dac10.toml"
limits = "../../signoff/dac10.limits.toml"
share = 0.4

[[block]]
name = "filter"
gain_db = 0.0
nf_db = 15.0
share = 0.25
error = "ripple"

[[block]]
name = "vga"
gain = -2.0
nf_db = 20.0
share = 0.2
error = "distortion"
[vga]
block = "vga"
step_db = 0.5
backoff_range_db = 9.5
settling_us = 1.0

[trim]
bits = 6
step_pct = 1.0
