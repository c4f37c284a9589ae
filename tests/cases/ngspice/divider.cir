* resistor divider

V1 top 0 dc 1.2
R1 top mid 1k
R2 mid 0 3k

.control
set noaskquit
set num_threads=1
op
let vmid = v(mid)
let imid = -i(V1)*1e6
echo "FIG vmid_v $&vmid"
echo "FIG supply_ua $&imid"
.endc
.end
