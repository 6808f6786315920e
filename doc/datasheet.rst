.. ==============================================================================
.. datasheet.rst   Barsync gated-oscillator CDR datasheet
.. ==============================================================================

===================
Barsync datasheet
===================

1 Description
=============

Barsync is a gated-oscillator clock and data recovery block for the
clockless wake-up receiver of a sensor chip. It recovers a 100 kb/s NRZ
stream (Tb = 10 µs) from the first data edge, with no preamble. A
three-stage current-starved ring oscillator is stopped and cleared by every
data transition and restarts half a period later, in the middle of the bit.
At enable, a successive-approximation calibration sets a 6-bit bias trim
against a 4 MHz reference, so that runs of equal bits are held that an
untrimmed ring would lose. The block is built on IHP SG13G2 low-voltage MOS
with cap_cmim capacitors and works from 1.08 to 1.32 V and from −40 to
85 °C.

2 Block diagram
===============

The signal flow is shown below.

::

                     iref (100 nA)                                       clk_ref (4 MHz)
                          |                                                    |
      enable -----> [ bias_trim ] <-------------- trim[5:0] -------------- [ cal_logic ] --> done
                          | vbp, vbn                                    osc_en |   ^ osc_clk
                          v                                                    v   |
      din --> [ din_filter ] --+--> [ delay_block ] --ddin--+----------------------------> data
                               |                            v                      |
                               +--------------> [ edge_detector ] --gate--> [ ring_osc ] --> clk

The din filter, the ring, the delay block and the edge detector form
gated_core, which is drawn and extracted. The filter rejects short pulses
on din and passes din's own edges with a fixed delay to both the delay block
and the edge detector. bias_trim is drawn and extracted as well. cal_logic is
synthesisable SystemVerilog and runs in ngspice through d_cosim behind kit
buffers.

3 Ports
=======

The ports of the barsync subcircuit are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - din
     - in
     - NRZ data from the comparator of the front end
   * - enable
     - in
     - power-up, its rising edge starts the calibration
   * - clk_ref
     - in
     - 4 MHz calibration reference, needed only until done
   * - iref
     - in
     - 100 nA reference current, drawn only while enable is high
   * - clk
     - out
     - recovered clock, rising in the middle of each bit
   * - data
     - out
     - din delayed through the din filter and one starved stage (ddin),
       2.49 µs after a rising and 2.52 µs after a falling din at tt
       (section 7), sampled on the rising edge of clk
   * - done
     - out
     - calibration complete, trim held until enable falls
   * - trim0 to trim5
     - out
     - trimmed code, for test
   * - vdda, vddd, vss
     - supply
     - analog blocks, logic and boundary cells, ground

4 Operation
===========

4.1 Calibration
---------------

While enable is low every block is powered down, the reference path is
open and the ring is held with clk low. When enable rises the bias starts,
and cal_logic holds the ring for 400 clk_ref cycles (100 µs) before it
releases it. Each of six successive-approximation steps waits 64 cycles for
the bias to settle and then counts clk_ref cycles over eight ring periods.
A count above 317 (320 at Tck = Tb, less half the largest LSB) means the ring is too
slow, so the trial bit is kept. The oscillator current is
I_u·(50 + code), so a higher code gives a shorter period. Done rises after
the sixth decision, between 0.69 and 0.72 ms after enable in the runs of
section 5. The trim is set for the supply and temperature at enable. The
period at the held code follows vdda (aV in section 7), so vdda must be held
at its value at enable while data is received, and enable is toggled to
calibrate again after a change of supply.

4.2 Reception
-------------

After done, every din transition pulls gate low for τd, the delay of one
starved stage and a squarer. The ring is cleared with clk low and restarts
when gate rises, so its first rising edge comes Tck/2 later, in the middle
of the delayed bit on data. The clk squarer switches where its delay after a
release makes up for the faster first stage delays, and the first edge lay
within 2.7 % of Tb of Tb/2 at every supply, temperature and process end of
tt, ss and ff run on the extracted blocks (trim_edge bench, signoff sim by
hand on commit 36b1e08; Barsync design notes, section 1.26). A receiver flip-flop samples data on the rising
edge of clk. The ring is cleared at the din edge, τd before the delayed bit
ends, so the longest run of equal bits is about (0.5 − ε)/α for a fast ring
and 0.5 + (1/3 − ε)/α for a slow one, where α is the period error and ε the
first-edge offset in Tb.

