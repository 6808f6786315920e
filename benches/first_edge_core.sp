Barsync core first-edge bench
* ==============================================================================
* first_edge_core.sp   first clock edge after each gate release
* ==============================================================================

.include $ROOT/benches/fixtures.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* Code 32, as the ring runs before calibration. done is high from 150 us, so
* every din edge clears the ring and its delayed copy releases it.
rt0     0      t0 1k
rt1     0      t1 1k
rt2     0      t2 1k
rt3     0      t3 1k
rt4     0      t4 1k
rt5     vbench t5 1k
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {vdd})
rosc    osc_source osc_en 1k
vdone   done_source 0 pwl(0 0 150u 0 150.02u {vdd})
rdone   done_source done 1k

* Runs of 1, 2, 3 and 10 bits at 100 kb/s; the run of 10 gives the period.
vdin din_source 0 pwl(0 0 200u 0 200.02u {vdd} 210u {vdd}
+ 210.02u 0 220u 0 220.02u {vdd} 240u {vdd}
+ 240.02u 0 270u 0 270.02u {vdd} 370u {vdd}
+ 370.02u 0 380u 0 380.02u {vdd} 390u {vdd}
+ 390.02u 0 410u 0 410.02u {vdd})
rdin    din_source din 10k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xbias iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim
xcore din enable osc_en done vbp vbn clk ddin vdda 0 gated_core

* ---------------------------------------------------------------- loads
xrx     clk ddin q vbench 0 receiver
xsense  clk_sense clk vbench 0 sg13g2_buf_1

.tran 1u 440u 0 100n

.control
save v(clk) v(ddin) v(din) v(xcore.gate)
run
let gate = v(xcore.gate)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata core.dat clk ddin din gate
.endc

.end
