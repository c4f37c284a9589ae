* Resistor body check: extracted netlist with a resistor written without its body
.subckt probe A B VDD VSS
X1 a b rppd l=22.7u w=0.5u
X2 a b VSS rppd l=22.7u w=0.5u
.ends
