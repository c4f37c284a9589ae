* mcml_buf_1 schematic

* Y = A while SLEEP is 0; SLEEP parks Y and Y_N at VDD.
.subckt mcml_buf_1 A A_N SLEEP VRFN VRFP Y Y_N VDD VSS

* loads, triode, gate at VRFP
XMLY Y VRFP VDD VDD sg13_lv_pmos w=1.44u l=0.3u ng=2
XMLYN Y_N VRFP VDD VDD sg13_lv_pmos w=1.44u l=0.3u ng=2

* input pair; a finger of 0.96 um is the most that keeps pSD.j to both pSD edges
XMA Y_N A TAIL VSS sg13_lv_nmos w=3.84u l=0.13u ng=4
XMAN Y A_N TAIL VSS sg13_lv_nmos w=3.84u l=0.13u ng=4

* tail source, gate at VRFN
XMT TAIL VRFN FOOT VSS sg13_lv_nmos w=1.92u l=1.3u ng=2

* footer, opened by SLEEP
XMF FOOT SLEEP_N VSS VSS sg13_lv_nmos w=1.92u l=0.13u ng=2

* sleep inverter
XMSN SLEEP_N SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP SLEEP_N SLEEP VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
.ends mcml_buf_1
