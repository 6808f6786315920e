.. ==============================================================================
.. design_notes.rst   design failures met while building, with cause and fix
.. ==============================================================================

======================
Barsync design notes
======================

1 Failures and fixes
====================

Each failure met while the whole circuit was first built at the typical corner
is listed here with its cause and its fix. Figures name the run that made them.

1.1 Ring period 35 % long with the real bias
--------------------------------------------

Failure: with bias_trim in place of the bench's ideal bias, the drift bench at
tt gave Tck = 13.5 µs at code 32 instead of about 9.8 µs.

Cause: the NMOS diode that makes vbn carried 110 nA at code 32 instead of
146 nA. The base and unit ratios (86 and 63 units) had been set so that a load
NMOS with its drain at vdd/2 read I_osc, and at Vds = 0.6 V the w=1u l=2u
device carries about 36 % more than in its diode connection (DIBL). The ring
itself had been sized against an ideal bias whose vbp copy device also sat at
a high Vds, so its charging current was about 1.3 I_osc.

Fix: the reference and base arrays are now 70 units each, so the vbn diode
carries 100 nA × (70 + code)/70 (102.3, 146.1 and 194.4 nA at codes 0, 30 and
63 in a DC sweep at tt). The NMOS copy that feeds the vbp diode is 0.71 µm wide
so that the two diodes carry the same current within 3 %. The ring capacitor
went from 17.4 µm to 15.6 µm square, which gave Tck = 9.78 µs at code 32
(drift bench, tt, 27 °C).

1.2 Timestep too small at din edges
-----------------------------------

Failure: with the final sq_buf, ngspice stopped with "timestep too small" at
node vbn on din edges.

Cause: not found. gmin, abstol, maxord = 2 and a 5 fF load on vbn did not help.

Fix: the simulator option cshunt = 1e-15 (1 fF from every node to ground),
which lengthens Tck by about 0.4 % at tt.

1.3 Timestep too small once the ring runs
-----------------------------------------

Failure: the drift bench stopped with "timestep too small" a few hundred
microseconds after the ring was released (trouble reported at t0, t3, enable
or din, whichever bench-driven node came first), in 8 of 10 mismatch samples
too. The cdr and cal benches stopped the same way between 350 µs and 1.05 ms.
Decks that failed under the sign-off command often ran through by hand.

Cause: sq_buf had three minimum NMOS in series at its input. While the input
was low their two inner nodes had no path but subthreshold leakage, so the
Newton iteration on them was close to singular, and the outcome changed with
the integration method and even with OMP_NUM_THREADS (the sign-off command
sets it to 1, and with it the drift deck failed by hand as well). A separate
defect made the d_cosim runs depend on their environment: the Verilator shim
of ngspice's vlnggen frees the VerilatedContext at the end of its set-up call
while the model keeps using it.

Fix: the stack is one NMOS of three times minimum length (w = 0.15 µm,
l = 0.39 µm), which keeps the switch point near 0.5 V and has no inner node.
The benches use trapezoidal integration (method = trap, reltol = 1e-3,
maximum step 100 ns). With both, the drift bench ran at tt (-40, 27 and
85 °C), ss and ff without a failure, where Gear integration still failed
once. The shim is rebuilt from a copy of the ngspice sources with the context
kept alive (rtl/cosim/verilator_shim.patch).

Attempts that did not cure it, each on the drift bench in the sign-off
command: Gear at reltol = 1e-3, 3e-4 and 1e-4 (1e-4 passed one case only),
backward Euler (maxord = 1), no cshunt, gmin = 1e-14, kit buffers in place of
the 1 kOhm trim drivers, and hysteresis on the adc_bridge thresholds of
cal_logic (cdr bench).

1.4 Whole-circuit transients stop at d_cosim events
---------------------------------------------------

Failure: with the fixes of 1.3, the cdr, cal and cal_data benches still stop
with "timestep too small; cause unrecorded" under the sign-off command, at
times that change from run to run of the same deck in another environment.
The cdr bench stopped at 1.41 ms at tt, 356 µs at ss and 322 µs at ff, and
cal_data at 282 µs. At ss and ff the stop came exactly as the ring clock
crossed mid-supply, which is where the input buffer of cal_logic switches and
hands an event to d_cosim. The cal bench at tt ran through once (code 30, done
724 µs after enable, period error 0.42 %).

Cause: not found. "cause unrecorded" means that no analog node or device was
blamed, which points at the event side. d_cosim declares its model
irreversible, runs it only after each accepted step and cuts the step back
when the model answers in the past. With irreversible = 0 the run went
through but d_cosim never ran the model, so every logic output stayed at
zero.

Attempts, each on the cdr bench under the sign-off command: hysteresis on the
input bridges (stopped at 629 µs, tt), 20 fF on the buffer outputs that feed
the bridges (162 µs, ss), the bridge on the slow ring clock ahead of the
buffer (722 µs, ss), the ngspice default trtol of 1 for XSPICE decks
(178 µs, tt), and Gear integration at reltol = 1e-3 without cshunt (353 µs,
tt, before the sq_buf change).

A probe of the cal bench at ss with the receiver flip-flop taken off clk went
through 1.1 ms: code 18, done 687.5 µs after enable, period error 0.42 %, and
the first edge after the release that starts calibration 7.6 % of Tb from
Tb/2, as case S1 of the design review predicts. Probes with 10 ns edges on the
dac bridges or a d_cosim delay of 10 ps also passed the point where the plain
deck stops. Each of them changes the run, so none of them proves a cure, but
together with section 1.5 they pointed at the slow clk edge into the kit
flip-flop. A further probe with a kit buffer (sg13g2_buf_1) between sq_buf
and clk did not cure it: the cdr bench still stopped at 1.10 ms at tt and
1.13 ms at ss, during the packet.

Status: the review of the first landing showed the stops to be analog, not a
d_cosim defect: the same deck with cal_logic replaced by fixed levels stopped
at the same instant. They came at slow edges into kit cells, which sections
1.9 to 1.11 remove; the whole-circuit benches are back in
signoff/barsync.toml.

1.5 Receiver flip-flop misses clock edges
-----------------------------------------

Failure: the record that the cdr bench at tt (make typ) wrote before it
stopped at 1.41 ms holds the calibration (code 30, done 724 µs after enable,
period error 0.42 %) and the first 35 bits of the packet. The first clock
edge after each of the 17 gate releases lies within 1.42 % of Tb/2 of its
release, and every clock edge falls inside its bit with data at the right
level, but the receiver flip-flop kept its old output at the edges of bits
6, 7 and 32, so three bits count as errors.

Cause: not found. The clk edge from sq_buf is current-limited and takes about
100 ns, far slower than the kit flip-flop is characterised for, and the
trapezoidal integration at trtol = 7 with a 100 ns maximum step resolves the
flip-flop's inner nodes coarsely. Either can make a flip-flop miss an edge.
A buffered clock output or a tighter step on the receiver would separate the
two.

Status: both causes were real. The flip-flop alone mis-sampled under the
landing's settings (section 1.10), and inside the whole circuit its latch
flipped under every setting with the default chgtol (section 1.11).

1.6 CPU time of the d_cosim benches
-----------------------------------

Failure: the first cdr run at tt had not finished after 20 minutes of CPU.

Cause: ngspice forces trtol to 1 in a deck with XSPICE devices, and every
clk_ref edge costs about 15 timepoints and 60 Newton iterations. Each iteration
evaluates about 190 PSP transistors (2.1 ms), so the 4000 reference cycles
dominate the run. Without clk_ref edges the same 60 µs took 15 s instead of
231 s.

Fix: set xtrtol = 7 in the start-up of every run and reltol = 1e-3 (the
ngspice default). On the drift bench at tt, reltol = 1e-3 gave Tck = 9.7770 µs
against 9.7775 µs with 1e-4. The CPU time is still well above the plan, and
is listed in section 2.

Status: superseded. trtol = 7 let the kit flip-flop sample wrongly
(section 1.10), so the benches run at trtol 1 and reltol 1e-4 and pay the
CPU time of section 2.

1.7 Verilator library named from .v files only
----------------------------------------------

Failure: vlnggen wrote its library as ".so" for SystemVerilog sources.

Cause: the script takes the output name from the first argument that ends in
".v".

Fix: the Makefile renames the library to cal_logic_cosim.so.

1.8 One cal_logic per deck
--------------------------

Failure: two cal_logic instances in one deck crashed ngspice, or lost output
changes of the first instance.

Cause: the vlnggen shim keeps its output history in one static array.

Fix: every bench has one cal_logic. The run with data on din during
calibration repeats the transient in the same deck (alterparam, reset, run),
which gave the same code and done time as a separate run.

1.9 Slow clk and ddin edges into kit cells
------------------------------------------

Failure: the current-limited squarer drove clk and ddin with 10 to 90 %
edges of 200 to 300 ns, which no standard-cell receiver is characterised for,
and every recorded stop of the whole circuit fell inside such an edge with an
inner node of a kit cell at mid-rail. A kit buffer placed inside sq_buf made
clk sharp but moved the slow edge into the buffer, where the tt deck stopped
at 877 µs.

Cause: the squarer's output stage was the current-limited inverter itself,
so its edge lasted as long as I_osc took to swing the output.

Fix: sq_buf keeps its current-limited first inversion (node first) and ends
in a sharpening chain inside the cell: a minimum inverter (w = 0.15 µm,
l = 0.13 µm), whose crowbar current during the slow edge of first stays near
10 µA, then an output inverter (PMOS 0.6 µm, NMOS 0.3 µm) that drives the
flip-flop clock pin and the wire. There are still three inversions, so ddin is
in phase with din. On the short core deck of section 1.11 (bias_trim at code
32, the gated core in reception, the receiver flip-flop on clk and ddin,
340 µs, Gear at reltol 1e-4, trtol 1, chgtol 1e-16) the slowest 10 to 90 %
edge was 2.49 ns on clk and 2.25 ns on ddin at ss, 1.42 and 1.28 ns at tt,
and 2.54 and 2.46 ns at ff, while first takes 74 to 176 ns. The same deck
without chgtol gave an active power of 1.000 µW at tt against 0.982 µW with
the landing's squarer, so the chain's crowbar costs about 0.02 µW. The cdr
bench prints the slowest edges of the whole run as clk_edge_ns and
ddin_edge_ns, held to 5 ns by rows of the project's own.

1.10 Simulator settings that simulate a kit flip-flop right
-----------------------------------------------------------

Failure: the kit flip-flop alone (sg13g2_dfrbp_1 at ss, -40 °C, D and clock
through 10 kOhm, 200 rising clock edges every 10 µs, three changes of D; the
flop bench) changed q away from a rising clock edge, and sampled wrongly,
under the landing's settings (trapezoidal, reltol 1e-3, trtol 7 through
xtrtol); the review of the first landing lists those runs. Under Gear at
reltol 1e-4 and trtol 1, which the review found right, the flop bench with
240 ns clock edges sampled every edge right but changed q 11 times away from
a rising edge: a glitch of about 13 ns on q at five rising edges with D
steady, and q following D at three falling edges.

Cause: ngspice limits each step by the truncation error of every stored
charge, against a tolerance of reltol times the larger of the charge and
chgtol, divided by the step (CKTterr in the ngspice sources). chgtol is
1e-14 C by default, while an inner node of a kit cell holds about 1 fF, so
1e-15 C at 1.08 V. The floor sets the tolerance on those nodes at ten times
their whole charge, so a latch node can move by a volt in one step without
the step being rejected.

Fix: chgtol below the charge of a kit cell's node, 1e-15 in [spice] of
signoff/barsync.toml (section 1.12 gives the choice between 1e-15 and 1e-16).
The flop bench at ss then changed q only at rising edges and sampled all 400
edges right, the same as a reference run with a 2 ns maximum step. Gear at
reltol 3e-4 with chgtol 1e-16 or 1e-15 stopped with "timestep too small" at
node clk in the 240 ns case (720 µs and 185 µs), so reltol stays at 1e-4:

.. list-table:: Flop bench at ss (signoff sim, and the same deck by hand for the reference)
   :header-rows: 1

   * - Method, reltol, trtol, chgtol, maximum step
     - 240 ns edges: wrong samples, stray changes
     - 2 ns edges: wrong samples, stray changes
     - Time points of the 240 ns case
   * - Gear, 1e-4, 1, 1e-14, 100 ns
     - 0, 11
     - 0, 0
     - 40,536
   * - Gear, 1e-4, 1, 1e-16, 100 ns
     - 0, 0
     - 0, 0
     - 84,756
   * - Gear, 1e-4, 1, 1e-15, 100 ns
     - 0, 0
     - 0, 0
     - not counted (82 s of CPU for both cases, as with 1e-16)
   * - Gear, 1e-4, 1, 1e-14, 2 ns (reference)
     - 0, 0
     - not run
     - 1,009,694

The xtrtol = 7 of section 1.6 is gone: trtol is 1, as ngspice sets it for a
deck with XSPICE devices.

1.11 Receiver latch flips with clk low inside the whole circuit
---------------------------------------------------------------

Failure: inside the whole circuit the receiver flip-flop changed q with clk
low, under every setting that the review of the first landing tried, while
the same cell alone was right with sharp edges. With the sharpened sq_buf a
short core deck (bias_trim at code 32, osc_en rising at 110 µs, done held
high, din edges at 150, 200, 230, 240, 250 and 300 µs through 10 kOhm, the
receiver on clk and ddin, 340 µs) still showed it at ss. A probe of the
slave latch node of the receiver showed it jumping by 1 V in one step of
about 1 ns while clk sat at 0 V and the flip-flop's inner clocks were at
their rails, at moments when the squarer's node first crossed mid-rail
elsewhere in the deck.

Cause: the truncation-error floor of section 1.10. The step is chosen by the
deck's larger charges, and a step in which the Newton iterations pass through
another state lets the bistable latch converge to its other state, a solution
of the step's equations once the step is much longer than the latch's
regeneration time. With chgtol below the latch's charge the step control
sees the jump and rejects it. This mechanism is inferred from the ngspice
step control and the runs below; the runs show only that chgtol = 1e-16
removes every stray change at ss, tt and ff, with the same q edges within
0.1 ns as chgtol = 1e-17.

.. list-table:: Short core deck, ss unless named (ngspice by hand, one thread)
   :header-rows: 1

   * - Method, reltol, chgtol, other change
     - Changes of q away from a rising clk edge (of 6 true ones)
     - CPU
   * - Gear, 1e-4, 1e-14
     - 8
     - 36.6 s
   * - the same, KLU solver
     - 8
     - 35.3 s
   * - the same, itl4 = 100
     - 8
     - 36.8 s
   * - the same, maximum step 20 ns
     - 7
     - 34.3 s
   * - the same, maximum step 10 ns
     - 0 beyond the flop bench's 10 ns lead, but q fell 8 ns before the clk edge at 3 edges
     - 72.1 s
   * - trapezoidal, 1e-4, 1e-14, maximum step 10 ns
     - 1
     - 74.3 s
   * - Gear, 1e-3, 1e-16
     - 6
     - 43.3 s
   * - trapezoidal, 1e-3, 1e-16
     - stopped at 201.2 µs, 5 before the stop
     - 16.0 s
   * - Gear, 3e-4, 1e-16
     - 0
     - 57.2 s
   * - Gear, 1e-4, 1e-15
     - 0 (q edges within 0.6 ns of the 1e-16 run)
     - 57.5 s
   * - Gear, 1e-4, 1e-16
     - 0 (tt: 0, 71.8 s; ff: 0, 54.0 s)
     - 74.6 s
   * - Gear, 1e-4, 1e-17
     - 0 (q edges within 0.1 ns of the 1e-16 run)
     - 94.2 s

