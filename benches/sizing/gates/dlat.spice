* D latch study schematic

.subckt dlat D D_N GATE GATE_N SLEEP_N VRFN VRFP Q Q_N VDD VSS params: wu=1.92u wl=1.92u units=1

* loads
XMLQ Q VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLQN Q_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* data pair
XMD Q_N D DT VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMDN Q D_N DT VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}

* hold pair, cross-coupled
XMH Q_N Q HT VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}
XMHN Q Q_N HT VSS sg13_lv_nmos w={wu} l=0.13u ng={ceil(wu/0.96u - 0.01)}

* gate pair, transparent while GATE = 1
XMG DT GATE TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}
XMGN HT GATE_N TAIL VSS sg13_lv_nmos w={wl} l=0.13u ng={ceil(wl/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends dlat
