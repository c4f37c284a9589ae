* Resistor body check: schematic with two rppd of the same ends on different bodies
.subckt probe A B VDD VSS
XR1 A B VDD rppd w=0.5u l=22.7u
XR2 A B VSS rppd w=0.5u l=22.7u
M1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends probe
