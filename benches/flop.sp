Barsync flop bench
* ==============================================================================
* flop.sp   receiver flip-flop under slow and sharp clock edges
* ==============================================================================

.include $ROOT/benches/fixtures.sp

.param edge=240n

* ---------------------------------------------------------------- supplies
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* Rising clk edges start at 5 us and every 10 us after. D moves 2.5 us after
* a rising edge, halfway to the falling one, so every edge samples a settled D.
vclock clock_source 0 pulse(0 {vdd} 5u {edge} {edge} {5u-edge} 10u)
rclock clock_source clk 10k
vdata  data_source 0 pwl(0 0 407.5u 0 407.52u {vdd} 1007.5u {vdd} 1007.52u 0
+                        1507.5u 0 1507.52u {vdd})
rdata  data_source d 10k

* ---------------------------------------------------------------- device
xrx clk d q vbench 0 receiver

.tran 1u 2m 0 100n

.control
save v(clk) v(d) v(q)
set wr_singlescale
set wr_vecnames
option numdgt=8

* 240 ns clock edges
run
wrdata flop_slow.dat clk d q

* 2 ns clock edges
alterparam edge=2n
reset
run
wrdata flop_sharp.dat clk d q
.endc

.end
