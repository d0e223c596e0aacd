* Hand-written: the ports of dac4 on continuation lines, in the order the static bench connects
.subckt dac4 D3 D2 D1 D0
+ CLK IREF OUTP OUTN
+ VLOAD VDD VSS
R1 OUTP VLOAD 50
R2 OUTN VLOAD 50
.ends
