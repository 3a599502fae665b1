stress case for the reader, simulated by ngspice with plain resistors
r1 top mid 1k
r2 mid 0 1k
v1 top 0 pwl(0 0 1u 1.6 2u -0.4)
.control
set num_threads=1
set filetype=binary
tran 0.1u 2u
write ruled.raw
.endc
.end
