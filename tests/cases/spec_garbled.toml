# dac10 spoilt: an unclosed string and a broken table header
name = "dac10"
kit = "sky130A
[dac
bits = = 10
update_rate_msps = 50.0