4.3 Bias chain and trim
-----------------------

The 100 nA on iref enters a cascoded NMOS mirror whose copy carries about
88 nA into the PMOS reference diode (36 units). The copy's source sits on
about 100 kΩ of rppd, so its current rises by about 7 % from −40 to 85 °C
and cancels the ring's own slowing at a fixed current. The base (50 units)
and the six binary trim bits (1 to 32 units) mirror the reference diode
into the vbn diode, and a copy of vbn at 0.8 of its width sets the vbp
diode. Each diode is the same device as the starving device it feeds in
every stage (ratio one), and every long device is a series stack of 10 µm
fingers inside the kit's model range. The devices are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current at tt, code 31
   * - Reference mirror MREF, MCOPY
     - four 8 × 10 µm NMOS in series each, cascoded
     - 100 nA, 88 nA
   * - Degeneration RDEG1, RDEG2
     - rppd 0.5 × 100 µm each
     - 88 nA
   * - PMOS unit
     - three 0.5 × 10 µm in series
     - about 2.2 nA
   * - vbn diode MVBN and each stage's MNS
     - six 1 × 10 µm NMOS in series
     - about 182 nA
   * - vbp diode MVBP and each stage's MPS
     - 8 × 8 µm PMOS
     - about 147 nA
   * - Steering switches
     - one 0.15 × 0.13 µm NMOS each way for each bit
     - 

The oscillator current is I_u·(50 + code). A unit whose bit is low is
steered to vss, so the reference diode sees the same load at every code. At
a fixed code the stage copies hold their current within 2.4 to 4.9 %
(MNS) and 0.8 to 1.8 % (MPS) from 0.3 V to VDD − 0.3 V of drain at tt, ss
and ff from −40 to 85 °C and codes 0 to 63 (make bias-op). The code
extremes were searched with the ring at codes 0 and 63 of every process at
1.08 V, −40 °C with bcs passives and at 1.32 V, 85 °C with wcs passives, by
hand. Among those conditions the period at a fixed code spans 1.9 times
between ss at 1.08 V, −40 °C and ff at 1.32 V, 85 °C, where the codes for Tb
are lowest and highest, and the base is set so that both stay 4 codes inside
the range over mismatch (Barsync design notes, section 1.25). ss at 1.08 V,
85 °C with bcs passives was not searched and is not a corner of the
trim_range configuration, so its margin over mismatch is not measured.

5 Characteristics
=================

Every row of the sign-off configurations is listed here with its figure,
its margin to the limit and where it was found. Source names what was
simulated: extracted core and bias means the extracted gated_core and
bias_trim with the kit cells (buffers and the receiver flip-flop) from
their SPICE netlists, which the sign-off command labels schematic because
the kit cells have no drawn layout here. Model figures come from the
Python model fitted to block runs at the same corner. RTL figures come from
logic simulation, and routed logic from the kit's OpenROAD flow.

.. table: generated by scripts/datasheet_table.py from signoff runs

The figures below come from the signoff runs inside .ci/run on a fresh clone of commit 962bc1e (2026-12-25, empty HOME, ../shared beside it; 92 min 31 s on the 8 cores).

