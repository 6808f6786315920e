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

1.3 Timestep too small in sign-off runs only
--------------------------------------------

Failure: the drift bench at tt and -40 °C stopped with "timestep too small"
(trouble at node t0 or t3, in 8 of 10 mismatch samples too), and the cdr bench
at tt stopped at 406.8 µs. The same decks ran through when started by hand.

Cause: two separate ones. The sign-off command sets OMP_NUM_THREADS = 1, and
with it the drift deck failed by hand as well, so the Gear integration at
reltol = 1e-3 was only marginally convergent on the trim switch gates, and the
order in which device currents are summed decided the outcome. The Verilator
shim of ngspice's vlnggen frees the VerilatedContext at the end of its set-up
call while the model keeps using it, so the calibration logic ran on freed
memory, and its behaviour could change with the size of the environment.

Fix: the benches use trapezoidal integration (method = trap, reltol = 1e-3,
maximum step 100 ns), which ran the failing drift case in 20 s instead of
37 s and the first 420 µs of the cdr bench in 438 s without a failure. The
shim is rebuilt from a copy of the ngspice sources with the context kept
alive (rtl/cosim/verilator_shim.patch).

1.4 CPU time of the d_cosim benches
-----------------------------------

Failure: the first cdr run at tt had not finished after 20 minutes of CPU.

Cause: ngspice forces trtol to 1 in a deck with XSPICE devices, and every
clk_ref edge costs about 15 timepoints and 60 Newton iterations. Each iteration
evaluates about 190 PSP transistors (2.1 ms), so the 4000 reference cycles
dominate the run. Without clk_ref edges the same 60 µs took 15 s instead of
231 s.

Fix: set xtrtol = 7 in the start-up of every run and reltol = 1e-3 (the
ngspice default). On the drift bench at tt, reltol = 1e-3 gave Tck = 9.7770 µs
against 9.7775 µs with 1e-4.

1.5 Verilator library named from .v files only
----------------------------------------------

Failure: vlnggen wrote its library as ".so" for SystemVerilog sources.

Cause: the script takes the output name from the first argument that ends in
".v".

Fix: the Makefile renames the library to cal_logic_cosim.so.

1.6 One cal_logic per deck
--------------------------

Failure: two cal_logic instances in one deck crashed ngspice, or lost output
changes of the first instance.

Cause: the vlnggen shim keeps its output history in one static array.

Fix: every bench has one cal_logic. The run with data on din during
calibration repeats the transient in the same deck (alterparam, reset, run),
which gave the same code and done time as a separate run.
