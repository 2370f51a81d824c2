* an RC step: a waveform (wrdata) and a scalar (print) in one deck, no kit models
Vin in 0 pwl(0 0 10p 0 20p 1)
R1 in out 1k
C1 out 0 10f
.tran 1p 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vend = v(out)[length(v(out)) - 1]
print vend
wrdata waves.txt v(in) v(out)
quit
.endc
.end
