* device_specs cases: one subckt per case

* two rppd bodies, one in each band, beside a transistor
.subckt rppd_good A B C VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XR1 A B VSS rppd w=0.5u l=0.5u
XR2 C VDD VDD rppd w=1u l=22.7u
.ends rppd_good

.subckt rppd_no_w A B VSS
XR1 A B VSS rppd l=0.5u
.ends rppd_no_w

.subckt rppd_no_l A B VSS
XR1 A B VSS rppd w=0.5u
.ends rppd_no_l

.subckt rppd_text_w A B VSS
XR1 A B VSS rppd w={W} l=0.5u
.ends rppd_text_w

.subckt rppd_wrong_body A B SUB
XR1 A B SUB rppd w=0.5u l=0.5u
.ends rppd_wrong_body

.subckt rppd_two_nodes A B
XR1 A B rppd w=0.5u l=0.5u
.ends rppd_two_nodes

.subckt rppd_four_nodes A B VDD VSS
XR1 A B VSS VDD rppd w=0.5u l=0.5u
.ends rppd_four_nodes

.subckt rppd_extra A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u m=2
.ends rppd_extra

.subckt other_model A B VSS
XC1 A B cap_cmim w=5u l=5u
.ends other_model

.subckt plain_resistor A B
R1 A B 1k
.ends plain_resistor

.subckt gate_vdd A VDD VSS
XM1 A VDD VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
.ends gate_vdd

.subckt gate_vss A VDD VSS
XM1 A VSS VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends gate_vss
