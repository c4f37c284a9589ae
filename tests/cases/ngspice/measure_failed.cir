* divider measured out of range

V1 top 0 dc 1.2
R1 top mid 1k
R2 mid 0 3k

.control
set noaskquit
set num_threads=1
dc V1 0 1.2 0.1
meas dc vtop_at_2v when v(mid)=2 cross=1
echo "FIG vtop_v $&vtop_at_2v"
.endc
.end