Fix: the benches run under Gear at reltol 1e-4, trtol 1 and chgtol 1e-15
with a 100 ns maximum step ([spice] of signoff/barsync.toml); section 1.12
explains why 1e-15 and not 1e-16, and section 4 compares whole runs with a
reference. The cdr bench
counts q changes away from a rising clk edge as q_stray_changes, with q
allowed to lead the clk crossing by 2.5 ns (half the slowest clk edge
allowed) and to follow it by 20 ns, held to 0 by a row of the project's own.

1.12 CPU time of the whole-circuit benches
------------------------------------------

Failure: under Gear at reltol 1e-4, trtol 1 and chgtol 1e-16 the cdr runs
had not finished when the bench's time-out of 40 minutes stopped them, nor
the cal run at 30 minutes. The reference runs of section 4 (the same cdr
deck with a 10 ns maximum step) took 90 minutes of CPU at tt and 86 at ss.
Ten cal samples and three cdr runs at that rate cannot end inside CI's 120
minutes on 8 cores.

Cause: the 4 MHz clk_ref. A 200 µs segment of the cdr deck at tt held about
a hundred time points at each clk_ref edge, with a median step of 14 ps, and
few in between: each edge is a source breakpoint, after which ngspice
restarts at a small first-order step, and the kit input buffer's fast inner
nodes hold the step down. The d_cosim input that the buffer drives has no
capacitance, so the buffer's output edge was a few ps long.

Fix: three changes, each measured on the same 200 µs segment (ngspice by
hand, one thread, each run alone or with up to five others).

.. list-table::
   :header-rows: 1

   * - Settings of the segment
     - Time points
     - CPU
   * - chgtol 1e-14 (ngspice's default)
     - 83,102
     - 437 s
   * - the same, KLU solver
     - 83,078
     - 418 s
   * - chgtol 1e-15
     - 140,148
     - 712 s
   * - chgtol 1e-16
     - 234,055
     - 1,066 s
   * - chgtol 1e-16, KLU solver
     - 234,036
     - 923 s
   * - chgtol 1e-15, with the logic's input loads
     - 167,328
     - 609 s

The benches use chgtol 1e-15, which simulated the flip-flop alone and the
short core deck right (sections 1.10 and 1.11). Each logic input buffer now
drives the pins that synthesis of cal_logic puts on its net (42 flip-flop
clocks on clk_ref, 130 fF with wire; two reset pins on enable, 12 fF; one D
pin on osc_clk, 5 fF), from the kit's typical Liberty. The cal bench ends at
0.85 ms, where done at 690 to 750 µs leaves at least seven periods to measure.
cal_data, two calibrations in one deck, runs outside CI by make cal_data,
as the review of the changed plan allows (finding C4). The CPU of each bench
is listed in section 2.

1.13 Estimated wire loads fail LVS
----------------------------------

Failure: the first LVS of the drawn core through the sign-off command failed
on the cparasitic capacitors (2 fF on each cs_stage output, 1 to 2 fF inside
sq_buf and on gate and gate_b) that stood in the leaf schematics for wiring.

Cause: an ideal capacitor has no drawn device to match.

Fix: the estimated loads are gone from cs_stage, sq_buf and edge_xnor, and
every whole-circuit bench now simulates gated_core from its Magic extraction
(signoff/barsync.toml gives gated_core its layout key). A schematic run
(signoff sim --schematic) therefore lacks the wiring and is not used for any
figure.

1.14 Ring period 9 % long on the extracted core
-----------------------------------------------

Failure: the trim_sweep bench at tt and code 22 gave 9.906 µs on the
schematic (with its estimated loads) and 10.825 µs on the first extraction.

Cause: the drawn wiring adds 22, 22 and 53 fF to the ring nodes o1, o2 and
o3 (773 fF over the whole core), where the schematic carried 2 fF. Every net
of the first cut has its own metal4 track along the whole row, and o3 runs
from the third stage back to the first and on to the squarer at the end of
the row.

Fix: the cap_cmim plate of cs_stage went from 15.6 µm to 14.8 µm square in
the schematic and the layout script together (9.840 µs at code 22). o3 still
carries about 35 fF more than o1 and o2, so the stages are not equally loaded.
A compact layout with the squarer beside the third stage would remove that.

1.15 First edge over mismatch above 5 %
---------------------------------------

Failure: the core bench (first_edge_core.sp, tt, code 32, extracted core,
ten mismatch samples with fixed seeds) gave a first-edge error of 0.11 to
5.86 % (sigma 1.83 %) and ring periods of 8.57 to 10.26 µs (sigma 0.6 µs),
against the review's estimate of 0.9 % sigma (finding C5).

Cause: the starving devices (NMOS 1 × 2 µm, PMOS 2 × 2 µm) run at about
140 nA in weak inversion, where the current mismatch is gm/Id times the
threshold mismatch, and the output diodes of bias_trim (NMOS 1 × 2 µm and the
0.71 × 2 µm copy that feeds the vbp diode) add a mismatch common to all
stages.

Fix: width and length of the starving devices and of the bias diodes were
doubled, which keeps their ratios: cs_stage NMOS 2 × 4 µm and PMOS 4 × 4 µm,
the sq_buf limiting devices 8 × 4 µm, the bias_trim diodes 2 × 4 µm (vbn) and
4 × 4 µm (vbp). The vbp copy is 1.54 × 4 µm, set by a DC operating point at
tt so that the two diodes carry the same current (145.4 and 145.6 nA at code
22). The same bench then gave 1.80 to 2.71 % (sigma 0.25 %) and periods of
8.85 to 10.05 µs (sigma 0.35 µs); the nominal run gave 2.80 % at tt.

1.16 Plate connection lost when the stage widened
-------------------------------------------------

Failure: after the device change of section 1.15 the core failed DRC
(TopMetal1 space, 1.64 µm, six places) and LVS (the cap_cmim top plates on
nets of their own).

Cause: the layout script centred the plate in the cell and dropped the
output stack at the out column. The wider devices made the cell wider, so the
out column fell outside the plate, and the TopMetal1 stack stood beside it.

Fix: the plate is placed 2 µm inside its right edge from the out column,
whatever the cell width, and the script stops with an error if the plate
does not fit. DRC, LVS and extraction pass through the sign-off command
(signoff/gated_core.toml).

1.17 No convergence with the single fingers of bias_trim
---------------------------------------------------------

Failure: with bias_trim drawn and simulated from its Magic extraction, the
trim_sweep bench at tt stopped at 3.7 µs, in power-down, with "timestep too
small" at the branch of the reference source, while every node stood still.

Cause: Magic extracts each finger of bias_trim as a device of its own, 369
in all, 211 of them 1 × 25 µm PMOS units in parallel groups. By hand, the
same deck failed without the extracted capacitors and with chgtol at 1e-14,
and ran with abstol at 1e-11 A or with the parallel fingers merged. Newton
iteration does not settle to the 1 pA current tolerance with that many
parallel subthreshold devices.

Fix: scripts/merge_parallel.py joins fingers that share all terminals, width
and length into one device with ng fingers (52 devices, the wiring
capacitance unchanged), and the configurations name that netlist as
bias_trim's extraction. The sign-off command matches it against the schematic
and against Magic's capacitance in every run. Mismatch is drawn for each
merged device as a whole, which has the same statistics as its fingers drawn
one by one.

1.18 Squarer edges above 5 ns on the extracted core
---------------------------------------------------

Failure: in the CI run on commit e6c0c76 (signoff run inside .ci/run on a
fresh clone, extracted core and bias) the slowest ddin edge was 5.32 ns at
ss and 5.03 ns at ff, against the 5 ns of row ddin_edge, and the clk edges
reached 4.70 ns. The schematic had given 1.2 to 1.8 ns.

Cause: the output inverter of sq_buf (PMOS 0.6 µm, NMOS 0.3 µm) had been
sized for a flip-flop pin and 2 fF of estimated wire. The drawn ddin and clk
nets carry 107 and 58 fF, ddin runs along the whole row, and 25 fF of it
couples to clk.

Fix: the output inverter is three times wider (PMOS 1.8 µm, NMOS 0.9 µm).
DRC and LVS pass with the same block size. The cdr bench at ss and ff
(signoff sim, by hand, extracted blocks) then gave ddin edges of 4.31 and
3.82 ns and clk edges of 3.93 and 3.79 ns, with the same codes, period
errors, first edges and bit errors as before. The edges still lie above the
2 ns of the architecture's budget: the gain was far less than the width,
so the second stage, of minimum devices, now limits the edge into the wider
gate, and a chain that widens stage by stage would be the next step.

1.19 Done after 1.7 ms with a dead ring
---------------------------------------

Failure: the logic bench (section 6) ran cal_logic around a ring that never
starts, and done rose 1732.55 µs after enable, against the 1 ms of row
done_time.

Cause: each trial window ended only when its count saturated at 1023
clk_ref cycles, so six trials of a dead ring took six full windows.

First fix, withdrawn: every window ended as soon as the count passed the
threshold of 318, with the same decision, since a count only grows. In the
CI run on commit 6e66cc4 (.ci/run on a fresh clone) the cdr bench at ss then
gave a clk edge of 6.67 ns, against the 5 ns of row clk_edge. That edge rose
0.65 µs after trim0 switched on at 596.26 µs: a window that ends on the
count ends at any phase of the ring, and the bias, still settling from the
trim step, slowed the squarer inside the next clk edge. A window that ends
on its last edge changes the trim two to three clk_ref cycles after a
rising clk edge, with the next edge about Tck/2 away.

Fix: only the wait for the first ring edge ends once the count passes the
threshold. A running ring gives its first edge within one period (about 60
counts), so it never reaches that end, and its windows end on their last
edge as before. The logic bench (python3 scripts/logic_bench.py, by hand)
then gave 0 failures and done 676.55 µs after enable for the dead ring, and
855.55 µs for the slowest running ring (T32 of 15 µs, outside the trim
range). The cdr bench at ss on the fix (signoff sim, by hand) gave a clk
edge of 3.93 ns and a ddin edge of 4.31 ns, code 6, a period error of
0.53 %, done 687.5 µs after enable and no bit error, as before the first
fix. The other corners and the cal samples were not rerun on it.

1.20 Whole-circuit runs spent on the clk_ref buffer
---------------------------------------------------

Failure: a cdr run took about 60 minutes of CPU and a cal sample 45 to 55,
so CI took 96 to 113 minutes of its 120 and cal_data ran outside it.

Cause: the kit input buffer on clk_ref and its 130 fF pin load. Every time
point evaluates every transistor of the IP, and the buffer's fast inner
nodes and the 130 ps tail of its load added about 160 points to each clk_ref
cycle. The first 200 µs of the cal deck at tt (signoff sim, extracted core
and bias, three runs side by side) are compared in the following table. The
times in this section and the next are ngspice's analysis times, which count
elapsed time. With no more runs than cores they are close to CPU time.

.. list-table::
   :header-rows: 1

   * - clk_ref path into the bridge
     - Time points
     - Newton iterations
     - CPU
   * - kit buffer, 130 fF pin load (as before)
     - 224,720
     - 660,767
     - 611 s
   * - straight from the port, 3.7 fF
     - 64,222
     - 151,310
     - 134 s
   * - straight from the port, 14.8 fF
     - 78,270
     - 179,535
     - 160 s

Fix: clk_ref enters the bridge straight from the port, loaded by A of the
routed clock-tree root (clkbuf_0_clk_ref, an sg13g2_buf_4), 3.7 fF in the
kit's typical Liberty. The 11 fF of wire that the flow's SPEF gives that net
runs to a pin on the edge of the flow's own die, and is left out. The other
logic inputs and every logic output keep their kit buffers. The same 3.7 fF
segment, run again two hours later beside one other run, took 161 s for the
same 151,310 iterations, so CPU figures on this machine move by about 20 %
from hour to hour.

1.21 The next cost: four breakpoints in every clk_ref cycle
-----------------------------------------------------------

Failure: with the buffer gone, cdr runs still took 18.5 minutes of CPU
(signoff sim at tt and ss, seven runs on the eight cores), against the
architecture's 15.

Cause: the reference pulse. The time points of one cal sample at tt are
given per phase in the following table.

.. list-table::
   :header-rows: 1

   * - Phase of the cal run (tt, sample 2)
     - Time points per µs
   * - ring held, clk_ref running (0 to 110 µs)
     - 250
   * - calibrating, clk_ref running
     - 303
   * - after done, clk_ref stopped
     - 76

Inside one clk_ref cycle the step restarts at 0.2 to 40 ps after each of the
four corners of the pulse and doubles from there, about 67 accepted points
a cycle. A deck of the pulse, its 1 kΩ and 3.7 fF alone gives 61 accepted and
7.5 rejected points a cycle, and 51 to 62 with no load, 10 ns edges or a PWL
source, so the count comes from ngspice's restart at each source breakpoint
and not from the IP. Between ring edges the step is held near 27 ns by the
truncation error of the slowly ramping stage nodes, and each clk edge costs
about 150 points. In the cdr bench clk_ref ran to 1 ms, so about 28 % of its
cycles came after done.

Attempts, each recorded:

- An event-driven reference (d_osc, an AND with done, and a dac_bridge with
  2 ns edges through 1 kΩ) stops cleanly at done, but each of its edges
  forced a step back. The deck of the source alone gave 70 accepted and 16
  rejected points a cycle, and a cal sample at tt took 793 s against 669 s.
  It was dropped.
- A start wait of 50 µs in place of 100 µs would save about 4 % of a run.
  The drift bench with osc_en 50 µs after enable gave a settle error of
  0.47 % at tt, 1.81 % at ss and 0.069 % at ff, against the 0.1 % of row
  bias_settling, so the start wait stays 100 µs.

Fix: the cdr and cal decks stop at done (stop when), cut the pulse to the
cycles already begun (alter) and resume, as the system that owns the
reference stops it once done rises. No breakpoint of clk_ref is left after
done. The run under data of cal_data keeps clk_ref to 1 ms, so a reference
that runs on after done is still simulated in CI. The cdr packet starts at 0.85 ms in place of
1.05 ms, which leaves at least ten periods from done + 2 Tb for the period
error, and the run ends at 1.55 ms. The cdr runs then took 935, 913 and
906 s at tt, ss and ff, and a cal sample 695 s (signoff sim, four to seven
runs on the eight cores). CPU at each corner in CI is given in section 2.2.

Two changes order the work of CI. signoff runs a configuration's benches in
the order of its rows, locked rows first, so cal_data, the longest run at
about 30 minutes of CPU, started only after the 13 cdr and cal runs when it
sat in signoff/barsync.toml, and a CI run with it there was projected past
an hour and stopped. It now has a configuration of its own, signoff/cal_data.toml,
which starts at once beside the others. The rows bias_settling and
bias_settling_mismatch read the first run of the drift deck alone (bench
settle, room_run = 0), since the 27 °C run is needed only by the drift rows,
which halves 13 of its 15 runs.

1.22 cal_data on the critical path, and cdr just over its budget
-----------------------------------------------------------------

Failure: after section 1.21, cal_data took about 29 minutes of CPU in one
process and set the length of CI (36 min 51 s and 45 min 18 s for the same
circuits, section 2.2), and a cdr run took about 15.6 minutes against the 15
of the architecture's CPU budget. The CPU figures of section 2.2 were read
from ps by hand, because ngspice's rusage gives elapsed time on this build.

Causes, read from the runs' records:

- The quiet run of cal_data went on for 375 µs after done, with the
  reference stopped, to measure a period that no row reads (28,000 points
  of its 243,000).
- The run under data kept clk_ref running to 1 ms, about 270 µs after
  done, at 250 points a microsecond.
- cal, cal_data and the drift deck carried the receiver flip-flop (34 kit
  transistors of the about 220 in a whole-circuit run), though none of them
  reads q. Every Newton iteration evaluates every transistor, and the
  matrix load is 90 % of a run's time (cdr at tt: 840 s of 938 s).
- cdr is at the floor of section 1.21. Of its 295,463 points (signoff sim at
  tt, two runs on the eight cores), 214,000 fall in the 726 µs up to done
  (250 a microsecond with the ring held, 303 while calibrating) and 81,000
  in the 825 µs after it (76 a microsecond quiet, 108 in the packet).

Fix:

- scripts/ngspice_cpu.sh, called from the .control blocks of cdr, cal and
  cal_data, reads the CPU of its ngspice process from the kernel (utime and
  stime), and the posts print it as cpu_min with the accepted time points
  as time_points, so every CI run measures the budget.
- The quiet run of cal_data ends 1 µs after done (its last trim bit
  settles 1.6 ns after done crosses half the supply), and its post reads
  only the code there. The run under data stops the reference at done,
  as cdr and cal do. The only path from clk_ref to an analog net is
  through the logic's outputs, and the logic bench holds trim, done and
  osc_en for its hold cycles of clk_ref after done, so no analog case is
  lost with it.
- cal, cal_data and drift load clk and data (ddin in drift) with the
  receiver's pin capacitances alone: CLK 2.80 fF and D 1.55 fF of
  sg13g2_dfrbp_1 in the kit's typical Liberty (benches/fixtures.sp,
  receiver_pins). cdr keeps the kit flip-flop, since its rows count the
  bits that it samples. The receiver's transistors come after the IP's in
  the netlist, so the mismatch samples draw the same values as before.

