* MAJ3 study schematic

.subckt maj3 A A_N B B_N C C_N SLEEP_N VRFN VRFP Y Y_N VDD VSS params: wt=1.92u wm=1.92u wb=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* top pair, A decides while B and C differ
XMA Y_N A MID VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMAN Y A_N MID VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}

* middle pairs, B with C = 1 and with C = 0
XMB1 Y_N B C1 VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMBN1 MID B_N C1 VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMB0 MID B C0 VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMBN0 Y B_N C0 VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}

* bottom pair, C
XMC C1 C TAIL VSS sg13_lv_nmos w={wb} l=0.13u ng={ceil(wb/0.96u - 0.01)}
XMCN C0 C_N TAIL VSS sg13_lv_nmos w={wb} l=0.13u ng={ceil(wb/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends maj3
