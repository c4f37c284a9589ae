* transient that cannot step

.lib cornerMOSlv.lib mos_tt
V1 a 0 pulse(0 1.2 0 1f 1f 1n 2n)
XM1 b a 0 0 sg13_lv_nmos w=1u l=0.13u
L1 b c 1e-30
C1 c 0 1e-30
R1 c 0 1e30
.options reltol=1e-12 abstol=1e-20 vntol=1e-15

.control
set noaskquit
set num_threads=1
tran 1f 10n
echo "FIG done 1"
.endc
.end
