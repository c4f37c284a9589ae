* Resistor body check: extracted netlist with both bodies on VSS
.subckt probe A B VDD VSS
X1 a b VSS rppd l=22.7u w=0.5u
X2 a b VSS rppd l=22.7u w=0.5u
.ends
