Barsync code step bench
* ==============================================================================
* code_step.sp   ring period after a 16-code trim step
* ==============================================================================

.include $ROOT/benches/fixtures.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* The second step of the search: code 32 from enable, then 16 at 200 us with
* 2 ns edges through 1 kOhm, as the kit buffers of the logic drive the bits.
* The first window after the step is counted from 16 us later, as the logic
* counts it. The repeated window from 440 us needs nine clock edges, up to
* 220 us at ff, 1.32 V, 85 C, where code 16 runs near 17 us.
rt0     0      t0 1k
rt1     0      t1 1k
rt2     0      t2 1k
rt3     0      t3 1k
vt4     bit4   0 pwl(0 0 200u 0 200.002u {vdd})
rt4     bit4   t4 1k
vt5     bit5   0 pwl(0 {vdd} 200u {vdd} 200.002u 0)
rt5     bit5   t5 1k
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {vdd})
rosc    osc_source osc_en 1k
rdone   0 done 1k
rdin    0 din 10k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xbias iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim
xcore din enable osc_en done vbp vbn clk ddin vdda 0 gated_core

* ---------------------------------------------------------------- loads
xrx     clk ddin 0 receiver_pins
xsense  clk_sense clk vbench 0 sg13g2_buf_1

.tran 1u 660u 0 100n

.control
save v(clk)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata code_step.dat clk
.endc

.end
