* meas_failed.cir  Run whose second measure cannot trigger
* ----------------------------------------------------------------------------
* Regenerate from this folder with: ngspice -b meas_failed.cir > meas_failed.log
v1 a 0 pulse(0 0.7 1n 10p 10p 100p 250p)
r1 a b 1k
c1 b 0 10f

.control
set num_threads=1
tran 1p 2n
meas tran tgood trig v(a) val=0.35 rise=1 targ v(a) val=0.35 fall=1
* the target level is above the 0.7 V pulse, so tbad fails
meas tran tbad trig v(a) val=0.35 rise=1 targ v(a) val=0.9 fall=1
echo lane_run_done
.endc
.end
