* dac4: hand-written stand-in of dac10 for the static bench, with dac10's ports for 4 bits.
* Two unary bits drive three segments of 4 units through a thermometer decoder, and two binary bits drive
* segments of 2 units and 1 unit. Each segment has a latch that is transparent while CLK is high, a driver
* pair, a cascode and a switch pair. The reference is 10 diode-connected units sinking IREF, and the cascode
* gate comes from a poly divider. The loads are the kit's generic poly resistors, about 50 ohm each.

.subckt dac4_inverter A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ends

.subckt dac4_nand A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XNA Y A MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XNB MID B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ends

.subckt dac4_nor A B Y VDD VSS
XPA MID A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XPB Y B MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ends

* latch, transparent while CLK is high, and the driver pair of one segment
.subckt dac4_latch D CLK CLKB SWP SWN VDD VSS
XN D CLK Q VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XP D CLKB Q VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
X1 Q SWN VDD VSS dac4_inverter
X2 SWN SWP VDD VSS dac4_inverter
.ends

.subckt dac4_segment S VCAS SWP SWN OUTP OUTN VSS
XC COM VCAS S VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
XP OUTP SWP COM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XN OUTN SWN COM VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ends

.subckt dac4_unit D VBIAS VSS
XM D VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=5.95
.ends

.subckt dac4 D3 D2 D1 D0 CLK IREF OUTP OUTN VLOAD VDD VSS

* decoder
XT1N D3 D2 T1B VDD VSS dac4_nor
XT1 T1B T1 VDD VSS dac4_inverter
XT3N D3 D2 T3B VDD VSS dac4_nand
XT3 T3B T3 VDD VSS dac4_inverter
XCLK CLK CLKB VDD VSS dac4_inverter

* latches and drivers
XL1 T1 CLK CLKB SWP1 SWN1 VDD VSS dac4_latch
XL2 D3 CLK CLKB SWP2 SWN2 VDD VSS dac4_latch
XL3 T3 CLK CLKB SWP3 SWN3 VDD VSS dac4_latch
XLB1 D1 CLK CLKB SWPB1 SWNB1 VDD VSS dac4_latch
XLB0 D0 CLK CLKB SWPB0 SWNB0 VDD VSS dac4_latch

* bias
XR0 IREF IREF VSS dac4_unit
XR1 IREF IREF VSS dac4_unit
XR2 IREF IREF VSS dac4_unit
XR3 IREF IREF VSS dac4_unit
XR4 IREF IREF VSS dac4_unit
XR5 IREF IREF VSS dac4_unit
XR6 IREF IREF VSS dac4_unit
XR7 IREF IREF VSS dac4_unit
XR8 IREF IREF VSS dac4_unit
XR9 IREF IREF VSS dac4_unit
XRTOP VDD VCAS sky130_fd_pr__res_generic_po w=1 l=320
XRBOTTOM VCAS VSS sky130_fd_pr__res_generic_po w=1 l=680

* unary segments
XS1 S1 VCAS SWP1 SWN1 OUTP OUTN VSS dac4_segment
XU1_0 S1 IREF VSS dac4_unit
XU1_1 S1 IREF VSS dac4_unit
XU1_2 S1 IREF VSS dac4_unit
XU1_3 S1 IREF VSS dac4_unit
XS2 S2 VCAS SWP2 SWN2 OUTP OUTN VSS dac4_segment
XU2_0 S2 IREF VSS dac4_unit
XU2_1 S2 IREF VSS dac4_unit
XU2_2 S2 IREF VSS dac4_unit
XU2_3 S2 IREF VSS dac4_unit
XS3 S3 VCAS SWP3 SWN3 OUTP OUTN VSS dac4_segment
XU3_0 S3 IREF VSS dac4_unit
XU3_1 S3 IREF VSS dac4_unit
XU3_2 S3 IREF VSS dac4_unit
XU3_3 S3 IREF VSS dac4_unit

* binary segments
XSB1 SB1 VCAS SWPB1 SWNB1 OUTP OUTN VSS dac4_segment
XUB1_0 SB1 IREF VSS dac4_unit
XUB1_1 SB1 IREF VSS dac4_unit
XSB0 SB0 VCAS SWPB0 SWNB0 OUTP OUTN VSS dac4_segment
XUB0_0 SB0 IREF VSS dac4_unit

* loads
XLOADP OUTP VLOAD sky130_fd_pr__res_generic_po w=10 l=10.4
XLOADN OUTN VLOAD sky130_fd_pr__res_generic_po w=10 l=10.4
.ends
