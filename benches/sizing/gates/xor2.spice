* XOR2 study schematic

.subckt xor2 A A_N B B_N SLEEP_N VRFN VRFP Y Y_N VDD VSS params: wu=1.92u wl=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* upper pairs, A inverted while B = 1
XMA1 Y A B1 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA1N Y_N A_N B1 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA0 Y_N A B0 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA0N Y A_N B0 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}

* lower pair, B
XMB B1 B TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}
XMBN B0 B_N TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends xor2
