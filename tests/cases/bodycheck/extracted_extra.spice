* Resistor body check: extracted netlist with a third resistor
.subckt probe A B VDD VSS
X1 a b VDD rppd l=22.7u w=0.5u
X2 a b VSS rppd l=22.7u w=0.5u
X3 a VDD VDD rppd l=2u w=0.5u
.ends
