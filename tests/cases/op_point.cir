* op_point.cir  Operating point in an ASCII raw file for the tool tests
* ----------------------------------------------------------------------------
* Regenerate from this folder with: ngspice -b op_point.cir
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
l1 b c 1n
c1 c 0 1p
r3 c 0 1meg

.control
set num_threads=1
set filetype=ascii
tran 1p 2p
write op_point_raw.txt
.endc
.end
