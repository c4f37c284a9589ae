* probe_crowded: a long NMOS gate whose pad centre lies 70 nm from a PMOS strip

.subckt probe_crowded A B Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.96u l=0.5u ng=1
XMP Y B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1
.ends probe_crowded
