Barsync cdr bench
* ==============================================================================
* cdr.sp   enable, calibration and a 64-bit packet
* ==============================================================================

.include $ROOT/spice/cal_logic.sp
.include $ROOT/spice/barsync.sp
.include $ROOT/benches/fixtures.sp
.include $ROOT/build/cases/din_packet64.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* clk_ref stops after 4000 cycles, at 1 ms, or earlier once done rises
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
xrx  clk data q vbench 0 receiver

* The packet starts at 0.85 ms, which leaves at least ten periods after
* done + 2 Tb for the trimmed period, and ends at 1.49 ms.
.tran 1u 1.55m 0 100n

.control
save v(clk) v(data) v(din) v(q) v(done) v(xdut.xcore.gate) v(vbench) i(vdda) i(viref)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* The reference stops once done rises, as the system that owns it stops
* it: the pulse is cut to the cycles already begun, so it sets no more
* breakpoints and the run after done spends no time points on clk_ref.
stop when v(done) > 0.6
run
let last   = length(time) - 1
let cycles = floor(time[last] / 250n) + 1
let high   = v(vbench)[last]
alter @vclock[pulse] = [ 0 $&high 0 2n 2n 123n 250n $&cycles ]
delete all
resume
rusage all
* CPU of the run, read from the kernel (ngspice's timer gives elapsed time)
shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt

let gate   = v(xdut.xcore.gate)
let i_vdda = i(vdda)
let i_iref = -i(viref)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata cdr.dat clk data din q done gate trim0 trim1 trim2 trim3 trim4 trim5 i_vdda i_iref
.endc

.end
