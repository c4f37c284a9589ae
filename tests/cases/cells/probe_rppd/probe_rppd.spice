* probe_rppd: an inverter into an rppd in each band

.subckt probe_rppd A Y VDD VSS
XMN M A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XMP M A VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
XR1 M Y VSS rppd w=0.5u l=0.5u
XR2 Y VDD VDD rppd w=0.5u l=1u
.ends probe_rppd
