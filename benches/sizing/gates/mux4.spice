* MUX4 study schematic

.subckt mux4 A0 A0_N A1 A1_N A2 A2_N A3 A3_N S0 S0_N S1 S1_N SLEEP_N VRFN VRFP Y Y_N VDD VSS
+ params: wt=1.92u wm=1.92u wb=1.92u units=1

* loads
XMLY Y VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w={units*1.44u} l=0.3u ng={units*2}

* data pairs
XMA3 Y_N A3 H1 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA3N Y A3_N H1 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA2 Y_N A2 H0 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA2N Y A2_N H0 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA1 Y_N A1 L1 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA1N Y A1_N L1 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA0 Y_N A0 L0 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}
XMA0N Y A0_N L0 VSS sg13_lv_nmos w={wt} l=0.13u ng={ceil(wt/0.96u - 0.01)}

* S0 pairs
XMS0H H1 S0 HI VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMS0HN H0 S0_N HI VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMS0L L1 S0 LO VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}
XMS0LN L0 S0_N LO VSS sg13_lv_nmos w={wm} l=0.13u ng={ceil(wm/0.96u - 0.01)}

* S1 pair
XMS1 HI S1 TAIL VSS sg13_lv_nmos w={wb} l=0.13u ng={ceil(wb/0.96u - 0.01)}
XMS1N LO S1_N TAIL VSS sg13_lv_nmos w={wb} l=0.13u ng={ceil(wb/0.96u - 0.01)}

* tail and footer
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w={units*1.92u} l=1.3u ng={units*2}
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w={units*1.92u} l=0.13u ng={units*2}
.ends mux4