The rows of signoff/barsync.toml are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Source
     - Status
   * - 64-bit packet after calibration, typical corner (make typ)
     - ≤ 0
     - 0
     - bits
     - 0
     - tt
     - extracted core and bias
     - pass
   * - 64-bit pseudo-random packet with a run of 8 equal bits, received after calibration
     - ≤ 0
     - 0
     - bits
     - 0
     - tt
     - extracted core and bias
     - pass
   * - Period error after trim, \|Tck-Tb\|/Tb
     - ≤ 1.5
     - 0.8339
     - %
     - 0.666
     - ss
     - extracted core and bias
     - pass
   * - Period error after trim over mismatch samples
     - ≤ 1.5
     - 0.8551
     - %
     - 0.645
     - tt sample 9
     - extracted core and bias
     - pass
   * - Distance of the trimmed code from either end of the 6-bit range
     - ≥ 4
     - 7
     - codes
     - 3
     - ss
     - extracted core and bias
     - pass
   * - Distance of the trimmed code from either end over mismatch samples
     - ≥ 4
     - 25
     - codes
     - 21
     - tt sample 5
     - extracted core and bias
     - pass
   * - Done after enable
     - ≤ 1000
     - 730
     - us
     - 270
     - ff
     - extracted core and bias
     - pass
   * - First rising clock edge after each gate release, \|t - Tb/2\| / Tb
     - ≤ 5
     - 2.157
     - %
     - 2.84
     - ss
     - extracted core and bias
     - pass
   * - Analog blocks during reception, reference branch included
     - ≤ 3.5
     - 1.281
     - uW
     - 2.22
     - tt
     - extracted core and bias
     - pass
   * - Period change at a fixed trim code from 27 C to each end of the range
     - ≤ 10
     - 0.5538
     - %
     - 9.45
     - tt temp=85
     - extracted core and bias
     - pass
   * - Analog supply current with enable low
     - ≤ 5
     - 1.357
     - nA
     - 3.64
     - tt
     - extracted core and bias
     - pass
   * - Analog supply current with enable low, fast, 1.32 V, 85 C
     - ≤ 50
     - 46.04
     - nA
     - 3.96
     - ff
     - extracted core and bias
     - pass (stretch)
   * - Model period at the trimmed code against the transistors
     - ≤ 1
     - 0.6362
     - %
     - 0.364
     - ss
     - model
     - pass
   * - 100,000-bit stream with runs of 12, after a 10 C drift that follows calibration
     - ≤ 0
     - 0
     - bits
     - 0
     - 
     - model
     - pass (stretch)
   * - Self-checking bench of the calibration logic around the model
     - ≤ 0
     - 0
     - failures
     - 0
     - tt
     - RTL
     - pass
   * - Outputs unknown after reset in Icarus
     - ≤ 0
     - 0
     - outputs
     - 0
     - tt
     - RTL
     - pass
   * - Routed calibration logic, stock OpenROAD flow
     - ≤ 0
     - 0
     - violations
     - 0
     - tt
     - routed logic
     - pass
   * - Worst setup or hold slack at the slow corner, 5% derate
     - ≥ 0
     - 0.3776
     - ns
     - 0.378
     - tt
     - routed logic
     - pass
   * - Worst setup or hold slack at the fast corner, 5% derate
     - ≥ 0
     - 0.1272
     - ns
     - 0.127
     - tt
     - routed logic
     - pass
   * - First rising clock edge after each gate release, \|t - Tb/2\| / Tb, fast, 1.08 V, 85 C
     - ≤ 5
     - 0.4279
     - %
     - 4.57
     - ff vdd=1.08
     - extracted core and bias
     - pass
   * - Ring period at code 26, the typical trimmed code, 27 C, against the sized node capacitance
     - ≥ 9.7, ≤ 10.3
     - 10.06
     - us
     - 0.241
     - tt
     - extracted core and bias
     - pass
   * - First counted window after the start settling time against a repeated window
     - ≤ 0.1
     - 0.001267
     - %
     - 0.0987
     - ff room_run=0
     - extracted core and bias
     - pass
   * - First counted window after a 16-code step (32 to 16) against a repeated window
     - ≤ 0.1
     - 0.02382
     - %
     - 0.0762
     - tt
     - extracted core and bias
     - pass
   * - First counted window against a repeated window over mismatch samples
     - ≤ 0.1
     - 0.0004197
     - %
     - 0.0996
     - tt room_run=0 sample 7
     - extracted core and bias
     - pass
   * - Receiver flip-flop edges sampled wrongly, 2 ns clock edges
     - ≤ 0
     - 0
     - edges
     - 0
     - ss
     - extracted core and bias
     - pass
   * - Receiver flip-flop output changes away from a rising clock edge, 2 ns clock edges
     - ≤ 0
     - 0
     - changes
     - 0
     - ss
     - extracted core and bias
     - pass
   * - Receiver flip-flop edges sampled wrongly, 240 ns clock edges
     - ≤ 0
     - 0
     - edges
     - 0
     - ss
     - extracted core and bias
     - pass
   * - Receiver flip-flop output changes away from a rising clock edge, 240 ns clock edges
     - ≤ 0
     - 0
     - changes
     - 0
     - ss
     - extracted core and bias
     - pass
   * - gate stays high while din idles low and high after done
     - ≥ 0.9
     - 0.9935
     - of vdd
     - 0.0935
     - tt
     - extracted core and bias
     - pass
   * - Slowest 10 to 90 % edge of clk over the whole run, so no kit cell sees a slow edge
     - ≤ 5
     - 4.845
     - ns
     - 0.155
     - ss
     - extracted core and bias
     - pass
   * - Slowest 10 to 90 % edge of the delayed data over the whole run
     - ≤ 5
     - 4.656
     - ns
     - 0.344
     - ss
     - extracted core and bias
     - pass
   * - Receiver flip-flop output changes away from a rising clk edge, so q counts bits truly
     - ≤ 0
     - 0
     - changes
     - 0
     - tt
     - extracted core and bias
     - pass

