* two sources in parallel

V1 a 0 dc 1
V2 a 0 dc 2
R1 a 0 1k

.control
set noaskquit
set num_threads=1
op
let va = v(a)
echo "FIG va_v $&va"
.endc
.end
