* AND2 study schematic

.subckt and2 A A_N B B_N SLEEP_N VRFN VRFP Y Y_N VDD VSS params: wu=1.92u wl=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* upper pair, A
XMA Y_N A UP VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMAN Y A_N UP VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}

* lower pair, B
XMB UP B TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}
XMBN Y B_N TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}

* dummy on Y_N
* Its gate sits at VSS, so it only copies the drain that XMBN puts on Y.
XMBD Y_N VSS TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends and2
