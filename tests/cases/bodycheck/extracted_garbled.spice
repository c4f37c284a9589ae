* Resistor body check: extracted netlist cut off inside its subckt
.subckt probe A B VDD VSS
X1 a b VDD rppd l=22.7u w=0.5u
X2 a b VSS rppd l=
