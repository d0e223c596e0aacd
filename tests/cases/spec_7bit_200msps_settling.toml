# A 7-bit 1 mA DAC at 200 MS/s with a settling limit of 1.5 ns, which no split meets
name = "dac7"
kit = "sky130A"
process = "../../process/sky130_g5v0d10v5.json"

[dac]
bits = 7
update_rate_msps = 200.0
settling_ns = 1.5
full_scale_ma = 1.0
full_scale_tolerance_pct = 10.0
load_ohm = 50.0
# Capacitance on each output beyond the block's own, as the dynamic bench puts it
load_pf = 1.0
# Largest difference between the two poly loads, which lets output impedance bend the differential transfer
load_mismatch_pct = 2.0

# Limits of the specification and the systematic shares taken off them; mismatch gets the rest
[error]
inl_lsb = 1.0
dnl_lsb = 0.5
impedance_lsb = 0.01
gradient_inl_lsb = 0.04
gradient_dnl_lsb = 0.02
# Error left at each carry by the binary segments' own cascodes, whose drain voltages differ from the unary
# segments'
carry_dnl_lsb = 0.15

# target is the chance that all of the sign-off Monte Carlo samples pass the INL row, and likewise the DNL row
[yield]
samples = 40
target = 0.95

# Lowest high level of the switch gates, as a drop below VDD, that the driver cell must meet
[driver]
high_drop_v = 0.1

# IREF as the bench supplies it, and the shares of the full-scale tolerance kept for the bias generator's own
# error and for reference mismatch (3 sigma). The mirror ratio and the corners get the rest.
[bias]
iref_ua = 80.0
iref_share_pct = 5.0
mismatch_share_pct = 2.0

[devices]
source = "nfet_g5v0d10v5"
switch = "nfet_g5v0d10v5"
