* divider read at a missing node

V1 top 0 dc 1.2
R1 top mid 1k
R2 mid 0 3k

.control
set noaskquit
set num_threads=1
dc V1 0 1.2 0.6
meas dc vmid find v(middle) at=1.2
echo "FIG vmid_v $&vmid"
.endc
.end
