* probe_narrow: an inverter with 480 nm NMOS fingers, whose gate pad lies over a strip

.subckt probe_narrow A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=1.44u l=0.13u ng=2
.ends probe_narrow
