Barsync core din pulse bench
* ==============================================================================
* din_pulse_core.sp   short din pulses inside runs of equal bits
* ==============================================================================

.include $ROOT/benches/fixtures.sp
.include $ROOT/build/cases/din_pulses.sp

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- stimulus
* Code 63, the largest current, makes the narrowest rejected width at each
* corner, so the rows hold for any code that calibration can find. osc_en
* rises at 110 us, after the start wait, and done at 112 us.
rt0     vbench t0 1k
rt1     vbench t1 1k
rt2     vbench t2 1k
rt3     vbench t3 1k
rt4     vbench t4 1k
rt5     vbench t5 1k
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {vdd})
rosc    osc_source osc_en 1k
vdone   done_source 0 pwl(0 0 112u 0 112.02u {vdd})
rdone   done_source done 1k

* The bit time is set to the ring's own period, measured in a first run with
* din held still, so that bits are lost to the pulses alone and not to the
* period at code 63.
.param tbit = 10u
.param din_start = 1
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

.csparam half = {vdd/2}

.control
* ring period over two cycles after the first, din still
save v(clk)
tran 1u 150u 0 100n
meas tran first_rise when v(clk)=$&half rise=2 td=110u
meas tran last_rise when v(clk)=$&half rise=4 td=110u
let period = (last_rise - first_rise) / 2
let stop_time = 115u + 25 * period
set period_value = $&period
set stop_value = $&stop_time
alterparam tbit = $period_value
alterparam din_start = 115u
reset

* din pulses from 115 us, 24 bits and one idle bit
save v(clk) v(ddin) v(din) v(q) v(xcore.gate) v(xcore.dinf)
tran 1u $stop_value 0 100n
* CPU of both runs, read from the kernel (ngspice's timer gives elapsed time)
shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt
let gate = v(xcore.gate)
let dinf = v(xcore.dinf)
let tbit = time * 0 + $period_value
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pulse.dat clk ddin din q gate dinf tbit
.endc

.end
