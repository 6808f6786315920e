Barsync drift bench
* ==============================================================================
* drift.sp   ring period at code 26, run temperature and 27 C
* ==============================================================================

.include $ROOT/benches/fixtures.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* Code 26, where the typical trimmed period lies, and the logic levels come
* through 1 kOhm. osc_en follows enable by 100 us, the start settling time of
* the calibration logic.
rt0     0      t0 1k
rt1     vbench t1 1k
rt2     0      t2 1k
rt3     vbench t3 1k
rt4     vbench t4 1k
rt5     0      t5 1k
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

* The run at 27 C is left out where only the settling is judged (room_run = 0).
.param room_run = 1
.csparam room_run = {room_run}

.tran 1u 400u 0 100n

.control
save v(clk)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata drift_run.dat clk

if room_run > 0.5
  option temp=27
  run
  wrdata drift_27.dat clk
end
.endc

.end
