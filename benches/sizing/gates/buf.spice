* buffer study schematic

.subckt buf A A_N SLEEP_N VRFN VRFP Y Y_N VDD VSS params: wp=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* input pair
XMA Y_N A TAIL VSS sg13_lv_nmos w={wp} l=0.13u ng={ceil(wp/0.96u - 0.01)}
XMAN Y A_N TAIL VSS sg13_lv_nmos w={wp} l=0.13u ng={ceil(wp/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends buf
