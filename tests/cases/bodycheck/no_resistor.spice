* Resistor body check: schematic without a kit resistor
.subckt probe A B VDD VSS
M1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends probe
