Barsync pdn bench
* ==============================================================================
* pdn.sp   power-down current of the analog supply and reference
* ==============================================================================

.include $ROOT/spice/cal_logic.sp
.include $ROOT/spice/barsync.sp
.include $ROOT/benches/fixtures.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vddd   vddd   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* enable held low, clk_ref running, din idle
venable enable_source 0 0
renable enable_source enable 1k
vclock  clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)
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

.tran 1u 100u 0 100n

.control
save v(iref) i(vdda) i(viref)
run

let i_vdda = i(vdda)
let i_iref = -i(viref)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pdn.dat iref i_vdda i_iref
.endc

.end
