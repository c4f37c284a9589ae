* resistor divider with a stray word

V1 top 0 dc 1.2
R1 top mid 1k
R2 mid 0 3k ohms

.control
set noaskquit
set num_threads=1
op
let vmid = v(mid)
echo "FIG vmid_v $&vmid"
.endc
.end
