* Resistor body check: extracted netlist, ends swapped, in the other order
.subckt probe A B VDD VSS
X2 b a VSS rppd l=22.7u w=0.5u
X1 b a VDD rppd l=22.7u w=0.5u
M1 a b VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 a VSS 1.5f
.ends
