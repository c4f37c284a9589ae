* divider with a bad expression

V1 top 0 dc 1.2
R1 top mid 1k
R2 mid 0 3k

.control
set noaskquit
set num_threads=1
op
let vmid = v(mid) +* 2
echo "FIG vmid_v $&vmid"
.endc
.end
