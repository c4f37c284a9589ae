* The cells of bench mcml_buf_1
* Written from cells/*/*.spice for the tests: each device split into its fingers and renamed, inner nets
* in lower case, diffusions of 0.19 um beside each finger, and a few wiring capacitances, in the shape
* of the netlist that sign-off hands over
* mcml_buf_1, from its schematic
.subckt mcml_buf_1 A A_N SLEEP VRFN VRFP Y Y_N VDD VSS
X0 Y VRFP VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X1 VDD VRFP Y VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X2 Y_N VRFP VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X3 VDD VRFP Y_N VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X4 Y_N A tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X5 tail A Y_N VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X6 Y_N A tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X7 tail A Y_N VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X8 Y A_N tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X9 tail A_N Y VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X10 Y A_N tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X11 tail A_N Y VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X12 tail VRFN foot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X13 foot VRFN tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X14 foot sleep_n VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X15 VSS sleep_n foot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X16 sleep_n SLEEP VSS VSS sg13_lv_nmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u pre_layout=0
X17 sleep_n SLEEP VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
Cw0 Y VSS 9.4e-16
Cw1 Y_N VSS 9.4e-16
Cw2 A VDD 8.6e-17
Cw3 A_N VDD 8.6e-17
Cw4 tail VSS 3.1e-16
.ends mcml_buf_1

* mcml_bias, from its schematic
.subckt mcml_bias IREF SLEEP VRFN VRFP VDD VSS
X0 sleep_n SLEEP VSS VSS sg13_lv_nmos ad=0.095p pd=0.88u as=0.095p ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 sleep_n SLEEP VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X2 mirror SLEEP IREF VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X3 IREF SLEEP mirror VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.13u pre_layout=0
X4 mirror VRFN dfoot VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=1.3u pre_layout=0
X5 dfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=0.13u pre_layout=0
X6 mirror sleep_n qtail VSS sg13_lv_nmos ad=0.0665p pd=0.73u as=0.0665p ps=0.73u w=0.35u l=1.5u pre_layout=0
X7 sleep_n mirror VRFN VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X8 VRFN mirror sleep_n VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X9 sleep_n mirror VRFN VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X10 VRFN mirror sleep_n VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X11 vbp VRFN VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=1.3u pre_layout=0
X12 vbp mirror VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=1.3u pre_layout=0
X13 vbp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X14 VDD vbp vbp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X15 vbp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X16 VDD vbp vbp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X17 namp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X18 VDD vbp namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X19 namp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X20 VDD vbp namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X21 namp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X22 VDD vbp namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X23 namp vbp VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X24 VDD vbp namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X25 ndiode mirror namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X26 namp mirror ndiode VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X27 ndiode mirror namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X28 namp mirror ndiode VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X29 ndiode mirror namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X30 namp mirror ndiode VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X31 ndiode mirror namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X32 namp mirror ndiode VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X33 VRFN qtail namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X34 namp qtail VRFN VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X35 VRFN qtail namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X36 namp qtail VRFN VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X37 VRFN qtail namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X38 namp qtail VRFN VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X39 VRFN qtail namp VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X40 namp qtail VRFN VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.2u pre_layout=0
X41 ndiode ndiode VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=1.3u pre_layout=0
X42 VRFN ndiode VSS VSS sg13_lv_nmos ad=0.1216p pd=1.02u as=0.1216p ps=1.02u w=0.64u l=1.3u pre_layout=0
X43 rout VRFP VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X44 VDD VRFP rout VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X45 rout sleep_n rtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X46 rtail sleep_n rout VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X47 rout sleep_n rtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X48 rtail sleep_n rout VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X49 rtail VRFN rfoot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X50 rfoot VRFN rtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X51 rfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X52 VSS sleep_n rfoot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X53 ref sleep_n qtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X54 qtail sleep_n ref VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X55 ref sleep_n qtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X56 qtail sleep_n ref VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X57 qtail VRFN qfoot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X58 qfoot VRFN qtail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X59 qfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X60 VSS sleep_n qfoot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X61 rout rfoot ref VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.8u pre_layout=0
X62 ptail VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X63 pa rout ptail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.5u pre_layout=0
X64 ptail rout pa VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.5u pre_layout=0
X65 pb ref ptail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.5u pre_layout=0
X66 ptail ref pb VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.5u pre_layout=0
X67 pa pa VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X68 VDD pa pa VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X69 pb pb VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X70 VDD pb pb VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X71 VRFP pa VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X72 VDD pa VRFP VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X73 pc pb VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X74 VDD pb pc VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.5u pre_layout=0
X75 pc pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X76 VSS pc pc VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X77 pc pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X78 VSS pc pc VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X79 pc pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X80 VSS pc pc VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X81 pc pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X82 VSS pc pc VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X83 pc pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X84 VSS pc pc VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X85 VRFP pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X86 VSS pc VRFP VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X87 VRFP pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X88 VSS pc VRFP VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X89 VRFP pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X90 VSS pc VRFP VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X91 VRFP pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X92 VSS pc VRFP VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X93 VRFP pc VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X94 VSS pc VRFP VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1u pre_layout=0
X95 su VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X96 VSS VRFN su VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X97 pa rout su VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=0.25u pre_layout=0
X98 VDD ref su VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X99 su ref VDD VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X100 VDD ref su VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X101 su ref VDD VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X102 sd VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X103 VSS VRFN sd VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X104 pb ref sd VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=0.25u pre_layout=0
X105 VDD rout sd VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X106 sd rout VDD VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X107 VDD rout sd VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X108 sd rout VDD VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.25u pre_layout=0
X109 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X110 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X111 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X112 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X113 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X114 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X115 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X116 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=9.5u pre_layout=0
X117 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X118 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X119 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X120 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X121 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X122 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X123 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X124 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X125 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X126 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=9u pre_layout=0
X127 VRFN SLEEP VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=0.13u pre_layout=0
X128 mirror SLEEP VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=0.13u pre_layout=0
X129 VRFP SLEEP VSS VSS sg13_lv_nmos ad=0.057p pd=0.68u as=0.057p ps=0.68u w=0.3u l=0.13u pre_layout=0
X130 VDD ref VDD rppd l=22.7u w=0.5u
Cw0 VRFN VSS 2.4e-14
Cw1 VRFP VSS 1.8e-14
Cw2 mirror VSS 6.2e-16
.ends mcml_bias