The rows of signoff/cal_data.toml are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Source
     - Status
   * - Code found with PRBS data on din from enable, against the quiet run
     - ≤ 1
     - 1
     - codes
     - 0
     - tt
     - extracted core and bias
     - pass
   * - Period error after a calibration with PRBS data on din
     - ≤ 1.5
     - 0.8221
     - %
     - 0.678
     - tt
     - extracted core and bias
     - pass

The rows of signoff/first_edge.toml are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Source
     - Status
   * - First rising clock edge after each gate release, \|t - Tb/2\| / Tb, at the code that a search on the ring finds
     - ≤ 5
     - 2.655
     - %
     - 2.34
     - ff_low_cold
     - extracted core and bias
     - pass

The rows of signoff/gated_core.toml are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Source
     - Status
   * - First rising clock edge after each gate release against half the ring's own period, extracted core at a fixed trim code
     - ≤ 5
     - 1.624
     - %
     - 3.38
     - ss
     - extracted
     - pass
   * - First rising clock edge after each gate release against half the ring's own period, over mismatch samples
     - ≤ 5
     - 1.596
     - %
     - 3.4
     - tt sample 10
     - extracted
     - pass
   * - Gate releases caused by din pulses of 50 to 300 ns inside runs of equal bits, code 63
     - ≤ 0
     - 1
     - releases
     - -1
     - tt
     - extracted core and bias
     - fail, pending
   * - Bits lost to din pulses of 50 to 300 ns, din at the ring's own period at code 63
     - ≤ 0
     - 0
     - bits
     - 0
     - tt
     - extracted core and bias
     - pass
   * - Real din edges that do not clear and release the ring within half a bit, through the din filter
     - ≤ 0
     - 0
     - edges
     - 0
     - tt
     - extracted core and bias
     - pass

The rows of signoff/trim_range.toml are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Unit
     - Margin
     - Where
     - Source
     - Status
   * - Code for Tb at ss, 1.08 V, -40 C, bcs passives, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 6.548
     - codes
     - 2.55
     - ss_low_cold, 3sigma of 10 samples
     - extracted core and bias
     - pass
   * - Code for Tb at ff, 1.32 V, 85 C, wcs passives, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 57.67
     - codes
     - 1.33
     - ff_high_hot, 3sigma of 10 samples
     - extracted core and bias
     - pass
   * - Code for Tb where it is lowest, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 6.028
     - codes
     - 2.03
     - fs_low_cold, 3sigma of 10 samples
     - extracted core and bias
     - pass
   * - Code for Tb where it is highest, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 48.89
     - codes
     - 10.1
     - sf_high_hot, 3sigma of 10 samples
     - extracted core and bias
     - pass
   * - Code for Tb at 1.08 V, 85 C, bcs passives, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 7.611
     - codes
     - 3.61
     - fs_low_hot, 3sigma of 10 samples
     - extracted core and bias
     - pass
   * - Code for Tb at 1.32 V, -40 C, wcs passives, mean ± 3 sigma over mismatch samples
     - ≥ 4, ≤ 59
     - 57.7
     - codes
     - 1.3
     - ff_high_cold, 3sigma of 10 samples
     - extracted core and bias
     - pass

.. end of table

6 Curves
========

The curves are drawn by scripts/datasheet_plots.py from the runs named
below each one.

