* The cells of bench mcml_bias
* mcml_bias, the schematic's devices split into fingers, renamed, with inner nets in lower case
.subckt mcml_bias IREF SLEEP VRFN VRFP VDD VSS
X0 sleep_n SLEEP VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 sleep_n SLEEP VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.7u l=0.13u pre_layout=0
X2 mirror SLEEP IREF VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.13u pre_layout=0
X3 IREF SLEEP mirror VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.13u pre_layout=0
X4 mirror VRFN dfoot VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=1.3u pre_layout=0
X5 dfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=0.13u pre_layout=0
X6 mirror sleep_n qtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=1.5u pre_layout=0
X7 sleep_n mirror VRFN VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X8 VRFN mirror sleep_n VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X9 sleep_n mirror VRFN VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X10 VRFN mirror sleep_n VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X11 vbp VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=1.3u pre_layout=0
X12 vbp mirror VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=1.3u pre_layout=0
X13 vbp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X14 VDD vbp vbp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X15 vbp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X16 VDD vbp vbp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X17 namp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X18 VDD vbp namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X19 namp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X20 VDD vbp namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X21 namp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X22 VDD vbp namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X23 namp vbp VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X24 VDD vbp namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X25 ndiode mirror namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X26 namp mirror ndiode VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X27 ndiode mirror namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X28 namp mirror ndiode VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X29 ndiode mirror namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X30 namp mirror ndiode VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X31 ndiode mirror namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X32 namp mirror ndiode VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X33 VRFN qtail namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X34 namp qtail VRFN VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X35 VRFN qtail namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X36 namp qtail VRFN VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X37 VRFN qtail namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X38 namp qtail VRFN VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X39 VRFN qtail namp VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X40 namp qtail VRFN VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.2u pre_layout=0
X41 ndiode ndiode VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=1.3u pre_layout=0
X42 VRFN ndiode VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.64u l=1.3u pre_layout=0
X43 rout VRFP VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.3u pre_layout=0
X44 VDD VRFP rout VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.3u pre_layout=0
X45 rout sleep_n rtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X46 rtail sleep_n rout VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X47 rout sleep_n rtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X48 rtail sleep_n rout VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X49 rtail VRFN rfoot VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X50 rfoot VRFN rtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X51 rfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X52 VSS sleep_n rfoot VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X53 VDD ref VDD rppd w=0.5u l=22.7u
X54 ref sleep_n qtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X55 qtail sleep_n ref VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X56 ref sleep_n qtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X57 qtail sleep_n ref VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X58 qtail VRFN qfoot VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X59 qfoot VRFN qtail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X60 qfoot sleep_n VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X61 VSS sleep_n qfoot VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u pre_layout=0
X62 rout SLEEP ref VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.8u pre_layout=0
X63 ptail VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X64 pa rout ptail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.5u pre_layout=0
X65 ptail rout pa VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.5u pre_layout=0
X66 pb ref ptail VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.5u pre_layout=0
X67 ptail ref pb VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.5u pre_layout=0
X68 pa pa VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X69 VDD pa pa VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X70 pb pb VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X71 VDD pb pb VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X72 VRFP pa VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X73 VDD pa VRFP VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X74 pc pb VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X75 VDD pb pc VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.5u pre_layout=0
X76 pc pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X77 VSS pc pc VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X78 pc pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X79 VSS pc pc VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X80 pc pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X81 VSS pc pc VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X82 pc pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X83 VSS pc pc VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X84 pc pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X85 VSS pc pc VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X86 VRFP pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X87 VSS pc VRFP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X88 VRFP pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X89 VSS pc VRFP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X90 VRFP pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X91 VSS pc VRFP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X92 VRFP pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X93 VSS pc VRFP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X94 VRFP pc VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X95 VSS pc VRFP VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1u pre_layout=0
X96 su VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X97 VSS VRFN su VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X98 pa rout su VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.25u pre_layout=0
X99 VDD ref su VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X100 su ref VDD VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X101 VDD ref su VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X102 su ref VDD VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X103 sd VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X104 VSS VRFN sd VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=1.3u pre_layout=0
X105 pb ref sd VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.25u pre_layout=0
X106 VDD rout sd VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X107 sd rout VDD VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X108 VDD rout sd VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X109 sd rout VDD VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.25u pre_layout=0
X110 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X111 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X112 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X113 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X114 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X115 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X116 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X117 VSS VRFN VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=9.5u pre_layout=0
X118 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X119 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X120 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X121 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X122 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X123 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X124 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X125 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X126 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X127 sleep_n VRFP sleep_n VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=9u pre_layout=0
X128 VRFN SLEEP VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X129 mirror SLEEP VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
X130 VRFP SLEEP VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 VRFN VSS 1.2e-15
Cw1 VRFP VDD 4.5e-16
Cw2 pa VDD 1.1e-16
Cw3 mirror qtail 2.3e-17
Cw4 rout ref 3.1e-17
.ends mcml_bias
* mcml_buf_1, extracted by Magic
.subckt mcml_buf_1 A A_N SLEEP VRFN VRFP Y Y_N VDD VSS
X0 tail A_N Y VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X1 VSS sleep_n foot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X2 tail A Y_N VSS sg13_lv_nmos ad=0.3264p pd=2.6u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X3 foot sleep_n VSS VSS sg13_lv_nmos ad=0.3264p pd=2.6u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X4 Y A_N tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X5 tail A Y_N VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X6 Y A_N tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.3264p ps=2.6u w=0.96u l=0.13u pre_layout=0
X7 tail VRFN foot VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.3264p ps=2.6u w=0.96u l=1.3u pre_layout=0
X8 VDD VRFP Y VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X9 Y_N VRFP VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X10 VSS SLEEP sleep_n VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X11 Y VRFP VDD VDD sg13_lv_pmos ad=0.1368p pd=1.1u as=0.2448p ps=2.12u w=0.72u l=0.3u pre_layout=0
X12 foot VRFN tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=1.3u pre_layout=0
X13 Y_N A tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X14 tail A_N Y VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X15 Y_N A tail VSS sg13_lv_nmos ad=0.1824p pd=1.34u as=0.1824p ps=1.34u w=0.96u l=0.13u pre_layout=0
X16 VDD VRFP Y_N VDD sg13_lv_pmos ad=0.2448p pd=2.12u as=0.1368p ps=1.1u w=0.72u l=0.3u pre_layout=0
X17 VDD SLEEP sleep_n VDD sg13_lv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
Cw0 A A_N 2.019e-17
Cw1 A VDD 8.62e-17
Cw2 A VRFN 3.707e-17
Cw3 A VRFP 1.0878e-16
Cw4 A VSS 2.6978e-16
Cw5 A Y 2.93e-18
Cw6 A Y_N 1.1337e-16
Cw7 A tail 8.758e-17
Cw8 A_N VDD 9.024e-17
Cw9 A_N VRFN 7.59e-18
Cw10 A_N VRFP 1.0863e-16
Cw11 A_N VSS 2.9929e-16
Cw12 A_N Y 1.1351e-16
Cw13 A_N Y_N 3.01e-18
Cw14 A_N tail 8.027e-17
Cw15 SLEEP VDD 1.7544e-16
Cw16 SLEEP VRFN 6.81e-18
Cw17 SLEEP VRFP 9.73e-18
Cw18 SLEEP VSS 1.8907e-16
Cw19 SLEEP sleep_n 1.3841e-16
Cw20 VDD VRFN 1.927e-16
Cw21 VDD VRFP 1.07097e-15
Cw22 VDD VSS 4.4488e-16
Cw23 VDD Y 1.4439e-16
Cw24 VDD Y_N 1.4684e-16
Cw25 VDD foot 1.1207e-16
Cw26 VDD sleep_n 2.2038e-16
Cw27 VDD tail 4.964e-17
Cw28 VRFN VRFP 6.946e-17
Cw29 VRFN VSS 1.18633e-15
Cw30 VRFN Y 1.748e-17
Cw31 VRFN Y_N 2.358e-17
Cw32 VRFN foot 7.2826e-16
Cw33 VRFN sleep_n 4.024e-17
Cw34 VRFN tail 1.28059e-15
Cw35 VRFP VSS 4.1914e-16
Cw36 VRFP Y 1.313e-16
Cw37 VRFP Y_N 1.3195e-16
Cw38 VRFP foot 3.198e-17
Cw39 VRFP sleep_n 2.081e-17
Cw40 VRFP tail 1.7819e-16
Cw41 VSS Y 8.546e-17
Cw42 VSS Y_N 7.347e-17
Cw43 VSS foot 4.9052e-16
Cw44 VSS sleep_n 2.6788e-16
Cw45 VSS tail 2.4532e-16
Cw46 Y Y_N 4.336e-17
Cw47 Y tail 3.9777e-16
Cw48 Y_N foot 1.37e-18
Cw49 Y_N sleep_n 1.66e-18
Cw50 Y_N tail 4.0185e-16
Cw51 foot sleep_n 1.272e-16
Cw52 foot tail 2.8352e-16
Cw53 sleep_n tail 1.14e-18
.ends mcml_buf_1
