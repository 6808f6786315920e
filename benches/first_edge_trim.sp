Barsync trimmed first-edge bench
* ==============================================================================
* first_edge_trim.sp   first clock edge at the code that the search finds
* ==============================================================================

.include $ROOT/benches/fixtures.sp

.param code = 32

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- trim levels
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 trim5 0 {vdd * floor(code / 32)}
rt0 trim0 t0 1k
rt1 trim1 t1 1k
rt2 trim2 t2 1k
rt3 trim3 t3 1k
rt4 trim4 t4 1k
rt5 trim5 t5 1k

* ---------------------------------------------------------------- stimulus
* done rises at 190 us, after the search window of every code, so din
* clears the ring only in the final run.
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {vdd})
rosc    osc_source osc_en 1k
vdone   done_source 0 pwl(0 0 190u 0 190.02u {vdd})
rdone   done_source done 1k

* Runs of 1, 2, 3 and 10 bits at 100 kb/s, both polarities.
vdin din_source 0 pwl(0 0 200u 0 200.02u {vdd} 210u {vdd}
+ 210.02u 0 220u 0 220.02u {vdd} 240u {vdd}
+ 240.02u 0 270u 0 270.02u {vdd} 370u {vdd}
+ 370.02u 0 380u 0 380.02u {vdd} 390u {vdd}
+ 390.02u 0 410u 0 410.02u {vdd} 430u {vdd}
+ 430.02u 0)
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

* The search follows cal_logic: from code 32, each bit is kept while eight
* periods exceed 317.5 reference cycles of 250 ns, the midpoint of the
* logic's integer threshold of 317. Each trial runs until the third rising
* clk edge after 126 us, two whole periods once the bias has settled.
.csparam half     = {vdd / 2}
.csparam settled  = 126u
.csparam limit    = 9.921875u
.csparam ceiling  = 190u

.tran 1u 450u 0 100n

.control
save v(clk) v(ddin) v(din) v(xcore.gate) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
set wr_singlescale
set wr_vecnames
option numdgt=8

let found = 0
foreach weight 32 16 8 4 2 1
  let trial = found + $weight
  alterparam code=$&trial
  reset

  * settling
  delete all
  stop when time > $&settled
  run

  * A resume after the end of the run would start it again, so every
  * resume is followed by a check for the end.
  let count = 0
  while count < 3
    delete all
    stop when v(clk) < $&half
    resume
    if time[length(time) - 1] >= ceiling
      break
    end
    delete all
    stop when v(clk) > $&half
    resume
    if time[length(time) - 1] >= ceiling
      break
    end
    let count = count + 1
  end
  delete all

  * A ring that gives fewer than three edges is too slow.
  if count < 3
    let found = trial
  else
    meas tran trial_rise1 when v(clk)=$&half rise=1 td=$&settled
    meas tran trial_rise3 when v(clk)=$&half rise=3 td=$&settled
    if (trial_rise3 - trial_rise1) / 2 > limit
      let found = trial
    end
  end
end

* final run at the code found, on to the end with din edges
alterparam code=$&found
reset
run
let gate = v(xcore.gate)
wrdata first_edge_trim.dat clk ddin din gate trim0 trim1 trim2 trim3 trim4 trim5

rusage all
* CPU of every run, read from the kernel (ngspice's timer gives elapsed time)
shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt
.endc

.end