Runs (signoff sim at tt, up to twelve runs on the eight cores):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - cal, ten samples: codes
     - 17 to 32
     - 17 to 32 (the same code in each sample)
   * - cal, ten samples: period error
     - 0.03 to 0.53 %
     - 0.025 to 0.528 %
   * - cal, ten samples: CPU
     - 10.9 to 11.5 min (ps)
     - 9.07 to 9.25 min (cpu_min)
   * - cal_data: codes quiet and under data
     - 22 and 23
     - 22 and 23
   * - cal_data: period error under data
     - 0.53 %
     - 0.526 %
   * - cal_data: time points of the quiet run
     - 242,867
     - 214,868
   * - cal_data: time points of the run under data
     - not read
     - 261,298
   * - cal_data: CPU
     - about 29 min (ps)
     - 20.0 min (cpu_min)
   * - drift at tt: drift at -40 and 85 C
     - 0.52 and 2.07 %
     - 0.525 and 2.071 %
   * - cdr at tt: CPU (unchanged deck)
     - 15.5 to 15.7 min (ps, estimated)
     - 15.65 min (cpu_min), 295,463 points

Attempts at the cdr budget, each recorded (the first three in section 1.21):

1. An event-driven reference (d_osc): 793 s against 669 s on a cal sample.
2. A start wait of 50 µs: bias_settling missed (0.47 % at tt, 1.81 % at ss).
3. The reference stopped at done: from about 18.5 to 15.6 minutes.
4. A reference without breakpoints, 0.6·(1 + tanh(43.7·sin(2π·4 MHz·t))),
   which has 2 ns from 10 to 90 %: the source, 1 kΩ and 3.7 fF alone took
   109 accepted and 40 rejected points a cycle, against 61 and 7.5 for the
   pulse, because the truncation error then resolves each fast edge.
5. The extracted gated_core with its parallel fingers merged, as bias_trim
   is: 84 devices in place of 90, about 3 % of a run, too little to count
   and not taken.

The levers left are in the design: the six settling waits of 16 µs after
each trial code (about 10 % of a cdr run) and the receiver, which the cdr
rows need. The settling wait is an architecture budget and was not changed
here. The cdr figure stays in signoff/pending with its measured CPU.

1.23 Period mismatch set by the bias chain
------------------------------------------

Failure: the trim range covers the corners and mismatch one at a time, not
together (design review, finding M2). The code extremes over process are fs
at 1.08 V, -40 °C with bcs passives and ff at 1.32 V, 85 °C with wcs
passives, found with the trim_sweep deck at codes 0 and 63 at every process
at those two conditions (signoff sim, extracted core). The codes for
Tb = 10 µs, with the period following (78 + code)^-k, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Process
     - 1.08 V, -40 °C, bcs
     - 1.32 V, 85 °C, wcs
   * - tt
     - 4.33
     - 45.12
   * - ss
     - 6.53
     - 40.56
   * - ff
     - 4.73
     - 55.88
   * - sf
     - 6.25
     - 45.61
   * - fs
     - 2.46
     - 45.52

Over ten mismatch samples (a deck that runs codes 0 and 63 in one sample,
extracted core) the code for Tb spread with a sigma of 6.8 codes at fs and
6.1 at ff, mean ± 3 sigma -17.3 to 23.4 and 38.0 to 74.9. Five fs samples
need a code below 0. Even at nominal, fs sits 2.46 codes from the end, inside
the margin of 4 codes. make crossings runs fs only at 1.2 V and 27 °C, so it
had not shown this.

Cause: the bias chain that every stage shares. The trim_sweep bench was run
at tt and code 0 on the schematic netlists over ten samples, once with
mismatch on every device and once for each group of devices with mismatch on
that group alone (mm_ok = 0 on every other MOS, in copies of the netlists).
The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Mean period
     - Sigma
     - Share of the variance
   * - every device
     - 11.799 µs
     - 4.24 %
     - 100 %
   * - MVBN, the vbn diode (2 × 4 µm)
     - 11.503 µs
     - 3.16 %
     - 56 %
   * - MMIRN, the mirror into the vbp diode (1.54 × 4 µm)
     - 11.354 µs
     - 2.22 %
     - 27 %
   * - MVBP, the vbp diode (4 × 4 µm)
     - 11.431 µs
     - 0.72 %
     - 3 %
   * - MNS of the three ring stages (2 × 4 µm)
     - 11.436 µs
     - 0.45 %
     - 1 %
   * - MPS of the three ring stages (4 × 4 µm)
     - 11.423 µs
     - 0.25 %
     - 0.3 %
   * - every other device, the bench's reference mirror included
     - 11.463 µs
     - 1.81 %
     - 18 %

The shares add up to 1.06 of the full run's variance. A device with
mm_ok = 0 takes no random draw, so a device run alone takes the first values
of the seed, and MVBN, MMIRN and MVBP saw the same ten values (a spread of
0.86 of a sigma). Fitted against the drawn Vt, one sigma of MVBN moves the
period by 3.70 %, of MMIRN by 2.57 % and of MVBP by 0.83 %. MVBN sets every
stage's pull-down and, through MMIRN, its pull-up, so neither averages over
the stages. With the kit's coefficients (sigma of Vt 3.9 and 2.2 mV·µm for
NMOS and PMOS, over the root of the area) and a gm/Id of 26 and 24 per volt
in weak inversion, a current moves by about 10 %·µm and 5 %·µm over the root
of the area, so 1 % takes about 100 µm² of NMOS or 27 µm² of PMOS.

Attempts at the fix on the schematic and the extracted blocks:

1. MVBN 14 × 28 µm, MMIRN 10.78 × 28 µm, MVBP 10 × 10 µm, MNS 4 × 8 µm and
   MPS 6 × 6 µm, each at its old W/L. The period sigma at tt, code 0, fell
   to 1.93 % (extracted, ten samples), but the mean period rose from 12.9 to
   20.7 µs. An operating point showed why: at the same vbn, a 4 × 8 µm NMOS
   carried 37.8 nA and a 14 × 28 µm one 131 nA. Long devices of this kit
   have a lower threshold than short ones of the same W/L, so a mirror must
   keep its diode's length.
2. One length in each mirror: MVBN, MMIRN and every MNS at 16 µm (MVBN and
   MNS 8 µm wide, MMIRN 6.7 µm for the old pull-up to pull-down ratio of
   0.81 at mid-supply), MVBP and every MPS 8 × 8 µm. The period sigma at
   code 0 over ten samples was 1.81 % at tt, 2.15 % at ss, 1.08 V, -40 °C,
   bcs and 1.26 % at ff, 1.32 V, 85 °C, wcs (extracted, trim_sweep). The
   codes for Tb at base 78 moved to 4.9 (lowest, ss at 1.08 V, -40 °C, bcs;
   fs 5.9) and 65.0 (ff at 1.32 V, 85 °C, wcs), a current ratio of 1.72
   between the extremes against 1.66 before.
3. The second resizing with the reference copy MREF and MCOPY at
   8 × 40 µm in place of 4 × 20 µm: the period sigma at tt, code 0, fell from
   1.81 to 1.55 % over the same ten samples (extracted, trim_sweep).

Attempts that followed, on the extracted blocks:

4. MVBN 16 × 16 µm and MVBP 16 × 8 µm, each twice its stage mirror, with
   MMIRN 13.4 × 16 µm, MREF and MCOPY 16 × 40 µm and the PMOS reference
   diode cut from 70 to 36 units, so the stages keep their current. The
   period sigma at tt, code 0, was 1.40 % (trim_sweep, ten samples), and the
   current ratio between the extremes fell to 1.32. A 30-unit diode, which
   centres that range, gave 1.81 % on another draw of the ten samples,
   because the redrawn array reorders the extracted devices. An operating
   point of bias_trim with each gate shifted by one Pelgrom sigma
   (scripts/bias_mismatch.py) then put 1.8 % of period sigma in the bench's
   own 4 × 4 µm reference mirror alone, more than in the whole IP.
5. The bench's reference mirror at 16 × 16 µm (0.3 % of the current for each
   device): 1.44 % at tt on the same draw. Mismatch on gated_core alone (every
   bias_trim and bench device at mm_ok = 0) gave 0.68 %.
6. The squarer's current limits at the diode lengths (MNL 32 × 16 µm and MPL
   16 × 8 µm, drawn as 8 µm fingers, because a 32 µm finger broke the
   latch-up rules LU.a and LU.b): the first edge of the core bench went to
   6.8, 6.7 and 6.9 % at tt, ss and ff. With the squarer at its landed
   8 × 4 µm devices the first edge was -2.1, 5.6 and 4.0 % (the sign says
   early or late). MNL four times wider, MPL half or twice as wide and a
   0.65 µm squarer input gave 5.7 to 9.6 % at ss or ff. The cause was the
   stage itself: MMIRN at 13.4 µm made the stage's pull-up 1.28 times its
   pull-down at mid-supply, against 0.81 in the landed stage, so the first
   half-period after a release no longer matched the squarer's switching
   point.
7. MVBP at 32 × 8 µm, which halves the pull-up and makes each falling node
   trip its successor at the NMOS threshold: the current ratio between the
   extremes rose to 1.58 and k fell to 0.85 at ff, 1.32 V, 85 °C. Not
   taken.

Fix: attempt 5 with MMIRN at 10 × 16 µm, which sets the pull-up to 0.80 of
the pull-down (130.7 and 103.5 nA at mid-supply, tt), the squarer at its
landed sizes, the cascodes MCASR and MCASC at 4 × 4 µm (their mismatch sets
0.45 % at 85 °C, where nref sits near 70 mV), and the range re-centred with
an 80-unit base against a 24-unit reference diode. The period sigma at tt,
code 0, over ten samples is 0.98 % (trim_sweep, extracted blocks, seeds 1
to 10). The operating-point shares of the bias chain at tt, with the
pull-up weight of 0.55 fitted on the landed ring, are given in the following
table. The stage mirrors' figures are divided by the root of three, since
each stage draws its own.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (µm)
     - Period sigma
   * - MVBN, the vbn diode
     - 16 × 16
     - 0.60 %
   * - MMIRN, the copy into the vbp diode
     - 10 × 16
     - 0.41 %
   * - MREF and MCOPY, the reference copy
     - 16 × 40
     - 0.39 % each
   * - bench reference mirror
     - 16 × 16
     - 0.32 % each
   * - MVBP, the vbp diode
     - 16 × 8
     - 0.25 %
   * - MNS and MPS, the stage mirrors
     - 8 × 16 and 8 × 8
     - 0.23 and 0.20 %
   * - MPREF and MBASE, the unit array
     - 24 and 80 units of 1 × 25
     - 0.21 and 0.12 %
   * - all of bias_trim and the bench
     -
     - 1.12 %

Every starving mirror of a stage keeps its diode's length, since the long
devices of this PDK have the lower threshold (attempt 1). At tt the diode
voltages are low (vbn 0.14 V, nref 0.13 V, 0.07 V at ff and 85 °C), so the
diodes run close to their saturation limit. That is where the cascodes
matter.

The resized chain narrowed the range more than the sigma did. The current
for Tb between the lowest and the highest corner fell from 1.66 to 1.38 times.
At a fixed code the stage pull-down current rises by 27 % from fs at 1.08 V,
-40 °C to sf at 1.32 V, 85 °C (116.1 and 147.0 nA, operating points of
bias_trim), against 9 % in the landed chain (137.3 and 149.4 nA), so the
bias now carries part of the spread that the trim carried. The period at a fixed code now follows VDD^1.17 at tt,
27 °C (12.82, 14.53 and 16.21 µs at code 0 and 1.08, 1.2 and 1.32 V,
trim_sweep), against VDD^0.8 in the landed stage, so the stage still
follows the supply (design review, finding N1) and a supply step after
calibration moves the ring more than before. Temperature and process now
offset it.

The trim range is still open. The stage current at a fixed code now rises
with temperature, so the ring is slowest cold and fastest hot, the reverse of
the landed design. The corners where the code is lowest and highest moved
from the architecture's pair (1.08 V, -40 °C, bcs and 1.32 V, 85 °C, wcs) to
the crossed pair. The codes for Tb without mismatch (trim_sweep at codes 0
and 63 of every process, by hand) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Process
     - 1.08 V, 85 °C, bcs
     - 1.32 V, -40 °C, wcs
   * - tt
     - 7.10
     - 61.69
   * - ss
     - 4.79
     - 57.86
   * - ff
     - 8.10
     - 65.47
   * - sf
     - 9.61
     - 63.37
   * - fs
     - 3.87
     - 59.64

