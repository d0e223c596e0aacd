* Hand-written: dac4 with the static bench's ports around a subcircuit that does not exist, so ngspice fails
.subckt dac4 D3 D2 D1 D0 CLK IREF OUTP OUTN VLOAD VDD VSS
X1 OUTP OUTN VLOAD no_such_cell
.ends
