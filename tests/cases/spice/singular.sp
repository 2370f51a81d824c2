* two ideal sources in parallel: a deck that cannot converge
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.tran 1p 1n
.control
set num_threads=1
run
quit
.endc
.end