Between fs at 1.08 V, 85 °C and ff at 1.32 V, -40 °C the current for Tb
spans 1.73 times, as wide as the landed design's 1.66 between its own
extremes, so the resizing narrowed the mismatch but not the spread over
corners. With a base of 80 and the 24-unit diode, fs sits 0.1 code inside
the 4-code margin and ff needs code 65.5, past the end of the range, where
such a part trims to code 63 about 1.9 % slow. Centring both ends needs a
smaller unit and base (a 22-unit diode with a base of 74 puts them at 2.9 and
59.4), which still misses the margin and gives 1.56 % at code 0. The lever
left is the one of design review N1: a bias whose current does not rise with
temperature, together with a stage that follows the supply less. The
trim_range configuration holds both pairs of corners, and the crossed pair
stands in signoff/pending.

The squarer's current limits had to follow as well. With the landed
8 × 4 µm MNL and MPL, the short devices on the long diodes carried about
2 × I_osc each, against 7 and 2 × I_osc before, and the CI run of dfe50a3
measured clk edges of 5.95 ns and ddin edges of 6.42 ns at ss (rows clk_edge
and ddin_edge, limit 5 ns; 5.59 and 6.00 ns at tt). The slow edge was clk
falling, which follows the squarer's first node falling through MNL. MNL is
now five 8 × 4 µm fingers (1.47 µA at tt, 0.74 µA at ss, operating points)
and MPL two (0.41 and 0.34 µA). On the core bench the slowest clk edge fell
from 5.62 to 2.90 ns at tt and from 5.19 to 4.63 ns at ss, where the slowest
is the first rising edge after one release and the others take 3.41 ns, and
the first edge stayed at 0.77, 0.54 and 1.27 % at tt, ss and ff. MNL alone at
five fingers gave 3.91 ns at ss. The planted fault that narrows the vbp copy
was moved from half to 0.6 of the width: at half width the ss ring ran too
slowly for the core post to measure its period, and at 0.7 the first edge
stayed within 5 % (2.3, 4.4 and 0.5 %), while at 0.6 it reads 100, 100 and
11.2 % at tt, ss and ff (core bench, with the squarer's earlier 8 × 4 µm limits; the CI run checks it on the wider ones).

The hot power-down current also rose. At ff, 1.32 V, 85 °C it is 60.3 nA
against 48.0 nA before (pdn bench), over the stretch limit of 50 nA. Of the
core's 52.9 nA, 22 nA flows in the off MNS of the first ring stage (an
operating point of the extracted core with enable low), which holds the full
supply because the stage's set device pulls its output high while its input
is high. The 8 × 16 µm device leaks more than the 2 × 4 µm one at the same
W/L, as long devices of this PDK have the lower threshold. The row is a
stretch row and gates nothing, and it stood in signoff/pending.

The stacked chain of section 1.25 replaced this chain, and the open items
of this section are taken up there.

1.24 Short pulses on din cleared the ring (open)
------------------------------------------------

Failure: a pulse of a few hundred nanoseconds on din inside a run of equal
bits was filtered by the delay stage, so ddin did not move, but edge_xnor
saw din and ddin differ and cleared the ring. The ring restarted late and
the last bit of that run was lost at tt (design review, finding M5).

Cause: edge_xnor compared the raw din with the delayed one, so any pulse
that the delay stage swallowed still looked like an edge to the detector.

Fix: din_filter, a starved stage at half I_osc on an 8.4 × 8.4 µm cap_cmim
plate, with a long-channel threshold inverter and two sharpening inverters.
The filtered din (dinf) feeds both the delay block and edge_xnor, so ddin
and the gate carry the same added delay and clk still lines up with data.
The width it rejects follows the ring's bias. With its first mirrors (MPS
2/4 µm and MNS 1/4 µm, half the W/L of the bias diodes and of their length)
it rejected pulses of up to 0.9/0.8 µs (positive/negative) at tt,
1.1/1.0 µs at ss and 0.7/0.7 µs at ff at the trimmed code, and its delay was
0.93/0.87, 1.16/1.06 and 0.76/0.73 µs (schematic, steps of 0.1 µs). At code
63, where the current is highest, tt rejected up to 0.6/0.5 µs.

Three failures were met on the way:

- The first probe had a dead ring: the instance listed the filter's ports
  in another order than xschem writes its .subckt line, which shorted en,
  vbp and vbn. The instance now follows the netlist's order.
- The first cut, with the ring stage's full mirrors and a 9.6 µm plate,
  rejected only up to 0.5 µs at tt and code 22, too little at code 63. The
  mirrors were halved and the plate set to 8.4 µm.
- With a 0.45 µm threshold PMOS a rising din passed 0.16 µs later than a
  falling one at tt, which shortens the margin of runs of ones. At 0.6 µm the
  skew is 0.06 µs at tt, 0.09 µs at ss and 0.04 µs at ff.

sq_buf was not used as the squarer, because its switching point is set by
the NMOS (the delay stage's 1.88/1.05 µs at tt and 2.01/0.62 µs at ff), so it
would add that skew again and reject least at ff.

With the first mirrors, the first pulse deck (below) held rows
pulse_releases, pulse_bits_lost and pulse_edges_missed at 0 at tt, ss and
ff, and the planted fault filter_bypass (the detector wired to the raw din)
made 30 releases and lost 9 to 12 bits. A .ci/run on a fresh clone with
them ended signoff/barsync.toml and signoff/cal_data.toml with SIGNOFF PASS
(cdr codes 22, 6 and 56, no bit error, first edge 2.78, 0.60 and 3.56 %,
cdr CPU 17.8 to 18.5 minutes), and the core configuration with SIGNOFF PASS,
its three planted faults caught in 1,294 s, but the run took 65 min 0 s.
The core configuration, on two cores, had gained three pulse runs of about
6 minutes of CPU each and the same three again for the fault, so it set the
length of CI, and the filter was left out of the design until that
configuration was rebalanced.

The bench din_pulse_core runs bias_trim and the extracted gated_core at
code 63. A first run lets the ring run free from osc_en at 110 µs with din
still, and the bit time is taken from its second to fourth rising clk edge,
so that bits are lost to the pulses alone and not to the period at code 63.
The second run starts din at 115 µs, 3 µs after done, with six runs of four
equal bits, ones and zeros in turn. Each run holds five pulses, at 0.2 bits
(while the ring is still held after the run's edge), at 1.1 and 1.9 bits
(early and late in the second bit), at 2.5 bits (the middle of the third)
and at 3.8 bits (late in the last). The widths of 50, 150 and 300 ns turn
by one place from run to run, so every width meets every place once in a
run of ones and once in a run of zeros. The first deck sent the same 30
pulses one to a run in 30 runs of three bits, after a free run to 200 µs.
On the same layout at tt it took 6.94 minutes of CPU (108,670 time points
in its second run) against 2.21 minutes (33,099) for the present one
(cpu_min of the post, signoff sim with one job).

The filter's mirrors now follow the next resizing of the bias chain (MVBN
16/16 µm, MVBP 16/8 µm, ring stage MNS 8/16 µm and MPS 8/8 µm, the lengths
of section 1.23): MNS is 4/16 µm and MPS 4/8 µm, half the W/L of the ring
stage's at its lengths. That resizing is not in the design yet. On today's diodes (MVBN 2/4 µm, MVBP
4/4 µm) the long MNS carries about twice its share, because long devices of
this kit have a lower threshold, and the pulse bench gave the figures in the
following table (signoff sim, one run at each corner, extracted core, code
63, filter delays read from its records).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit time
     - Filter delay, din rising/falling
     - Releases
     - Bits lost
     - Edges missed
     - CPU
   * - tt
     - 7.189 µs
     - 0.37/0.81 µs
     - 2
     - 0
     - 0
     - 2.21 min
   * - ss
     - 6.134 µs
     - 0.17 to 0.23/0.81 µs
     - 6
     - 1
     - 0
     - 2.22 min
   * - ff
     - 9.483 µs
     - 0.55/0.90 µs
     - 0
     - 0
     - 0
     - 1.87 min

At tt the pulse that passes is the one of 300 ns at 0.2 bits after a
falling edge, while the filter's node has not yet reached the rail, and the
first deck gave the same 2 releases there (6.94 minutes above). At ss
positive pulses of 150 and 300 ns pass. Rows pulse_releases and
pulse_bits_lost stand in signoff/pending until the resized chain is in the
design.

A probe of the mirrors alone (ngspice by hand at tt, ideal diode currents,
the filter on the resized diodes) showed that the resized chain will not
give exactly half on the NMOS side either. At a length of 16 µm the kit's
NMOS carries more current per micrometre of width as the finger widens (24,
32, 44 and 61 nA/µm at 1, 4, 8 and 16 µm, Vgs 0.2 V, Vds 0.3 V), so on a
16/16 µm diode a 4/16 µm MNS carries 0.35 of an 8/16 µm one, and two
8/16 µm in series 0.48. The PMOS at 8 µm scales with width within 7 %. In a
transient of the filter alone on the resized diodes, din rising passed in
1.32 µs against 0.77 µs falling. Once the resized chain is in, the filter's
MNS must be checked against the ring stage, and two 8/16 µm devices in
series are the candidate.

The core configuration's DRC took 342 s in the CI run with the first deck,
against 15 s in the CI run of 1cc88f7. The layout was not the cause. Its three KLayout runs
took 3, 15 and 11 s, but the last waited 5 min 23 s for a job, behind the
first two core runs, which the quick LVS and extraction had let start on
the configuration's two cores. With the resized filter, DRC took 14 s
beside LVS and extraction (signoff run --only drc,lvs,pex, two jobs).

Each planted fault reruns its row with one job, one corner after another,
after the spec rows have ended, and of the 1,294 s of faults in that CI run
filter_bypass took 1,287 s. The core configuration now runs on three
jobs (JOBS_gated_core), the pulse runs time out after 15 minutes, and
filter_bypass rebuilds only the core's netlist and layout, which is all
that make all rebuilt in the fault's copy.

Status: the filter is in gated_core (DRC clean and LVS matched, 102
devices, 19,668 µm², against 18,704 µm² with the first mirrors and 16,254
µm² without the filter). In signoff run signoff/gated_core.toml with
three jobs, beside other runs on this machine, DRC took 9 s, LVS 4 s,
extraction 3 s, the spec rows 742 s and the faults 485 s, 20 min 28 s in
all for 46.8 minutes of CPU. first_edge_core was at most 4.06 % (ff),
first_edge_core_mismatch at most 4.03 % (tt, sample 2) and
pulse_edges_missed 0 at every corner,
while pulse_releases and pulse_bits_lost gave the figures of the table
above. The pulse runs took 2.21, 2.29 and 1.99 minutes of CPU at tt, ss and
ff. stage_clear_net and vbp_copy_width were caught. filter_bypass made 29
to 31 releases at the three corners in 8 min 4 s, but signoff counts no
catch while pulse_releases fails without the fault, so the fault stands in
signoff/pending too. The same run with that row listed ended with SIGNOFF
OPEN in 20 min 53 s (spec rows 741 s, faults 511 s). No .ci/run was made
with the core configuration on three jobs.

On the resized bias chain (section 1.23) the filter's rows were run again
(signoff sim of the pulse bench at tt, ss and ff, extracted core and bias,
before the CI run). The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Filter MNS
     - Corner
     - Releases
     - Bits lost
     - Edges missed
   * - 4 × 16 µm (the design)
     - tt
     - 0
     - 0
     - 0
   * - 4 × 16 µm (the design)
     - ss
     - 2
     - 0
     - 0
   * - 4 × 16 µm (the design)
     - ff
     - 0
     - 0
     - 0
   * - 2 × 16 µm
     - tt
     - 4
     - 2
     - 4
   * - 2 × 16 µm
     - ss
     - 4
     - 3
     - 4

At ss the two releases follow positive pulses of 150 and 300 ns in runs of
zeros, which reach dinf as glitches of 90 and 270 ns about 2.5 µs later. A
weaker pull-down made it worse, so the pull-down is not what lets the pulse
through, and the cause was not found in this work. The design keeps
4 × 16 µm. pulse_releases and the planted filter_bypass stand in
signoff/pending. No bit is lost to a pulse at any corner, where the design review found
one lost at tt without the filter.

1.25 Bias chain outside the model's range, with a period that followed temperature
------------------------------------------------------------------------------------

Failure: 15 MOS instances of the resized chain and the stages lay outside
the kit's model range for the low-voltage devices (L 0.13 to 10 µm, W 0.15
to 10 µm a finger): MREF and MCOPY (16 × 40 µm), the 1 × 25 µm fingers of
MPREF, MBASE and the six trim units, MVBN (16 × 16 µm), MVBP (16 × 8 µm),
MMIRN (10 × 16 µm), the ring stage's MNS (8 × 16 µm) and the filter's MNS
(4 × 16 µm). The chain ran in weak inversion with its diodes at 0.09 to
0.22 V, so the stage current at a fixed code rose by 28 % from -40 to 85 °C.
In the CI run of a4cb6e1 the drift at a fixed code was 4.54 % (-40 °C) and
5.87 % (85 °C), the model's stream with runs of 12 lost 3,889 bits at ff,
the code extremes sat at the crossed corners (trim_range_low_hot 2.1 codes
and trim_range_high_cold 72.2 codes as mean ± 3σ), active power was
1.93 µW and power-down current 2.39 nA at tt and 66.9 nA at ff, 1.32 V,
85 °C.

Cause: the wide long single fingers on diodes at 0.1 to 0.2 V follow their
drain by 12 to 25 % from 0.3 V to VDD - 0.3 V, more at high temperature and
supply, and the vbn and vbp diodes carried twice the stage current.

Fix: every long device is a series stack of 10 µm fingers, one finger
length in every mirror, with each diode the same device as the copies it
feeds. The devices are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
   * - MREF, MCOPY (reference mirror, cascoded)
     - 16 × 40 µm
     - four 8 × 10 µm fingers in series
   * - RDEG1, RDEG2 (under MCOPY)
     - none
     - rppd 0.5 × 100 µm each, about 100 kΩ
   * - PMOS unit (MPREF, MBASE, MU0 to MU5)
     - 1 × 25 µm, 24 + 80 + 63 units
     - three 0.5 × 10 µm fingers in series, 36 + 50 + 63 units
   * - Steering switches MON, MDUMP
     - 2^b fingers of 0.15 × 0.13 µm
     - one 0.15 × 0.13 µm finger each
   * - MVBN and each stage's MNS
     - 16 × 16 and 8 × 16 µm
     - six 1 × 10 µm fingers in series (ratio one)
   * - MMIRN
     - 10 × 16 µm
     - six 0.8 × 10 µm fingers in series
   * - MVBP and each stage's MPS
     - 16 × 8 and 8 × 8 µm
     - 8 × 8 µm (ratio one)
   * - din filter MNS and MPS
     - 4 × 16 and 4 × 8 µm
     - six 0.5 × 10 µm in series and 4 × 8 µm
   * - squarer MNL and MPL
     - five 8 × 4 µm and two 8 × 4 µm
     - one 2 × 10 µm and three 9 × 8 µm fingers
   * - bench reference mirror
     - 16 × 16 µm each side
     - two 16 × 8 µm (8 µm fingers) in series each side

