* Hand-written: dac4 with OUTP and OUTN exchanged, which the static bench must refuse
.subckt dac4 D3 D2 D1 D0 CLK IREF OUTN OUTP VLOAD VDD VSS
R1 OUTP VLOAD 50
R2 OUTN VLOAD 50
.ends
