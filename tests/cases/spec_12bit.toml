# A 12-bit 2 mA DAC split 7 + 5, whose 0.49 uA unit sits so deep in weak inversion that no unit reaches its sigma
name = "dac12"
kit = "sky130A"
process = "../../process/sky130_g5v0d10v5.json"

[dac]
bits = 12
update_rate_msps = 50.0
full_scale_ma = 2.0
full_scale_tolerance_pct = 10.0
load_ohm = 50.0
load_pf = 1.0
load_mismatch_pct = 2.0

[segmentation]
binary_bits = 5

[error]
inl_lsb = 1.0
dnl_lsb = 0.5
impedance_lsb = 0.01
gradient_inl_lsb = 0.04
gradient_dnl_lsb = 0.02
carry_dnl_lsb = 0.07

[yield]
samples = 40
target = 0.95

[driver]
high_drop_v = 0.1

[bias]
iref_ua = 5.0
iref_share_pct = 5.0
mismatch_share_pct = 2.0

[devices]
source = "nfet_g5v0d10v5"
switch = "nfet_g5v0d10v5"