scripts/model_range.py finds no device outside the model's range in the
leaf netlists and the bench fixtures. A cdr run on the schematic holds 292
MOS devices, two rppd and seven cap_cmim, against 225 MOS at a4cb6e1.

The steps that led to this design, each on the schematic netlists with
ngspice by hand unless a bench is named, were the following.

1. Stacks alone, diodes at ratio one and no degeneration. With the stage
   mirrors fed from ideal currents (150 nA pull-down, 120 nA pull-up) the
   ring slowed by 8.4 % from -40 to 85 °C at a fixed current (-4.2 % and
   +4.2 % against 27 °C), so a chain with a flat current cannot meet the
   2.5 % drift of the architecture.
2. The reference copy degenerated by 2 × 100 µm of rppd (9 mV at tt), so
   that it rises 7 % from -40 to 85 °C, nearly as a weak-inversion copy
   with a source resistor must. The ring at code 28 then moved by 0.27 %
   (-40 °C) and 0.55 % (85 °C) against 27 °C.
3. With the weighted steering switches the stage current at ff, 85 °C fell
   by 9 %. Whatever the code, one of each switch pair is off with its drain
   at vbn, so 9.45 µm of minimum NMOS leaked about 20 nA out of vbn or the
   units. Switches of 0.5 µm length leaked more (the longer devices of this
   kit have the lower threshold) and pulled vbn to 36 mV. One minimum
   switch each way per bit keeps the leak the same at every code and a
   twentieth of what it was.
4. The span of the code for Tb between the corners grew, because the ring
   at a fixed current follows VDD^1.5 to VDD^1.7 and runs slowest at ff
   (low thresholds widen the window in which both input devices conduct).
   At a fixed code the period spans 1.9 times between ss at 1.08 V, -40 °C,
   bcs and ff at 1.32 V, 85 °C, wcs. The pull-up ratio does not help: from
   0.6 to 1.0 of the pull-down, the period at a fixed current rose 1.30 to
   1.375 times from 1.08 to 1.32 V.
5. A supply-tracking current, a PMOS stack from vdd into vbn with its gate
   on en_b, narrowed the span but compressed the range by as much, and it
   fell 35 % from -40 to 85 °C. Not taken.
6. The base and the reference diode set for that span on the schematic:
   50 units against 42. On the extracted blocks the ring ran 16 % slower
   than on the schematic (core bench at code 32, tt: 10.84 µs against
   9.37 µs), because the drawn ring nodes carry 31 to 82 fF of wiring, so
   the reference diode was cut to 36 units. The codes for Tb then sit at
   8.1 (ss, 1.08 V, -40 °C, bcs) and 52.1 (ff, 1.32 V, 85 °C, wcs) without
   mismatch (trim_range bench, extracted blocks).

The operating points of bias_trim alone with the 42-unit diode (make
bias-op, benches/bias_op.sp, commit b307c6c,
one stage's starving devices as loads at fixed drains, DC values averaged
over 141 to 151 µs of a transient) are given in the following table for
code 31. The old chain of a4cb6e1 is given as drawn, outside the model's
range.

.. list-table::
   :header-rows: 1

   * - Corner
     - vbn, now / before
     - VDD - vbp, now / before
     - MNS from 0.3 V to VDD - 0.3 V, now / before
     - MPS over the same range, now
   * - tt, -40 °C
     - 434 / 209 mV
     - 394 / 397 mV
     - +3.0 / +22.5 %
     - +1.5 %
   * - tt, 27 °C
     - 436 / 166 mV
     - 359 / 364 mV
     - +2.8 / +20.0 %
     - +1.1 %
   * - tt, 85 °C
     - 439 / 127 mV
     - 320 / 329 mV
     - +3.1 / +17.9 %
     - +1.0 %
   * - ss, -40 °C
     - 475 / 236 mV
     - 440 / 441 mV
     - +2.5 / +19.4 %
     - +1.3 %
   * - ss, 85 °C
     - 482 / 152 mV
     - 368 / 373 mV
     - +2.8 / +15.5 %
     - +0.8 %
   * - ff, -40 °C
     - 393 / 184 mV
     - 345 / 352 mV
     - +3.3 / +25.2 %
     - +1.6 %
   * - ff, 85 °C
     - 396 / 104 mV
     - 270 / 285 mV
     - +3.3 / +19.8 %
     - +1.1 %

At tt and code 31 the stage pull-down moves by -3.8 % and +2.7 % from 27 °C
to -40 and 85 °C, and the pull-up by -4.4 % and +3.4 %, against -9.8 % and +11.7 % in
the old chain as drawn. The reference diode nref sits at 0.13 to 0.27 V over
the corners, so the cascodes MCASR and MCASC keep their headroom at ss,
1.08 V, -40 °C and stay.

With the 36-unit diode of the design (make bias-op, commit e688395) the
stage current at tt and code 31 is 182 nA (pull-down) and 147 nA (pull-up),
the copies hold within 2.35 to 4.92 % (MNS) and 0.77 to 1.76 % (MPS) over
the corners, temperatures and codes 0 to 63, vbn sits at 0.35 to 0.56 V and
nref at 0.13 to 0.27 V.

After a 16-code step (16 to 32 and back) vbn and vbp settle their first
decade with time constants of 2.2 to 3.3 µs at tt, ss and ff over
temperature, but the last part follows pref, whose time constant is 4.75 to
6.08 µs, above the 3 µs of the architecture (2.3 to 3.5 and 4.6 to 5.8 µs
with the 42-unit diode). The step moves pref by only
0.2 to 0.45 mV, so the first counted window after a 16-code step is within
0.004 % of a repeated one at tt (code_step_settling, benches/code_step.sp,
signoff sim on the schematic). The pref time constant stays in
signoff/pending.

The code for Tb over ten mismatch samples (trim_range bench, seeds 1 to 10,
extracted blocks, commit e688395) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Mean
     - σ
     - Mean ± 3σ
     - Period σ at code 0
   * - ss, 1.08 V, -40 °C, bcs
     - 7.75 to 10.31
     - 8.92
     - 0.72
     - 6.76 to 11.09
     - 1.54 %
   * - ff, 1.32 V, 85 °C, wcs
     - 49.63 to 54.14
     - 51.96
     - 1.36
     - 47.87 to 56.06
     - 1.97 %

Both ends hold the margin of 4 codes at 3σ, with 2.8 and 2.9 codes to
spare. The period σ at code 0 is twice the 0.8 % that the architecture
assumed, so the margin comes from the base and not from matching. At ss the
period at code 63 spreads by 8.8 % (σ), because at 220 nA, 1.08 V and
-40 °C the minimum input devices of the stages begin to limit the current.
That end of the range is never used at ss, where the code found is near 8.

The period follows (50 + code)^-k with k of 0.90 at ss and 1.09 at ff. The
threshold of cal_logic is 317 counts, 0.94 % below 320, which is half the
largest LSB on the schematic (1.02/57, at code 7 at ss) rounded to a whole
count. The worst-case period error at the lowest code found is
given in the following table.

.. list-table::
   :header-rows: 1

   * - Term
     - At code 8, ss
   * - Threshold offset (the LSB of 1.6 % is smaller than twice the offset)
     - 0.94 %
   * - Count quantisation, one count of 320
     - 0.31 %
   * - Trim DNL at 3σ, estimated from a unit current σ of 1.1 %
     - 0.23 %
   * - Jitter and bias settling
     - 0.10 %
   * - Total
     - 1.58 %

The total is 0.08 % over the specification's 1.5 %, so it stays in
signoff/pending with the DNL, which was not measured. The rows period_error
and period_error_mismatch hold the measured errors in every CI run.

bias_trim is now 37,846 µm² (77,097 µm² before) and gated_core 27,714 µm²
(28,772 µm² before), both DRC clean and matched in LVS (signoff run of
signoff/gated_core.toml --only drc,lvs,pex). On the schematic at tt the
power-down current is 0.96 nA (2.39 nA before) and at ff, 1.32 V, 85 °C
42.5 nA (66.9 nA before), because the long MNS that held the full supply is
now a stack of six 10 µm fingers (pdn bench, signoff sim, commit 1993bca).
The cdr run at tt on the schematic found code 27 with a period error of
0.30 %, no bit error, an active power of 1.05 µW and a first edge of 3.05 %,
and took 27.96 minutes of CPU with eleven other runs on the eight cores
(signoff sim, commit 1993bca, 42-unit diode).

1.26 First clock edge late at 1.08 V and at fs
-----------------------------------------------

Failure: after calibration at ff, 1.08 V, 85 °C the first rising clk edge
after a release came 5.0 % of Tb after Tb/2, against the specification's
5 %. The CI corners pair ff with 1.32 V, and the core bench of make
crossings measures at code 32 against the ring's own period, so neither
saw it. The trim_edge bench (benches/first_edge_trim.sp) searches the code
on bias_trim and gated_core as cal_logic does, with a bit kept while eight
periods exceed 317.5 reference cycles, and measures the first edge of ten
releases against Tb/2 at that code. On the extracted blocks of commit
bba0bb1 it read 5.01 % at ff, 1.08 V, 85 °C, bcs and 5.02 % at fs, 1.2 V,
27 °C. The cdr bench at ff, 1.08 V, 85 °C, wcs read 4.75 % at code 30
(signoff sim on the same commit), met by 0.25 % only.

Cause: sq_buf's input NMOS (0.15 × 0.39 µm) switched where its current fell
below the 3.4 I_osc of MPL, near its threshold. In a DC sweep at code 30
the switch point was 0.20 of VDD at ff, 1.32 V, 85 °C, 0.24 at ff, 1.08 V,
85 °C, 0.32 at tt and 0.43 at ss. While the ring runs, the squarer's delay
from o3 at VDD/2 to clk shifts every edge alike, but after a release it adds
in full to the first edge. On the schematic at code 30 it was 6.9 % of the
period at ff, 1.08 V, 85 °C, 5.0 % at tt and 2.2 % at ss. The three stage
delays after a release came 2.3 to 3.0 % of the period short of half a
period at those corners, because stage 1's first fall starts with its input
already at the rail, and at ss the pull-up delays, of which the first edge
holds one, are the longer. So the first edge came 0.5 to 1.5 % late at ss,
2.6 to 3.0 % at tt and 4.2 to 4.6 % at ff, 1.08 V (signoff sim of a probe
deck on the schematic, commit bba0bb1).

Fix: the ring is squared by sq_clock, which is sq_buf with MNI of
0.15 × 3.5 µm. The weaker device holds the switch point higher, where the
squarer's delay is about the share that the stage delays after a release
fall short. MNI of 2, 3, 3.5 and 4 µm (the last with MPI at 0.15 × 2 µm)
and a ratioed pair of 0.15 × 10 µm and 0.45 × 10 µm were compared on the
schematic at ten conditions. The ratioed pair held the switch point at 0.39
to 0.45 of VDD, but its 6 µm² of gate on o3 lengthened the period by 6 %,
which the trim range cannot spare. 3.5 µm gave −1.4 to +1.5 % against the
ring's own period at nine of them and lengthened it by 0.8 % at tt. The
probe's operating point failed at sf for 2, 3.5 and 10 µm, so sf was judged
on the extracted blocks below, where the trim_edge bench ran through.

The first cut gave both squarers the long MNI (commit 0d3bfc0). The CI run
of d852b1a, which holds it (section 2.7), met every row, but the squarers'
inputs hold vdd in
power-down, and the oxide current of the two longer gates raised the
power-down current from 0.92 to 1.80 nA at tt and from 42.1 to 49.96 nA at
ff, 1.32 V, 85 °C, 0.04 nA inside the stretch limit. A minimum NMOS that
parted MNI from first in power-down, with a PMOS that held nsource at vdd,
took the field off MNI's oxide but put the full supply across MNL, and the
squarer then drew 14.7 nA alone at ff, 1.32 V, 85 °C against 13.3 nA with
the oxide current (operating point of the cell alone), so it was dropped.
Only the squarer on clk sets the first edge, so the ddin squarer keeps
sq_buf's 0.39 µm MNI, and the data delay and the gate pulse are those of
before. The extracted blocks then drew 1.36 nA at tt and 46.0 nA at ff in
power-down (pdn bench, signoff sim, commit 36b1e08). gated_core is
27,911 µm² (27,714 µm² before), with no DRC violation and matched in LVS.

The trim_edge bench on the extracted blocks, before the change (commit
bba0bb1) and with sq_clock (commit 36b1e08), gave the codes and first edges
in the following table (signoff sim of benches/crossings.toml, by hand, one
run a condition).

.. list-table::
   :header-rows: 1

   * - Condition
     - Code, first edge before (%)
     - Code, first edge after (%)
   * - tt, 1.2 V, 27 °C
     - 26, 3.38
     - 26, 1.27
   * - ss, 1.08 V, −40 °C, bcs
     - 7, 2.02
     - 7, 2.15
   * - ff, 1.32 V, 85 °C, wcs
     - 52, 4.29
     - 53, 0.26
   * - ff, 1.08 V, 85 °C, wcs
     - 30, 4.75
     - 31, 0.43
   * - ff, 1.08 V, 85 °C, bcs
     - 16, 5.01
     - 16, 1.66
   * - ff, 1.08 V, −40 °C, bcs
     - 13, 4.93
     - 14, 2.66
   * - ff, 1.32 V, −40 °C, wcs
     - 52, 3.75
     - 53, 1.60
   * - tt, 1.08 V, −40 °C, bcs
     - 9, 3.54
     - 9, 2.47
   * - tt, 1.08 V, 85 °C, bcs
     - 10, 4.12
     - 10, 1.18
   * - tt, 1.32 V, −40 °C, wcs
     - 46, 3.05
     - 47, 1.08
   * - tt, 1.32 V, 85 °C, wcs
     - 45, 3.15
     - 45, 0.62
   * - ss, 1.08 V, 85 °C, bcs
     - 5, 3.73
     - 6, 0.69
   * - ss, 1.32 V, −40 °C, wcs
     - 41, 1.87
     - 41, 0.69
   * - ss, 1.32 V, 85 °C, wcs
     - 38, 3.09
     - 39, 1.42
   * - sf, 1.2 V, 27 °C
     - 26, 2.53
     - 27, 1.12
   * - fs, 1.2 V, 27 °C
     - 25, 5.02
     - 26, 2.00

