* MUX2 study schematic

.subckt mux2 A0 A0_N A1 A1_N S S_N SLEEP_N VRFN VRFP Y Y_N VDD VSS params: wu=1.92u wl=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* data pairs
XMA1 Y_N A1 S1 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA1N Y A1_N S1 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA0 Y_N A0 S0 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMA0N Y A0_N S0 VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}

* select pair
XMS S1 S TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}
XMSN S0 S_N TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends mux2