.. figure:: period_code.png

   Ring period against the trim code at the CI corners and the crossing
   tt, 1.08 V, bcs, −40 °C (make sweep on commit 99d278e, extracted core and
   bias). The dashed line is Tb.

.. figure:: first_edge.png

   din, gate and clk around four releases on the core alone at tt, code 32
   (core bench in the CI run of commit 36b1e08, extracted core and bias).

.. figure:: packet.png

   The first 16 bits of the 64-bit packet at tt (cdr bench in the CI run of
   commit 36b1e08, extracted core and bias). q follows data one clock later.

.. figure:: stream_runs.png

   Longest run of equal bits received without error against the period
   error, with τd, ε and the jitter estimate of the model bench at tt (CI
   run of commit 36b1e08). Model figures. The dashed line is the run of 12
   of the stream.

7 Model
=======

The Python model (model/) predicts what the transistors cannot run: long
streams, the drift after calibration and jitter. Its parameters come from
block runs on the extracted gated_core and bias_trim at each corner, made by
the model bench itself. The period at trim code c, supply V and temperature
θ is

.. math::

   T(c, V, θ) = T_{32} \left(\frac{50 + 32}{50 + c}\right)^{k}
                \left(1 + a_V (V - V_0)\right) \left(1 + a_T (θ - θ_0)\right)

The bench finds the trimmed code by the calibration's own search on the
transistors, and row model_match compares the model's period there with the
transistors', with that run held out of the fit. The delay from din to ddin
(through the din filter and one starved stage) and the first-edge offset ε
(the first rising clk edge after a release against Tck/2, in Tb) are taken
after two rising and two falling din edges. The jitter is an estimate from
.noise of one starved stage, because ngspice has no periodic noise analysis.
The figures of the model bench in the CI run of commit 962bc1e (signoff
configuration barsync, on a fresh clone) are given in the following table,
at the three corners of the locked limits: tt at 1.2 V, 27 °C, ss at 1.08 V,
−40 °C and ff at 1.32 V, 85 °C. Every figure in it is a model figure, except
the trim code, the transistor period, the delays and the offsets, which come
from the block runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - trim code
     - 26
     - 7
     - 53
   * - T32, k
     - 9.257 µs, 1.079
     - 7.167 µs, 0.923
     - 12.816 µs, 1.087
   * - aV, aT
     - 121.7 %/V, 50 ppm/°C
     - −88.5 %/V, −975 ppm/°C
     - 98.3 %/V, 178 ppm/°C
   * - period at the trimmed code, model and transistors
     - 10.0471, 10.0594 µs
     - 10.0242, 10.0883 µs
     - 10.0025, 10.0031 µs
   * - model_match (at most 1 %)
     - 0.123 %
     - 0.636 %
     - 0.006 %
   * - din to ddin after rising and falling din
     - 2.486, 2.517 µs
     - 2.580, 3.404 µs
     - 2.417, 1.854 µs
   * - ε after rising and falling din
     - 0.15, 0.97 %
     - 0.70, 1.73 %
     - −0.04, 0.23 %
   * - period jitter (estimate)
     - 17.1 ns
     - 18.7 ns
     - 14.3 ns
   * - 10 °C drift after calibration: temperature, α
     - 37 °C, +0.52 %
     - −30 °C, −0.74 %
     - 75 °C, −0.15 %
   * - longest run, bit-level model and formula
     - 43, 62.6
     - 66, 65.6
     - 298, 326.4
   * - stream_errors, 100,000 bits with runs of 12 (stretch)
     - 0
     - 0
     - 0

The formula is (0.5 − ε)/α for a fast ring and 0.5 + (1/3 − ε)/α for a slow
one. α is the period error at the drifted temperature, the calibration's own
error included. Of the two drifts of 10 °C that stay inside the
temperature range the worse is given, by bit errors and then by the shorter
longest run (at tt, 17 °C gives +0.42 % and a longest run of 52). The
longest run is the longest that is received without error after a rising
and a falling edge. The drift out of the range, to −50 °C at ss and to
95 °C at ff, is printed apart: at ss α is +1.22 %, the stream has 227 bit
errors and the longest run is 12, and at ff α is +0.20 % and the stream has
none. aV is the period's change per volt of
vdda at code 32, which is why the supply is held after calibration
(section 4.1). The packet of the cdr bench, whose longest run is 8, is
received without error at every corner on the transistors (section 5).