The worst is now 2.66 % at ff, 1.08 V, −40 °C, bcs, where the period at the
code found is 0.07 % from Tb. The core bench on the extracted core gave
0.80, 1.62 and 0.73 % at tt, ss and ff (3.62, 1.81 and 4.16 % in the CI run
of 99d278e), and the pulse bench the same one release at tt and at ss and
none at ff, with no bit lost (signoff sim of signoff/gated_core.toml,
commit 36b1e08, without mismatch samples). The cdr row
first_edge_low_supply and signoff/first_edge.toml, which holds the four
crossings that came within 1 % of the limit, keep the case in every CI run.
make first-edge runs the bench at tt, at ff, 1.08 V, 85 °C with wcs
passives and at the four supply and temperature ends of tt, ss and ff,
fourteen conditions of the table (its ss and ff corners repeat ss, 1.08 V,
−40 °C and ff, 1.32 V, 85 °C); sf and fs were run by hand.

2 Calibration codes and CPU time
================================

The whole-circuit figures of the CI run on commit e6c0c76 (signoff run
inside .ci/run on a fresh clone with an empty HOME, extracted gated_core and
bias_trim, Gear at reltol 1e-4, trtol 1, chgtol 1e-15) are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Figure (cdr bench)
     - tt
     - ss
     - ff
   * - trim code (margin)
     - 22 (22)
     - 6 (6)
     - 56 (7)
   * - done after enable
     - 715.8 µs
     - 687.5 µs
     - 724.8 µs
   * - period error after trim
     - 0.44 %
     - 0.53 %
     - 0.15 %
   * - bit errors of the 64-bit packet
     - 0
     - 0
     - 0
   * - first edge after a release in reception, worst of 33
     - 2.78 %
     - 0.69 %
     - 3.47 %
   * - first edge after the calibration release (gates nothing)
     - 2.15 %
     - 10.98 %
     - 15.41 %
   * - slowest clk and ddin edges
     - 3.98 and 4.75 ns
     - 4.70 and 5.32 ns
     - 4.64 and 5.03 ns
   * - q changes away from a rising clk edge
     - 0
     - 0
     - 0
   * - active power, reference included
     - 1.107 µW
     - 0.760 µW
     - 1.827 µW

The codes match the sweep of section 3 (7.0, 23.1 and 56.3 interpolated).
The ddin edges at ss and ff missed row ddin_edge, which the wider squarer
output of section 1.18 mends. The ten mismatch samples of the cal bench at tt
found codes 18 to 31 (margins 18 to 31), period errors of 0.02 to 0.50 % and
done 697.8 to 745.5 µs after enable. The drift bench gave 0.51 and 2.04 %
from 27 °C to -40 and 85 °C at code 22 and a period of 10.044 µs at 27 °C,
and the pdn bench 0.96 nA at tt and 39.5 nA at ff (stretch limit 50 nA). On
the core alone (signoff/gated_core.toml, code 32) the first edge was 2.54,
0.28 and 3.82 % at tt, ss and ff, and 0.99 to 3.02 % over ten mismatch
samples at tt.

make cal_data last ran before the base of 78 units and the drawn blocks
(schematic, base of 70): code 29 quiet and 30 with PRBS data on din from
enable, a shift of one code (row calibration_under_data, at most 1), and a
period error of 0.42 % under data. It was not repeated on the design of
that run. It now runs in every CI run, and section 2.2 gives its figures on
the drawn blocks.

The CPU time of each bench is given in the following table, read from
process snapshots and file times during that run, in which other runs
shared the eight cores for part of the time, so each figure is within a few
minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Plan (architecture, section 4)
     - Measured, one run
   * - cdr
     - 1.75 ms
     - 8 min
     - 65 to 66 min
   * - cal
     - 0.9 ms in that run, 0.85 ms now
     - 5 min
     - 53 to 61 min
   * - drift
     - two runs of 400 µs
     - 1 min
     - 3 to 4.5 min (wall, sharing the cores)
   * - pdn
     - 100 µs
     - 1 min
     - 5.5 to 6.5 min (wall, sharing the cores)
   * - flop
     - two runs of 2 ms
     - none
     - 1.1 min (wall)
   * - core (signoff/gated_core.toml)
     - 440 µs
     - none
     - 2.3 min

The clk_ref edges set these times (section 1.12), so the plan's CPU table,
made before the settings were chosen, is missed by six to twelve times. The
extractions added about 10 % to the cdr and cal runs. The sign-off command
runs the three cdr runs and five cal samples first, and the other five
samples when those end. In that run the spec check of signoff/barsync.toml
took 122 minutes and the planted fault another 7, and the whole CI 132
minutes, with up to six other runs of this work on the same cores for part
of the time. Against CI's 120 minutes the cal bench then ended at 0.85 ms
instead of 0.9 ms, and the planted circuit fault moved to
signoff/gated_core.toml. The landing CI of that change passed in 6767 s.

The model, logic and flow benches and two more planted faults add to that
run, so two more changes were made. The cal bench stops clk_ref at 0.78 ms,
after 3120 cycles, because the trimmed period needs no reference. Done had
come at most 755.5 µs into the run over the ten samples (sample 6), so a
sample whose done comes later fails the bench. Sample 6, run by hand from the
deck that signoff wrote, with seed 6 and the logic before section 1.19
(whose windows end as now for a running ring), gave code 31, done 742.0 µs after
enable, a period error of 0.08 % and 50 minutes of CPU. The second change is
that make test starts signoff/gated_core.toml, on three cores, only once the
three cdr runs of signoff/barsync.toml have ended, because until then the
barsync runs fill every core and the core's short runs only delayed the
second wave of cal samples. A machine with fewer than eight cores cannot run
CI inside its time.

2.1 CI run on commit 6e66cc4
----------------------------

The .ci/run of commit 6e66cc4 (fresh clone, empty HOME) ran every bench of
both configurations, with the model, logic and flow benches and four
planted faults, on the extracted gated_core and bias_trim. Two other
simulations of this work shared the 8 cores for most of its 131 minutes,
so its times are longer than those of a CI run alone. Its cdr figures are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure (cdr bench)
     - tt
     - ss
     - ff
   * - trim code (margin)
     - 22 (22)
     - 6 (6)
     - 56 (7)
   * - period error after trim
     - 0.44 %
     - 0.53 %
     - 0.15 %
   * - done after enable
     - 706.5 µs
     - 687.8 µs
     - 691.0 µs
   * - bit errors, q changes away from a rising clk edge
     - 0, 0
     - 0, 0
     - 0, 0
   * - first edge after a release in reception, worst of 33
     - 2.77 %
     - 0.68 %
     - 3.47 %
   * - slowest clk and ddin edges
     - 3.11 and 3.38 ns
     - 6.67 and 4.31 ns
     - 3.79 and 3.82 ns
   * - active power, reference included
     - 1.117 µW
     - 0.761 µW
     - 1.901 µW

The clk edge of 6.67 ns at ss missed row clk_edge, and section 1.19 gives
its cause and the fix made after the run. The ten cal samples found codes 18
to 31, period errors of 0.03 to 0.47 % and done 699.3 to 720.8 µs after
enable. The drift bench gave 0.52 and 2.07 % and a period of 10.044 µs at
code 22 and 27 °C. The pdn bench gave 1.03 nA at tt and 47.98 nA at ff
(stretch limit 50 nA), against 0.90 and 39.5 nA before the squarer output of
section 1.18 was widened, whose larger devices leak more. The core alone gave
a first edge of 2.53, 0.27 and 3.81 % at tt, ss and ff, and 0.73 to 3.49 %
over ten mismatch samples. The model bench gave model_match 0.008, 0.007
and 0.059 % at tt, ss and ff, the logic bench 0 failures and 0 unknowns,
and the flow 0 violations with slacks of 0.354 and 0.118 ns. All four
planted faults were caught, those of signoff/barsync.toml in 239 s.

The wall time of each run in it, from its deck to its figures, is given in
the following table, against the plan of the architecture, section 4.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan (one thread)
     - Wall time, cores shared
   * - cdr
     - 8 min
     - 86 to 87 min
   * - cal
     - 5 min
     - 60 to 65 min
   * - drift, 13 runs
     - 1 min
     - 2 to 5 min
   * - pdn
     - 1 min
     - 9 to 10 min
   * - model, per corner
     - 6 min
     - 5 to 6 min
   * - logic
     - 1 min
     - under 1 min
   * - flow
     - 8 min
     - 1 min (two cores)

The spec check of signoff/barsync.toml took 7576 s, the two waves of cal
samples setting it. The first wave ran beside the cdr runs and one other
simulation for half its time, the second beside the short runs, the core
configuration and one other simulation.

2.2 CI run on commit 3200c64
----------------------------

The .ci/run of commit 3200c64 (fresh clone, empty HOME, ../shared beside it,
nothing else running) ended every configuration with SIGNOFF PASS and caught
the four planted faults. It took 36 min 51 s. The three configurations ran
at once, on eight, one and two cores. The cdr figures at tt and ss are
compared with those of the CI run of the design before the clk_ref changes
(the landed run that the review of the signed-off design compared with) in
the following table.

.. list-table::
   :header-rows: 1

   * - Figure (cdr bench)
     - tt before
     - tt now
     - ss before
     - ss now
     - ff now
   * - trim code
     - 22
     - 22
     - 6
     - 6
     - 56
   * - period error after trim
     - 0.4421 %
     - 0.4424 %
     - 0.5300 %
     - 0.5478 %
     - 0.1705 %
   * - first edge after a release in reception
     - 2.7684 %
     - 2.7689 %
     - 0.6827 %
     - 0.6826 %
     - 3.4669 %
   * - done after enable
     - 715.755 µs
     - 715.754 µs
     - 687.505 µs
     - 687.505 µs
     - 724.754 µs
   * - bit errors
     - 0
     - 0
     - 0
     - 0
     - 0

The codes and bit errors are the same, the period error is within 0.02 % and
the first edge within 0.001 % of Tb, and done moved by at most 1 ns. The
period error at ss moved most because it is now measured from done + 2 Tb to
the packet at 0.85 ms instead of 1.05 ms. The ten cal samples found codes 17
to 32, period errors of 0.03 to 0.53 % and done 690.0 to 740.0 µs after
enable. They are other parts than those of the earlier runs, because the
kit buffer taken off clk_ref held four devices with mismatch of their own,
and each later device now draws other values. cal_data found code 22 quiet
and 23 under data (shift 1, at most 1) and a period error of 0.53 %.

The CPU of each whole-circuit run is given in the following table. ngspice's
own timer gives elapsed time, so the CPU times come from ps, read every
3 s from 22 minutes into the run. Runs that ended before that are estimated
from a reading of ps taken by hand 2 to 6 minutes before they ended, with
the 0.8 of a core that the sampled runs had over their elapsed time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - Before (cbf3853)
     - Time points now
     - CPU now
   * - cdr, each corner
     - 15 min
     - about 60 min
     - 280,000 to 295,000
     - 15.5 to 15.7 min (estimated)
   * - cal, samples 6 to 10
     - 12 min
     - 45 to 55 min
     - 224,800 to 228,200
     - 10.9 to 11.1 min
   * - cal, samples 1 to 5
     - 12 min
     - 45 to 55 min
     - 220,800 to 223,800
     - 11.1 to 11.5 min (estimated)
   * - cal_data, two calibrations
     - none
     - outside CI
     - 
     - 28.8 min or more
   * - drift, two runs
     - 1 min
     - 2 to 5 min
     - 
     - 2.7 min
   * - settle, one run of the drift deck
     - 1 min
     - (a drift run)
     - 
     - 1.2 to 1.5 min

The cdr runs miss the budget of 15 minutes by about 5 %, and the cal samples
meet their 12 minutes.

A second .ci/run, of commit 7129b78 (the same circuits, benches and
configurations, with documents and a test helper changed), gave the same
three tables and took 45 min 18 s, 18 s over the 45 minutes that CI aims at.
The machine ran slower that hour: the kit DRC took 223 s against 14 s, and
cal_data, which sets CI's length as one process with two calibrations,
took 44 minutes against 36. CI therefore has no margin on the 45 minutes
yet, and the next step is a shorter cal_data. The calibration itself is now the cost: about 300 time points a microsecond while clk_ref
runs (section 1.21). The levers left are the settling wait after each trial
code (six of 16 µs) and the start wait, which the drift bench shows cannot
shrink to 50 µs. Neither was changed here.

2.3 CI run on commit 44904e2
----------------------------

The .ci/run of commit 44904e2 (fresh clone, empty HOME, ../shared beside it,
nothing else running) ended every configuration with SIGNOFF PASS and caught
the four planted faults in 37 min 37 s. The cdr figures at tt, ss and ff
are those of section 2.2 to the last digit (codes 22, 6 and 56, period
errors 0.4424, 0.5478 and 0.1705 %, done 715.754, 687.505 and 724.754 µs,
no bit error), because the cdr deck did not change. The ten cal samples
found the same code each as in section 2.2 (17 to 32), and cal_data found
code 22 quiet and 23 under data with a period error of 0.526 %. signoff/barsync.toml
now sets the length of CI (its rows took 1,991 s and its faults 242 s), and
cal_data ended well before it.

The CPU of each whole-circuit run, as its post printed it, is given in the
following table. Eleven runs shared the eight cores, which raises the CPU of
each above that of a run with fewer beside it (cdr at tt: 17.1 against
15.65 minutes, section 1.22).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - Before (cbf3853)
     - Time points
     - CPU (cpu_min)
   * - cdr, tt, ss and ff
     - 15 min
     - about 60 min
     - 295,463, 279,885 and 293,054
     - 17.11, 16.78 and 16.66 min
   * - cal, ten samples
     - 12 min
     - 45 to 55 min
     - 219,941 to 227,297
     - 9.69 to 10.80 min
   * - cal_data, two calibrations
     - none
     - outside CI
     - 476,166
     - 22.66 min

The cal samples meet their budget. The cdr runs miss theirs by 4 % run
nearly alone and by 11 to 14 % in CI, and the item stays in signoff/pending
(section 1.22).

2.4 Length of the trim range runs
---------------------------------

The trim_range deck first ran each code for 400 µs and read the period from
250 µs on, as the trim_sweep deck does. A run of both codes took 2.54 to
2.86 minutes of CPU at fs, 1.08 V, -40 °C, bcs and 1.64 to 1.72 minutes at
ff, 1.32 V, 85 °C, wcs (samples 1 to 3, cpu_min of the post), nearly all of
it after osc_en.

The ring settles within a few periods of osc_en. In those records the first
period at code 63 and fs was 0.09 to 0.12 % longer than the mean from
250 µs, the first period after 126 µs at most 0.01 % longer, and every
period from 145 µs on within 0.002 % of it. Each code now runs until the
third rising clk edge after 126 µs (16 µs after osc_en, the calibration's
step wait), and the post takes the mean of those two periods. A ring that
does not start runs on to 400 µs and fails the post.

Both decks were run on samples 1 to 3 at each corner with signoff sim (the
400 µs deck of commit 04e8aab and the short deck of commit 09e3664). The
results are given in the following table, the changes being those of the
short deck against the long one.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU, 400 µs
     - CPU, short
     - Time points, 400 µs
     - Time points, short
     - Period change
     - Code change
   * - fs
     - 2.54 to 2.86 min
     - 0.40 to 0.43 min
     - 55,414 to 61,620
     - 9,067 to 9,789
     - +0.0008 to +0.0071 %
     - +0.0002 to +0.0015
   * - ff
     - 1.64 to 1.72 min
     - 0.33 to 0.35 min
     - 35,680 to 38,100
     - 8,452 to 8,472
     - +0.0006 to +0.0029 %
     - +0.0027 to +0.0032

