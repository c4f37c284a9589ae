* Resistor body check: extracted netlist that lost one resistor
.subckt probe A B VDD VSS
X1 a b VDD rppd l=22.7u w=0.5u
.ends
