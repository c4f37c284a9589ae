* probe_comb: a four-finger NMOS over a four-finger tail, for the comb hints; its drains need a comb to route

.subckt probe_comb A B Y VDD VSS
XMN Y A M VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XMT M B VSS VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
.ends probe_comb
