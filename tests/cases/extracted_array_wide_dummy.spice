* A dummy of another size than the units
* Hand-written in the form of Magic's extracted netlist of a 2 x 2 unit array with one dummy ring
.subckt dac10_unit_array D VBIAS VSS
X0 D VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X1 D VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X2 D VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X3 D VBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=50 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2772 pd=2.34 as=0.2772 ps=2.34 w=0.84 l=6
.ends
