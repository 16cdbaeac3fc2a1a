* wrdata_sample.cir  Passing run with wrdata output for the tool tests
* ----------------------------------------------------------------------------
* Regenerate from this folder with: ngspice -b wrdata_sample.cir > run_ok.log
v1 a 0 pulse(0 0.7 20p 10p 10p 40p 100p)
r1 a b 1k
c1 b 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 200p
meas tran tgood trig v(a) val=0.35 rise=1 targ v(a) val=0.35 fall=1
wrdata wrdata_ok.txt v(a) v(b) i(v1)
echo lane_run_done
.endc
.end