8 Calibration logic
===================

cal_logic is verified on its own by the logic bench. A Verilator testbench
runs 636 calibrations around a behavioural ring that follows the model's
period equation, over k of 0.8 to 1.3 and periods that reach Tb from code −6
to 71, a ring outside the range at each end and a ring that never starts. It
checks the code against every decision that the counting rule allows, the
period after done, done within 1 ms, the code held after done and each step
of the search. An Icarus reset test opens 58 enable windows at seeded points and
counts every output bit that is unknown after reset. make logic gave 0
failures and 0 unknowns, with done 676.55 µs after enable for the dead ring.

cal_logic was routed by the kit's stock OpenROAD flow on ihp-sg13g2 (make
flow, by hand after the CI run of section 5): 257 cells, 4119 µm² of cells
on a 150 × 150 µm die, no route violation, and a worst slack of 0.384 ns at
the slow corner and 0.130 ns at the fast corner with a 5 % derate, both
hold. LVS of the routed block is not
run, because the flow's make lvs fails as installed.

.. figure:: cal_logic_layout.png

   cal_logic routed by the stock flow (make flow-png).

9 Layout
========

gated_core (27,911 µm²) holds the three ring stages and the delay stage as
four identical cs_stage cells in one row and one orientation with a dummy
at each end, their cap_cmim plates in a matching row above, and the din
filter, the two squarers and the XNOR at the end of the row. The 10 µm
fingers of the starving stacks stand on end, turned in turn so that each
inner net joins two neighbours. bias_trim (37,846 µm²) holds its 149 units
of three fingers each in a common-centroid array of three bands of 53
slots, and the two rppd bars in the switch row. Both are
drawn by Magic scripts with the kit's device generators, pass the kit's
KLayout DRC deck and match their schematics in LVS (signoff/gated_core.toml,
every CI run). Density and antenna rules are not run.

.. figure:: gated_core_layout.png

   gated_core (make core-png).

10 What was not run
===================

The following were not run, or not run on the current design.

- The reference runs of the simulator settings (Barsync design notes,
  section 4) were made on the schematic, not on the extracted blocks.
- The crossings (doc/crossings.rst) ran the short benches only, not the
  whole circuit, and were not run again on the stacked bias chain, so that
  file holds the crossings of the chain before it. The code extremes of
  the stacked chain were found with the ring at codes 0 and 63 of every
  process at 1.08 V, -40 °C, bcs and 1.32 V, 85 °C, wcs, by hand, and the
  trim_range configuration holds six corners. ss at 1.08 V, 85 °C, bcs was
  not searched, and its margin over mismatch is not measured.
- The first edge at the code that a search on the ring finds was run on
  the extracted blocks at tt, ss and ff at every supply and temperature end
  and at sf and fs at 1.2 V, 27 °C (signoff sim, by hand, commit 36b1e08,
  Barsync design notes, section 1.26), not over mismatch there. Four of
  these conditions are rows of signoff/first_edge.toml.
- The trim DNL over mismatch was not measured. The worst-case period
  error at the lowest code found adds up to 1.58 % with an estimated DNL
  (Barsync design notes, section 1.25), and the period σ at code 0 over
  ten samples is 1.69 % at ss and 2.18 % at ff (CI runs of 36b1e08 and
  962bc1e), against the 0.8 % that the architecture assumed. Both stand in
  signoff/pending, with the pref time constant of 4.75 to 6.08 µs after a
  code step (make bias-op, commit e688395).
- Jitter is an estimate from .noise of one starved stage, since ngspice has
  no periodic noise analysis and its devices are silent in transient.
- The kit cells (buffers, the receiver flip-flop, the synthesised logic)
  have no drawn layout in the project.
- LVS of the routed calibration logic is left out, because the flow's make
  lvs fails as installed, and its GDS is not checked by the kit's KLayout
  DRC deck.
- The model's block runs use reltol 3e-4 in place of the sign-off
  configuration's 1e-4 (Barsync design notes, section 8.7).
- Density and antenna rules of the drawn blocks.
