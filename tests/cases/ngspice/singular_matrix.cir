* node held only by capacitors

V1 a 0 dc 1
R1 a b 1k
C1 b c 1p
C2 c 0 1p

.control
set noaskquit
set num_threads=1
op
let vb = v(b)
echo "FIG vb_v $&vb"
.endc
.end
