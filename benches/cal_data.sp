Barsync cal_data bench
* ==============================================================================
* cal_data.sp   calibration quiet, then under PRBS data
* ==============================================================================

.include $ROOT/spice/cal_logic.sp
.include $ROOT/spice/barsync.sp
.include $ROOT/benches/fixtures.sp
.include $ROOT/build/cases/din_calibration.sp

.param data_on=0

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* The quiet run ends at done, and the run under data cuts clk_ref there
* (.control block below), as the system that owns the reference stops it.
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vclock  clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n 4000)
rclock  clock_source clk_ref 1k
rdin    din_source din 10k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xdut din enable clk_ref iref clk data done trim0 trim1 trim2 trim3 trim4 trim5
+ vdda vddd 0 barsync
xrx  clk data 0 receiver_pins

.tran 1u 1.1m 0 100n

.control
save v(clk) v(done) v(xdut.xcore.gate) v(vbench)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
set wr_singlescale
set wr_vecnames
option numdgt=8

* quiet din, up to 1 us after done: only the code found is read from this
* run, and the last trim bit settles just after done rises
stop when v(done) > 0.6
run
let last   = length(time) - 1
let high   = v(vbench)[last]
let until  = time[last] + 1u
delete all
stop when time > $&until
resume
rusage all
let gate = v(xdut.xcore.gate)
wrdata cal_quiet.dat clk done gate trim0 trim1 trim2 trim3 trim4 trim5

* data on din from 20 us to 0.9 ms, the reference again stopped at done
alterparam data_on=1
reset
alter @vclock[pulse] = [ 0 $&high 0 2n 2n 123n 250n 4000 ]
stop when v(done) > 0.6
run
let last   = length(time) - 1
let cycles = floor(time[last] / 250n) + 1
let high   = v(vbench)[last]
alter @vclock[pulse] = [ 0 $&high 0 2n 2n 123n 250n $&cycles ]
delete all
resume
rusage all
* CPU of both runs, read from the kernel (ngspice's timer gives elapsed time)
shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt
let gate = v(xdut.xcore.gate)
wrdata cal_data.dat clk done gate trim0 trim1 trim2 trim3 trim4 trim5
.endc

.end