The short deck reads each period slightly long, because the ring is still
settling, and moves the code for Tb by less than 0.004 codes against a
sigma of about 6 codes over mismatch. The signoff run of
signoff/trim_range.toml at commit 09e3664 took 7.4 minutes of CPU for its
twenty runs (0.335 to 0.423 minutes each) and 3 min 59 s on two cores, and
gave the figures of section 1.23. Of the time points of a short run, 57 to
69 % now fall before 126 µs, in the bias start and the settling that both
codes simulate.

2.5 CI run on commit 82c44b1
----------------------------

.ci/run on a fresh clone of 82c44b1 (empty HOME, ../shared beside it) ran
with stray probe runs of this work on the same cores for its first 37
minutes, so its wall time and CPU figures are not those of a quiet machine.
cdr found codes 34, 16 and 50 at tt, ss and ff, with period errors of
0.016, 0.371 and 0.207 %, first edges of 0.76, 0.74 and 0.99 %, clk edges of
2.88, 4.06 and 3.14 ns, ddin edges of 3.52, 4.46 and 3.64 ns and no bit
error. The ten cal samples found codes 32 to 37 with period errors of 0.022 to
0.546 %. The trim_range codes for Tb over ten samples are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - fs, 1.08 V, -40 °C, bcs
     - 16.12
     - 1.20
     - 12.53
     - 19.71
   * - sf, 1.32 V, 85 °C, wcs
     - 52.40
     - 1.20
     - 48.79
     - 56.01
   * - fs, 1.08 V, 85 °C, bcs
     - 4.63
     - 0.84
     - 2.11
     - 7.16
   * - ff, 1.32 V, -40 °C, wcs
     - 66.71
     - 1.82
     - 61.24
     - 72.18

The first two rows are met and the crossed two are missed (section 1.23).

2.6 CI run on commit 99d278e
----------------------------

.ci/run on a fresh clone of 99d278e (empty HOME, ../shared beside it, no
other run of this work on the cores after its first ten minutes) took
86 min 22 s and exited 2. A first start on 84f1e82 was stopped after 37 minutes, because
with fourteen runs on the eight cores a cdr run gets about 0.45 of a core
and would have passed the 60 minutes that its bench allowed; 99d278e only
raises those wall-time limits (cdr 100, cal 75, model 40 and cal_data 110
minutes).

cdr found codes 26, 7 and 52 at tt, ss and ff, with period errors of 0.32,
0.21 and 0.10 %, first edges of 3.38, 2.02 and 4.29 %, clk edges of 3.30,
4.51 and 3.89 ns, ddin edges of 3.84, 4.65 and 4.54 ns, done 715, 670 and
725 µs after enable and no bit error. Active power at tt was 1.28 µW. The
ten cal samples found codes 25 to 27 with period errors of 0.006 to
0.685 %. cal_data found code 26 quiet and under data, with a period error of 0.32 % after the calibration under data, in 39.5 minutes of CPU (budget 25). The drift at code 26 was 0.48 % (-40 °C) and 0.44 %
(85 °C), and the power-down current 0.92 nA at tt and 42.1 nA at ff, 1.32 V,
85 °C. The core bench gave first edges of 3.62, 1.81 and 4.16 % at tt, ss
and ff and 2.07 to 4.57 % over ten samples at tt. The pulse bench counted
one release at tt and at ss and none at ff, with no bit lost and no real
edge missed. The model matched the transistors at the trimmed code and its stream with runs of 12 after a 10 °C drift lost no bit at any corner (rows model_match and stream_errors).

The trim_range codes for Tb over ten samples are given in the following
table. Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ss, 1.08 V, -40 °C, bcs
     - 8.92
     - 0.72
     - 6.76
     - 11.09
   * - ff, 1.32 V, 85 °C, wcs
     - 51.96
     - 1.36
     - 47.87
     - 56.06
   * - fs, 1.08 V, -40 °C, bcs
     - 8.31
     - 0.91
     - 5.58
     - 11.04
   * - sf, 1.32 V, 85 °C, wcs
     - 44.69
     - 1.03
     - 41.62
     - 47.77
   * - fs, 1.08 V, 85 °C, bcs
     - 9.53
     - 0.78
     - 7.18
     - 11.88
   * - ff, 1.32 V, -40 °C, wcs
     - 52.15
     - 1.52
     - 47.60
     - 56.70

fs at 1.08 V, -40 °C and ff at 1.32 V, -40 °C reach nearest the ends at
3σ, because their σ is larger, although ss and ff at 85 °C have the more
extreme means without mismatch. The CPU of each run was 30.7 to 32.3
minutes for cdr, 15.4 to 20.1 for a cal sample (the first five shared the
cores with more runs than the last five), 3.5 to 4.1 for the pulse bench,
39.5 for cal_data and 0.70 to 1.18 for a trim_range run, all over the
architecture's table except trim_range (signoff/pending, cdr_cpu).

The one failure was the new row code_step_settling at ff. The code step
bench ended at 560 µs, and at ff, 1.32 V, 85 °C code 16 runs near 17 µs, so
fewer than nine clock edges followed 420 µs and the post gave no value. At
tt and ss the first window after the step was within 0.029 and 0.020 % of a
repeated one. The deck now runs to 660 µs with the repeated window from
440 µs.

2.7 CI runs on commits d852b1a, 36b1e08 and 962bc1e
----------------------------------------------------

.ci/run on a fresh clone of d852b1a (empty HOME, ../shared beside it),
which holds the long MNI in both squarers, took 91 min 56 s and exited 0,
with every configuration signed off except signoff/gated_core.toml, open
on its listed pulse rows. The cdr run at ff, 1.08 V started last, because
its row stood after the other rows of the project's own, and it is now the
first of them. Its power-down current of 1.80 nA at tt and 49.96 nA at ff
led to the clock squarer of section 1.26.

.ci/run on a fresh clone of 36b1e08 took 80 min 12 s and exited 0. cdr
found codes 26, 7 and 53 at tt, ss and ff and 31 at ff, 1.08 V, with
period errors of 0.59, 0.83, 0.04 and 0.61 %, first edges of 1.26, 2.16,
0.26 and 0.43 %, clk edges of 3.68, 4.85, 4.07 and 4.58 ns, ddin edges of
3.86, 4.66, 4.52 and 4.80 ns, done 720, 674, 730 and 746 µs after enable
and no bit error. Active power at tt was 1.28 µW. The ten cal samples
found codes 25 to 28 with period errors of 0.06 to 0.86 %, and cal_data
found code 26 quiet and 27 under data, with a period error of 0.82 %. The
drift at code 26 was 0.35 % (-40 °C) and 0.55 % (85 °C), and the
power-down current 1.36 nA at tt and 46.0 nA at ff, 1.32 V, 85 °C. The core
bench gave first edges of 0.80, 1.62 and 0.73 % at tt, ss and ff and 0.51
to 1.60 % over ten samples at tt, and the trim_edge rows 1.18 to 2.66 %.
The planted vbp copy fault was caught at ss only, with 5.28 % against the
5 % of first_edge_core, where the CI run of 99d278e had caught it at ff
with a ring that gave no edge. The model matched the transistors within
0.64 % and lost no bit in its streams. The CPU of a cdr run was 23.8 to
24.9 minutes, of a cal sample 14.1 to 14.6, of cal_data 32.2 and of a
trim_edge run 4.8 to 5.6.

The trim_range codes for Tb moved up by about one code at the high end,
because MNI of sq_clock adds its gate to o3. Over ten samples, mean + 3σ
was 57.67 at ff, 1.32 V, 85 °C and 57.70 at ff, 1.32 V, -40 °C (56.06 and
56.70 in the CI run of 99d278e), and mean - 3σ 6.55 at ss and 6.03 at fs,
1.08 V, -40 °C. The period σ at code 0 read 1.69 % at ss and 2.18 % at ff
(1.54 and 1.97 % before). The new cell changed the order of the mismatch
draws, so the ten samples are not the same parts as before. Over thirty
samples at ff, 1.32 V, 85 °C the σ was 1.92 % with sq_clock and 1.90 % on
commit bba0bb1, and the code σ 1.51 and 1.45 codes (signoff sim of
signoff/trim_range.toml with 30 samples, by hand).

.ci/run on a fresh clone of 962bc1e, which changes the documents alone
after 36b1e08, took 92 min 31 s and exited 0 with the same verdicts. Every
figure of the results tables was the same to the digit. The CPU of a run
was higher on this host: 20.4 to 34.5 minutes for a cdr run, 15.5 to 22.1
for a cal sample, 40.3 for cal_data, 3.6 to 4.1 for a pulse run and 7.5 to
8.5 for a trim_edge run.

3 Period against the trim code
==============================

The trim_sweep bench (bias_trim at fixed trim levels, the gated core released
at 110 µs, the mean period from 250 to 400 µs) reads the period at one code.
make sweep runs it at five codes at tt, ss, ff and the crossing tt, 1.08 V,
bcs, -40 °C, which has the same C·VDD as ss. The periods of the current
design (base of 80 units against a 24-unit reference diode, extracted
gated_core and bias_trim, make sweep on the working tree of the bias chain's
resizing, before the din filter was merged) are given in µs in the following
table.

.. list-table::
   :header-rows: 1

   * - Condition
     - code 0
     - 16
     - 32
     - 48
     - 63
     - k
     - code for 9.94 µs
   * - tt, 1.2 V, 27 °C
     - 14.531
     - 11.963
     - 10.144
     - 8.789
     - 7.801
     - 1.07
     - 34.1
   * - ss, 1.08 V, -40 °C, res and cap bcs
     - 12.113
     - 9.980
     - 8.472
     - 7.352
     - 6.537
     - 1.06
     - 16.4
   * - ff, 1.32 V, 85 °C, res and cap wcs
     - 16.122
     - 13.472
     - 11.546
     - 10.085
     - 9.004
     - 1.01
     - 49.8
   * - tt, 1.08 V, -40 °C, res and cap bcs (crossing)
     - 12.324
     - 10.107
     - 8.542
     - 7.382
     - 6.538
     - 1.09
     - 17.5

From code 16 to 63 the period follows I^-k, with I proportional to 80 +
code, and k between 1.01 and 1.09 at every condition. The code for the
period of 9.94 µs that the threshold of 318 counts asks for is interpolated
in log I. The first landing inferred k of about 1.3 at ss and 0.6 at ff
because it compared the codes found at the corner temperatures with code-32
periods from the drift bench's 27 °C record.

The code that calibration keeps is the largest one whose count exceeds 318,
so the trimmed period lies between the decision point, 0.31 to 0.63 % below
Tb (one count of quantisation), and one LSB above it. The LSB is largest at
code 0, where it is (81/80)^k - 1, or 1.37 % with the largest k measured at
the low extremes (1.093 at ff, 1.08 V, -40 °C, bcs, make crossings). The
threshold of 318 sits 0.63 % below 320 counts, within one count of half that
LSB, so it stays. The worst error at code 0 is then the LSB less 0.31 %, plus
the architecture's terms for DNL and for jitter and settling (0.30 and
0.10 %), 1.46 % against the 1.5 % limit.

The base and the unit were set from the code extremes over process (make
crossings, doc/crossings.rst). With the 24-unit diode the codes for 9.94 µs
at the lowest and highest corner lie near 15 and 51, 11 and 8 codes inside
the ends, which leaves room for three sigma of mismatch at each end. The
trim_range configuration holds this in CI. The crossed corners of section
1.23, 1.08 V, 85 °C, bcs and 1.32 V, -40 °C, wcs, need codes of 3.9 (fs) and
65.5 (ff), and stand open.

4 Settings against a reference run
==================================

The cdr runs at tt and ss of the CI run on commit ad9374d were compared with
reference runs of the same decks with the maximum step divided by 10 (10 ns)
and chgtol at 1e-16, run by hand on one thread each (90 and 86 minutes of
CPU), by scripts/compare_runs.py. The comparison is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt: run, reference
     - ss: run, reference
     - Bound of the comparison
   * - trim code
     - 29, 29
     - 18, 18
     - the same
   * - period error after trim
     - 0.538, 0.537 %
     - 0.426, 0.408 %
     - within 0.1 %
   * - first edge, worst release after done
     - 1.546, 1.538 %
     - 1.168, 1.178 %
     - within 0.2 % of Tb
   * - done after enable
     - 726.254, 726.254 µs
     - 687.755, 687.754 µs
     - within 1 µs
   * - bit errors, q changes away from a clk edge
     - 0 and 0, 0 and 0
     - 0 and 0, 0 and 0
     - the same
   * - slowest clk and ddin edges
     - 1.487 and 1.243, 1.483 and 1.242 ns
     - 1.802 and 1.599, 1.793 and 1.591 ns
     - none set
   * - largest shift of the 70 rising clk edges in the packet
     - 4.5 ns (0.045 % of Tb)
     - 34.5 ns (0.35 % of Tb)
     - none set

Every bound holds. The shift at ss is larger than the period difference of
1.8 ns a period would give over the run of 8 equal bits; its cause was not
traced.

5 Layout of the drawn blocks (first cuts)
=========================================

layout/gated_core.tcl draws gated_core with the kit's Magic device
generators: six identical cs_stage cells in one row and one orientation (a
dummy at each end, then the three ring stages and the delay stage), each with
its 14.8 µm cap_cmim plate above the vdd rail so that the plates form a
matching row, then the two sq_buf cells and edge_xnor. The dummies are in the
schematic of gated_core as well, output held low and both starving devices
off. Every device has its own column and every net its own metal2 track, so
the cut is not compact. The inner nets carry labels on their metal4 tracks,
which keeps their schematic names (gate, for one) in the extraction.

layout/bias_trim.tcl draws bias_trim in four rows: the NMOS reference,
diodes, clamps and inverters; the steering switches, one finger each, with
the two rppd bars of the degeneration; the other PMOS devices; and the unit
array. The first cuts held 211 fingers of 1 × 25 µm in 13 rows of 17 slots.
The stacked chain (section 1.25) holds 149 units (36 of the reference
diode, 50 of the base, 63 of the six bits), each three 0.5 × 10 µm fingers
stood on end side by side and turned 90° and 270° in turn, in three bands of
53 slots placed point-symmetrically about the centre slot, so every device
has its centroid there at every stack level and the groups interleave along
every band. Every finger of a level joins that level's shared inner net, so
LVS sees the schematic's stacked devices. Each band has its own vdd rail,
because a middle finger of a vertical stack would lie more than 20 µm from
an n-well tie (LU.a). It has no dummy fingers. In gated_core the 10 µm
fingers of the starving stacks stand on end in the same way.

.. figure:: gated_core_layout.png

   gated_core, first cut (make core-png).

