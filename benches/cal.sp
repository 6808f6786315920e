Barsync cal bench
* ==============================================================================
* cal.sp   enable and calibration with din idle
* ==============================================================================

.include $ROOT/spice/cal_logic.sp
.include $ROOT/spice/barsync.sp
.include $ROOT/benches/fixtures.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* clk_ref stops after 3120 cycles, at 0.78 ms, because the trimmed period
* needs no reference and each 0.1 ms of clk_ref costs about six minutes of
* CPU. Done came at most 755.5 us into the run over the ten samples, so a
* sample whose done comes later fails the bench.
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vclock  clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n 3120)
rclock  clock_source clk_ref 1k
vdin    din_source 0 0
rdin    din_source din 10k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xdut din enable clk_ref iref clk data done trim0 trim1 trim2 trim3 trim4 trim5
+ vdda vddd 0 barsync
xrx  clk data q vbench 0 receiver

* The run ends at 0.85 ms, which leaves at least seven periods after
* done + 2 Tb for the trimmed period.
.tran 1u 0.85m 0 100n

.control
save v(clk) v(done) v(xdut.xcore.gate)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
run

let gate   = v(xdut.xcore.gate)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata cal.dat clk done gate trim0 trim1 trim2 trim3 trim4 trim5
.endc

.end
