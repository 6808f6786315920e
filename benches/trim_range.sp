Barsync trim range bench
* ==============================================================================
* trim_range.sp   ring period at codes 0 and 63 of one sample
* ==============================================================================

.include $ROOT/benches/fixtures.sp

.param code = 0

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
xrx    clk ddin 0 receiver_pins
xsense clk_sense clk vbench 0 sg13g2_buf_1

* Each code runs until the third rising clk edge after 126 us, which records
* two whole periods once the bias and the ring have settled (16 us after
* osc_en, the calibration's step wait). A ring that never starts runs on to
* 400 us and leaves too few edges for the post.
.csparam half     = {vdd / 2}
.csparam settled  = 126u
.csparam rises    = 3
.csparam ceiling  = 400u

.tran 1u 400u 0 100n

.control
save v(clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach code 0 63
  * reset rebuilds the circuit with the new code and keeps the sample's
  * mismatch draw, so both periods belong to the same part.
  set record = trim_low.dat
  if $code > 0
    alterparam code=$code
    reset
    set record = trim_high.dat
  end

  * settling
  delete all
  stop when time > $&settled
  run

  * A resume after the end of the run would start it again, so every
  * resume is followed by a check for the end.
  let count = 0
  while count < rises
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

  wrdata $record clk trim0 trim1 trim2 trim3 trim4 trim5
end

rusage all
* CPU of both runs, read from the kernel (ngspice's timer gives elapsed time)
shell sh $ROOT/scripts/ngspice_cpu.sh cpu_seconds.txt
.endc

.end