signoff/gated_core.toml checks both blocks in every CI run. The figures of
the run on commit e6c0c76 (signoff run, by hand) are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - DRC (kit KLayout deck)
     - LVS (Magic and Netgen)
     - Wiring capacitance
   * - gated_core
     - 16,254 µm²
     - no violation
     - 90 devices, 10 ports match
     - 938 fF
   * - bias_trim
     - 69,461 µm² (480 × 145 µm)
     - no violation
     - 52 devices, 12 ports match
     - 9,769 fF

Density and antenna rules are not run. In bias_trim most of the wiring lies
on the long metal2 tracks of the array rows, on pref, vbn and the unit
drains, where it slows only the settling after enable (row bias_settling).
With the stacked chain gated_core is 27,714 µm² (137 devices, 1,519 fF of
wiring) and bias_trim 37,846 µm² (86 devices after the parallel fingers are
merged, 5,561 fF), both with no DRC violation and matched in LVS (signoff
run of signoff/gated_core.toml --only drc,lvs,pex, by hand, on the drawn
blocks of commit cba0d9c with the 42-unit diode). The traps met while
drawing are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Trap
     - Work-round in the script
   * - The MOS generator's guard ring puts the tap's pSD 0.255 µm from the
       gate (rules pSD.i and pSD.j).
     - Devices are drawn without a guard ring, with tap strips under the rails.
   * - The generator's own terminal vias on 0.15 to 0.3 µm devices break
       V1.b, M2.b and M2.d.
     - The script places its own vias.
   * - A metal1 wire that runs half its width back past a terminal comes
       0.179 µm from the next contact (M1.b asks 0.18 µm).
     - Each wire starts flush at the terminal centre.
   * - A metal3 column of a net with a single track leaves only its via
       pad, below the minimum metal3 area (M3.d).
     - Every column of bias_trim is at least 1 µm long.
   * - Wider devices widened cs_stage and left its out column beside the
       cap_cmim plate (section 1.16).
     - The plate is placed from the out column.
   * - The rppd generator's end vias leave metal2 pads of 0.133 µm², under
       M2.d's 0.144 µm².
     - The resistors are drawn with vias 0, bar 0 and guard 0, and the
       script wires their ends with its own stubs and vias.
   * - The MASKHINTS_EXTBLOCK property, given its boxes as one list, writes
       only the first box, so one rppd lost its EXTBlock layer.
     - Each box is a separate word of the property, in microns.
   * - The net between the two resistors came out unnamed, because the
       series pair is merged in the match.
     - Nets without a metal3 column carry a metal2 label.
   * - Magic gives each rppd body a floating node of about 15 fF, so the
       bars' capacitance does not reach rdeg or rdeg_1 in the extraction.
     - Not mended. It moves no DC figure and no match.

6 Calibration logic bench and reset test
========================================

The command bench logic (scripts/logic_bench.py) builds and runs two
simulations of rtl/cal_logic.sv in its run folder. Verilator runs a
self-checking testbench (rtl/tb/cal_logic_tb.sv) on one thread, with a
behavioural ring inside the testbench only. Its period follows the model's
equation T(code) = T32·(110/(78 + code))^k, taken at the start of each
period, and it starts half a period after osc_en plus a seeded phase of up
to one clk_ref period. Icarus runs the reset test
(rtl/tb/cal_logic_reset_tb.sv).

The cases of the testbench are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cases
     - Ring
     - Count
   * - Sweep
     - k of 0.80 to 1.30 in eight steps, T32 set by the code that gives Tb,
       from −6 to 71
     - 616
   * - Threshold
     - first trial at 318.5 counts, k of 1.00 and 1.30, seeded phases
     - 16
   * - Outside the range
     - T32 of 4 µs and of 15 µs
     - 3
   * - Dead ring
     - never starts
     - 1

A count is the floor or the ceiling of 8·T/T_ref. A final code is accepted
when each of its six decisions is possible under that rule: a kept bit
needs 8·T(trial)/T_ref above 318, and a cleared bit needs it below 319.
Where the range allows, the period after done must lie between 2 counts
fast and one LSB less one count slow (one count is 31.25 ns). Done must rise
within 1 ms of enable, the dead ring included, and trim, done and osc_en
must hold for 800 cycles. The search must step by 16, 8, 4, 2 and 1 and then
by 0 or −1, so it never leaves the range. Every failed check counts one in
bench_failures. The testbench also prints half_lsb_misses, the cases whose
period lies more than half an LSB and one count from Tb. It gates nothing,
because the fixed threshold centres only LSBs of 2 to 4 counts (Barsync
architecture, section 4).

The reset test lowers enable at 28 seeded points in each of two runs, which
cover every sequencer state, the time after done and the time before the
first clk_ref edge. Each output bit is sampled at every falling clk_ref edge
from the second clk_ref edge after enable falls, and reset_unknowns counts
the bits seen unknown. An enable that is low only by its declaration gives
Icarus no falling event, so there the first rising clk_ref edge clears the
reset synchroniser. Note that an enable that rises before any clk_ref edge
leaves every output unknown in Icarus, as with any edge-triggered
asynchronous reset. That case is not counted, and Verilator, and so
d_cosim, is two-state.

After the fix of section 1.19, python3 scripts/logic_bench.py (by hand)
gave bench_failures 0, reset_unknowns 0, half_lsb_misses 1 (k of 1.2, T32
of 7.206 µs, code 5, 103.8 ns from Tb against 103.4 ns) and done 676.55 µs
after enable for the dead ring, in 25 s of CPU, most of it the Verilator
build. The half-LSB miss is listed and gates nothing. The planted fault (tests/faults/cal_seven_periods.patch,
a period counter that starts at one, so each window covers seven periods)
gave 1092 failures in a patched copy.

7 Calibration logic through the stock OpenROAD flow
===================================================

cal_logic is synthesised from rtl/cal_logic.sv with the slang frontend
built into Yosys, and placed and routed on ihp-sg13g2 by the stock
OpenROAD-flow-scripts flow, started by flow/run_flow.py (the flow bench,
and make flow). The flow repairs timing at the kit's slow (1.08 V, 125 °C)
and fast (1.32 V, −40 °C) Liberty corners. The routed block is then timed
once at each corner on its extracted parasitics (flow/timing.tcl), with a
5 % derate on cell and net delays, early and late.

clk_ref is constrained at 250 ns, with 50 ns input and output delays.
enable and osc_clk are asynchronous and synchronised inside, so the paths
from them are false, and the release of the reset synchroniser is timed as
recovery and removal. Hold repair uses a 0.1 ns margin on top of 0.05 ns of
hold uncertainty, and setup has 0.2 ns of uncertainty. The flow runs on two
cores with a fixed seed (OR_SEED 1).

The figures of make flow (by hand, after the fix of section 1.19) are given
in the following table. It took about 1.6 minutes of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - slack_slow_ns
     - 0.384 ns (hold)
     - at least 0
   * - slack_fast_ns
     - 0.130 ns (hold)
     - at least 0
   * - Cells
     - 257, with 42 flip-flops
     -
   * - Cell area
     - 4119 µm² on a 150 × 150 µm die
     -

Setup has close to the whole 250 ns period to spare at both corners (198 to
199 ns in an earlier run). The CI run on commit 6e66cc4, with the first fix
of section 1.19, gave 0 violations and 0.354 and 0.118 ns.

The final timing uses the flow's one set of extraction rules at both
corners, not maximum RC at slow and minimum RC at fast. LVS of the routed
block is not run, because the flow's make lvs fails as installed, and the
GDS is not checked by the kit's KLayout DRC deck.

.. figure:: cal_logic_layout.png

   cal_logic routed by the stock flow (make flow-png).

8 Python model
==============

The Python model (model/) describes the gated ring in reception with a few
parameters taken from block runs on the transistors, and receives the long
streams that no transient can reach. The command bench model (python3 -m
model.bench) makes the block runs at one corner, on the extracted gated_core
and bias_trim, fits the model, and prints its figures. make model runs it at
tt, ss and ff. Every figure of this section is a model figure.

8.1 Period
----------

The ring period at trim code c, supply V and temperature θ is

.. math::

   T(c, V, θ) = T_{32} \left(\frac{B + 32}{B + c}\right)^{k}
                \left(1 + a_V (V - V_0)\right) \left(1 + a_T (θ - θ_0)\right)

with B = 78 units, the base of the bias mirror, and V0 and θ0 the supply and
temperature of the corner. T32 and k are a least-squares line through log T
against log((B + 32)/(B + c)) over codes 0, 16, 32, 48 and 63. aV and aT come
from the ratio of two runs at code 32, at V0 ± 0.05 V and θ0 ± 10 °C, so they
carry nothing of the level. Each block run (benches/model_ring.sp) is the
circuit of the trim_sweep bench: bias_trim with its trim levels through
1 kOhm, the gated core with the receiver flip-flop and a kit buffer on clk,
enable at 10 µs and the ring released at 110 µs. The period is the mean of
three periods after the 16 µs that the logic waits before it counts.

8.2 Trim search and model match
-------------------------------

The trimmed code is found on the transistors by the calibration's own search:
from code 32, bit 5 first, each trial code is a block run, its count is
8 · T · 4 MHz rounded to the nearest integer (the synchroniser makes the phase
of the first edge random, and the rounding takes its mean), and a count above
318 keeps the trial bit. model_match compares the model's period at that code
with the run there, \|Tmodel − Ttransistor\| / Ttransistor, at most 1 %. The run
at the trimmed code is held out of the fit: its code is dropped from the sweep
when it is one of the five, and the supply and temperature runs enter only as
ratios.

8.3 Edges
---------

A short deck of the gated core at the trimmed code (benches/model_edges.sp)
raises done at 115 µs and sends two rising and two falling din edges through
10 kOhm with 20 ns edges, one bit apart. It gives τd after each direction and
the first-edge offset ε = (tfirst - trelease - Tck/2) / Tb after each
direction, with Tck from the block run at the trimmed code. The free-running
ring before the first din edge gives the slew of its three nodes at
mid-supply.

8.4 Jitter estimate
-------------------

ngspice's devices are silent in transient, so the period jitter is an
estimate from .noise (benches/model_noise.sp). One cs_stage, from its
schematic netlist, is loaded by a second one and biased by bias_trim at the
trimmed code, and a DC sweep sets its input so that its output sits at
mid-supply. The deck runs on the Sparse solver, because KLU breaks .noise, and
the bench checks that the drain-current noise of each of the four starving and
input devices is finite and nonzero. The output noise σv is integrated from
1 kHz to 10 GHz. The period jitter is

.. math::

   σ_T = σ_v \sqrt{\sum_{i=1}^{6} 1 / s_i^2}

over the six transitions of a period, with si the slews of the extracted ring
nodes at mid-supply, which is σv / s · √6 for equal slews. Held at its
switching point the stage is a high-gain amplifier whose output pole lies
near 2 kHz, far below the ring frequency, so this estimate overstates the
jitter of a switching stage. Note that the stage has no wiring capacitance.

8.5 Long streams
----------------

model/stream.py receives a seeded 100,000-bit stream whose runs of equal bits
are 1 to 12 bits long (15,309 runs, 1,314 of them of 12 bits). Each din edge clears the ring, the
gate releases it τd later, the first rising clk edge follows Tck/2 + ε·Tb
after the release, and each further edge one period later, with the seeded
jitter added period by period. Bit i of a run lies in ddin from τd + i·Tb for
one bit, and the last bit lasts until ddin follows the next din edge. A bit
is an error unless exactly one rising clk edge falls inside it. The period is
the model's at the trimmed code after a drift of 10 °C from the corner
temperature. Both drifts are run, and the worse one inside the specification's
temperature range is judged (stream_errors). At ss the drift to -50 °C and at
ff the drift to 95 °C leave the range, and are printed apart as
beyond_range_* figures. longest_run_simulated is the longest run received
without error after both din directions, four seeded tries each.
longest_run_predicted is (0.5 - ε)/α for a fast ring and 0.5 + (1/3 - ε)/α
for a slow one, with α = (Tck - Tb)/Tb and ε the larger offset of the two
directions.

8.6 Figures
-----------

The figures of the model bench (signoff sim of the bench, by hand, one
corner at a time, before the logic change of section 1.19, which the block
runs do not use) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure (model bench)
     - tt
     - ss
     - ff
   * - trim code found on the transistors
     - 22
     - 6
     - 56
   * - T32, k
     - 9.1535 µs, 0.9745
     - 7.7699 µs, 0.9567
     - 12.228 µs, 1.0324
   * - aV, aT
     - 82.2 %/V, 195 ppm/°C
     - 38.4 %/V, -860 ppm/°C
     - 66.5 %/V, 2577 ppm/°C
   * - period at the trimmed code, model and transistors
     - 10.0445, 10.0437 µs
     - 10.0568, 10.0576 µs
     - 9.9739, 9.9797 µs
   * - model_match
     - 0.008 %
     - 0.007 %
     - 0.059 %
   * - τd after rising and falling din
     - 1.884, 1.053 µs
     - 1.672, 1.704 µs
     - 2.009, 0.620 µs
   * - ε after rising and falling din
     - 2.47, 2.55 %
     - 0.37, 0.41 %
     - 3.50, 3.56 %
   * - stage output noise, period jitter (estimates)
     - 7.92 mV, 45.4 ns
     - 2.39 mV, 17.3 ns
     - 7.57 mV, 34.9 ns
   * - judged drift: temperature, α
     - 37 °C, +0.64 %
     - -30 °C, -0.30 %
     - 75 °C, -2.83 %
   * - bit errors of the 100,000-bit stream
     - 0
     - 0
     - 0
   * - longest run, simulated and predicted
     - 35, 48.5
     - 160, 166.9
     - 19, 16.4
   * - drift beyond the range: temperature, α, bit errors, longest run
     - none
     - -50 °C, +1.43 %, 0, 21
     - 95 °C, +2.31 %, 376, 11
   * - CPU of the bench (ring runs, edge run, noise run)
     - 248 s (225, 21, 1.3)
     - 289 s (257, 28, 2.2)
     - 229 s (203, 22, 1.9)

The codes are those of the cdr bench in CI (section 2). The skew of τd is
large at tt and ff: the delay stage discharges towards a squarer threshold
near 0.5 V and charges towards it from 0 V. At ff a drift to 95 °C would
make the ring 2.3 % slow and lose bits in runs of 12, because aT there is
2.6 % per 10 °C.

8.7 Simulator settings
----------------------

The block runs use reltol 3e-4 in place of the configuration's 1e-4, with
the rest of its [spice] options, because the configuration's own options
took 340, 364 and 342 s of CPU at tt, ss and ff, against the 6 minutes of the
architecture's CPU table. The same bench run with the configuration's options
(python3 -m model.bench --reference) gave the same codes and the ring periods
in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring runs compared
     - Largest period difference
     - model_match, reltol 3e-4 and 1e-4
   * - tt
     - 13
     - 0.011 %
     - 0.008, 0.006 %
   * - ss
     - 13
     - 0.031 %
     - 0.007, 0.005 %
   * - ff
     - 13
     - 0.045 %
     - 0.059, 0.053 %

reltol 5e-4 differed by up to 0.063 % at ff, and reltol 1e-3 with chgtol
1e-14 by 0.088 % at tt, code 48. A run that stops with "timestep too small"
is repeated with the configuration's options.
