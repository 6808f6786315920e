.. ==============================================================================
.. design_review.rst   findings of the plan review and their tests
.. ==============================================================================

==========================
Barsync design review
==========================

1 Result
========

The plan was reviewed before any circuit was designed, by reading and hand
calculation against the specification and its locked limits. A second reading
of the plan added case S1. Each finding is listed with its failing case, its
severity, the fix taken, and the test or run that covers it. The last column
says whether that test exists in the project now.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Exists
   * - R1
     - The delay path inverted, so ddin was the inverse of din and gate stayed
       low with din idle. Every count saturated and trim ended at 63.
     - blocker
     - sq_buf has exactly one inversion, so cs_stage followed by sq_buf gives
       ddin in phase with din.
     - cdr bench: row gate_idle holds gate_idle_min_frac (din idle low before
       the packet and high after it) to 0.9, and bit_errors compares every bit.
     - yes
   * - R2
     - The trim range did not cover the untrimmed spread (B of 110), so the
       code clamped at 63 with 3 to 4 % error.
     - blocker
     - B of 78 with the typical period near code 23, unit mirrors of at least
       47 um² (NMOS) for the DNL budget.
     - trim_margin and period_error at tt, ss and ff (cdr bench in CI), the
       trim_sweep bench (make sweep, design notes, section 3) and make
       crossings (doc/crossings.rst).
     - yes
   * - R3
     - CI corners with passives crossed the wrong way cancelled the period
       spread, so trim_margin could not fail.
     - major
     - ss runs with bcs passives and ff with wcs passives.
     - The locked corners, in every CI run (drift and pdn benches).
     - yes
   * - R4
     - A clamped reference path drew the bench's 100 nA in power-down, and an
       open one with an ideal source rose towards 100 V.
     - major
     - bias_trim opens the reference path in power-down. The bench reference
       is a kit PMOS mirror on its own supply.
     - pdn bench: pdn_current_na of vdda and iref together, iref_low_v and
       iref_high_v within the rails.
     - yes
   * - R5
     - The first count after enable read slow because the reference node,
       loaded by the large unit mirrors, had not settled.
     - major
     - cal_logic holds osc_en low for 400 clk_ref cycles (100 µs) and waits
       64 cycles (16 µs) after each trial code.
     - cal and cdr print first_window_count. The drift bench prints the first
       window's count beside a repeated window at the same code, and the
       rows bias_settling (tt, ss, ff) and bias_settling_mismatch (10
       samples) hold settle_error_pct to 0.1 %.
     - yes
   * - R6
     - din toggling during calibration cleared the ring at every edge, so each
       count read 320 and trim ended at 63.
     - major
     - gate = osc_en·(¬done + XNOR(din, ddin)) holds gate high until done.
     - cal_data bench with PRBS data on din from 20 µs to 900 µs: rows
       calibration_under_data (code within one of the quiet run) and
       period_error_under_data (1.5 %), at tt, run by make cal_data because
       it does not fit CI's time (design notes, sections 1.12 and 2).
     - yes, outside CI
   * - R7
     - The extracted-core rows had no configuration to run them.
     - major
     - gated_core gets a layout key and an analog configuration once drawn.
     - signoff/gated_core.toml: DRC, LVS and extraction of gated_core and
       bias_trim, row first_edge_core at tt, ss and ff; every whole-circuit
       row of signoff/barsync.toml runs on both extractions.
     - yes
   * - R8
     - A slow ring loses the last bit of a run earlier than the plain formula
       says, because the ring is cleared at the din edge.
     - minor
     - The model times each clock edge against the clearing din edge.
     - tests/test_model_stream.py: at α = 3 % and ε = 2 % a slow ring loses
       bits in runs of 12, and a fast one holds 16 bits but not 17, as the
       formulas say. The model bench prints both formulas beside the
       simulated longest run at every corner (Barsync design notes,
       section 8).
     - yes
   * - R9
     - 0.25 pF per node at 140 nA gave Tck of 6.4 µs.
     - minor
     - The node capacitance was sized by simulation for 10 µs at code 30.
     - drift bench: row untrimmed_period holds period_room_us (code 22, the
       typical trimmed code, tt, 27 °C, extracted core) to 9.7 to 10.3 µs.
     - yes
   * - S1
     - first_edge covered the release that starts calibration, at an untrimmed
       code, where Tb/2 has no meaning. At ss and ff that edge lies 8 to 11 %
       of Tb away from Tb/2, so the row could never pass.
     - major
     - first_edge_error_pct is taken over every gate release after done. The
       release that starts calibration is printed on its own as
       first_edge_cal_error_pct and gates nothing.
     - cdr bench at every corner, in CI.
     - yes

2 Review of the first landing
=============================

The first landing, with every block built, was reviewed by reading and by
runs of its decks. Its findings are listed in the following table with the
fix taken and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Exists
   * - L1
     - Every whole-circuit transient stopped with "timestep too small"
       (1.25e-19 s), at instants that moved with every setting tried.
     - blocker
     - The stops came inside slow edges into kit cells. sq_buf now makes
       sharp edges (L2) and the settings simulate a kit latch right (L3);
       design notes, sections 1.9 to 1.11.
     - cdr at tt, ss and ff, cal_data at tt and cal at ten mismatch samples,
       in CI; a reference run of cdr at tt and ss with the maximum step
       divided by 10 (design notes, section 4).
     - yes
   * - L2
     - clk and ddin had 10 to 90 % edges of 200 to 300 ns, which no kit cell
       is characterised for.
     - major
     - sq_buf keeps its current-limited first inversion and ends in a
       two-inverter sharpening chain inside the cell, three inversions in
       all (design notes, section 1.9).
     - cdr bench: rows clk_edge and ddin_edge hold the slowest edge of the
       whole run to 5 ns at every corner; active_power at tt.
     - yes
   * - L3
     - The simulator settings let the kit flip-flop sample wrongly and change
       q away from a rising clock edge.
     - blocker
     - Gear at reltol 1e-4, trtol 1 and chgtol 1e-15. The default chgtol of
       1e-14 C lies above the charge of a kit cell's inner node, so the
       step control let a latch flip unseen (design notes, sections 1.10
       to 1.12).
     - flop bench at ss (the flip-flop alone, 240 ns and 2 ns clock edges,
       four rows of 0); cdr bench row receiver_stray (q changes away from a
       rising clk edge) at every corner.
     - yes
   * - L4
     - The trim range at ff kept exactly 4 codes before mismatch, and the
       period follows the bias current unevenly across the corners.
     - major
     - The sweep of the period against the code at the corners (k of 0.95
       to 1.03) set the base at 78 units, which centres ss and ff.
     - trim_margin at every corner, trim_margin_mismatch, and the
       trim_sweep bench (design notes, section 3).
     - yes
   * - L5
     - The leaf schematics were written by Python generators, so the
       schematic was an output and not the source.
     - minor
     - The .sch files are the sources; the generators, their writer and the
       test that compared them are gone.
     - make netlists every .sch with xschem in CI.
     - yes
   * - L6
     - make typ stopped before it printed its figures, and the README's two
       commands repeated each other.
     - major
     - The README gives bash .ci/install && make typ, and make test. make cal
       runs the cdr bench at one condition and prints the same figures.
     - function_typ in CI is the same deck that make typ runs.
     - yes

3 Review of the changed plan
============================

The plan changed after the first landing (sharpened squarer, re-centred trim,
a configuration for the drawn core, settings chosen from full runs) and was
reviewed again by reading and hand calculation. Its findings are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Exists
   * - C1
     - With the slopes inferred from the first landing (k of 1.28 at ss and
       0.59 at ff), a base of 70 could not keep 6 codes at each end within
       the 1.5 % budget, and the threshold of 318 counts sits 0.47 % below
       320, not half an LSB.
     - major
     - The sweep of the period against the code (design notes, section 3)
       measured k of 0.95 to 1.03 at every condition: the asymmetry came from
       the corner temperatures, not the slope. The base is 78 units at the
       same unit and the threshold stays at 318; the worst error at the
       measured slope is 1.28 %. The crossing tt, 1.08 V, bcs, -40 °C keeps
       4.8 codes, not 6.
     - The sweep table in the design notes; trim_margin and period_error at
       every corner and over mismatch.
     - yes
   * - C2
     - The release that starts calibration lies 7.5 to 8.6 % of Tb from
       Tb/2 at an untrimmed code, so first_edge could never pass with it.
     - major
     - first_edge_error_pct covers the releases after done;
       first_edge_cal_error_pct is printed on its own and gates nothing.
     - cdr bench at every corner prints both.
     - yes
   * - C3
     - A packet that stays error-free up to a period error of 4 to 6 % cannot
       show that a setting is right.
     - major
     - The settings are compared with a reference run of the same deck with
       the maximum step divided by 10 and chgtol 1e-16, at tt and ss: code,
       period error, first edge, done time and clk edge times.
     - The comparison table in the design notes, section 4, from the cdr
       runs of CI and the reference runs by hand, on the schematic. Not yet
       repeated on the extracted core: the reference runs of commit e6c0c76
       were started but stopped unfinished for lack of time.
     - yes, schematic only
   * - C4
     - The whole CI at the rates of the first landing was 175 to 225 CPU
       minutes, and about twice that under Gear at reltol 1e-4.
     - major
     - The CPU per bench is restated from measured runs (design notes,
       sections 1.12 and 2); the logic inputs carry their pin loads,
       chgtol is 1e-15, the cal bench ends at 0.85 ms and cal_data runs
       outside CI by make cal_data.
     - CPU per bench and the wall time of a whole CI run in the design
       notes, section 2.
     - yes
   * - C5
     - Starving-device mismatch gives a first-edge sigma of about 0.9 % of
       the period, and no row samples it.
     - major
     - A row of the project's own on the core deck with ten mismatch
       samples, in signoff/gated_core.toml.
     - Row first_edge_core_mismatch of signoff/gated_core.toml (core bench,
       ten samples at tt). It failed at 5.86 % with the first starving
       devices, so they were enlarged (design notes, section 1.15).
     - yes

4 Review of the signed-off design
=================================

The design that first signed off on both configurations was reviewed by
reading, by one CI run on a fresh clone, and by short probes of the cal deck,
of the trim sweep over mismatch at the three CI corners and of whole-circuit
cases outside the project's benches. Its findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Exists
   * - M1
     - CI took 96 to 113 minutes of its 120, and about nine time points in
       ten of every whole-circuit run fell on clk_ref edges, so one more row
       or sample would fail a landing.
     - major
     - clk_ref enters the logic's bridge straight from the port, loaded by
       the pin of the routed clock-tree root. The reference stops once done
       rises, and the cdr packet starts at 0.85 ms. The quiet run of
       cal_data ends at done, and the benches that read no q load clk with
       the receiver's pin capacitances (design notes, sections 1.20 to
       1.22). Every configuration runs at once, cal_data in one of its own.
     - cpu_min and time_points of every cdr, cal and cal_data run and the
       wall time that .ci/run prints; the comparison with the landed
       figures in the design notes, section 2.2. cdr misses its 15 minutes
       by about 4 % and stands in signoff/pending (section 1.22).
     - yes
   * - M2
     - The trim range covers the corners and mismatch only one at a time.
       Over ten mismatch samples the code for Tb spreads with a sigma of 6
       to 7 codes, and at ff one sample needs code 70 and ends at code 63
       with a period error of 5.0 %.
     - major
     - The shared mirrors were enlarged at one length per mirror (MVBN
       16 × 16, MMIRN 10 × 16, MVBP 16 × 8, MREF and MCOPY 16 × 40 µm,
       the stage mirrors 8 × 16 and 8 × 8 µm), the bench's reference
       mirror to 16 × 16 µm, and the range re-centred with an 80-unit base
       against a 24-unit reference diode. The period sigma at tt, code 0,
       fell from 4.24 to 0.98 % (design notes, section 1.23). Open: the
       resized chain's current rises with temperature, so the code
       extremes moved to 1.08 V, 85 °C, bcs (fs, 3.9) and 1.32 V, -40 °C,
       wcs (ff, 65.5), outside the margin before mismatch.
     - Rows trim_range_low and trim_range_high of signoff/trim_range.toml
       (trim_range bench, ten samples at fs, 1.08 V, -40 °C, bcs and at sf,
       1.32 V, 85 °C, wcs, every CI run), rows trim_range_low_hot and
       trim_range_high_cold at the crossed corners (in signoff/pending),
       and the period error rows.
     - yes
   * - M3
     - make core drew the two blocks and extracted bias_trim, and stopped
       there.
     - minor
     - make core now runs DRC, LVS and extraction of both blocks and the
       core bench on the extracted gated_core, and prints the first-edge
       rows (the core configuration without its planted faults).
     - make core, by hand; the same checks in every CI run.
     - yes
   * - M4
     - Calibration under PRBS data last ran on the schematic with a base of
       70 units, not on the drawn and re-centred design.
     - major
     - cal_data runs in CI, with rows calibration_under_data (code shift at
       most 1) and period_error_under_data (1.5 %) at tt.
     - cal_data bench in signoff/cal_data.toml, every CI run.
     - yes
   * - M5
     - A pulse of a few hundred nanoseconds on din inside a run of equal
       bits is filtered by the delay stage but still clears the ring through
       edge_xnor, and the last bit of that run was lost at tt.
     - major
     - din_filter, a starved stage at half the ring stage's current on an
       8.4 by 8.4 µm cap_cmim plate with a long-channel threshold inverter
       and a sharpening chain, feeds the filtered din to the delay block
       and to edge_xnor alike, so ddin and the gate carry the same added
       delay. No bit is lost at any corner, but positive pulses of 150 and
       300 ns still release the gate twice at ss (design notes, section
       1.24).
     - Rows pulse_releases, pulse_bits_lost and pulse_edges_missed of
       signoff/gated_core.toml (din_pulse_core bench at code 63, five pulses
       of 50 to 300 ns in each of six runs of four bits), and the planted
       fault filter_bypass; every CI run. pulse_releases and the fault
       stand in signoff/pending.
     - yes
   * - N1
     - With the landed range and a mismatch sigma of 2 % the range needs a
       base of at most 62, where the worst-case error at code 0 exceeds
       1.5 %.
     - major
     - Open. The sigma fell to 0.98 % and the current ratio between the
       architecture's code extremes to 1.38, so the base rose to 80, with a
       worst-case error at code 0 of 1.46 % at k of 1.09. Over the crossed
       corners the ratio is 1.73, which the range does not cover. The stage still follows the supply
       (VDD^1.17 at tt). A stage that follows the supply less was not
       needed and was not built. Halving the pull-up, so that each falling
       node trips its successor at the NMOS threshold, widened the ratio to
       1.58 (design notes, sections 1.23 and 3).
     - signoff/trim_range.toml, period_error and period_error_mismatch
       in every CI run, and the budget at code 0 in the design notes,
       section 3.
     - yes
   * - N6
     - The mismatch row ran at ss, but the code was lowest at the crossing
       tt, 1.08 V, bcs, -40 °C.
     - major
     - make crossings now runs every process at 1.08 V, -40 °C, bcs and at
       1.32 V, 85 °C, wcs and marks where the code is lowest and highest
       (doc/crossings.rst). Those are fs and sf, and the trim_range
       configuration runs there, and also at the crossed corners 1.08 V,
       85 °C, bcs (fs) and 1.32 V, -40 °C, wcs (ff), where the resized
       chain put the true extremes (design notes, section 1.23).
     - signoff/trim_range.toml in every CI run, and make crossings by
       hand.
     - yes

5 Review of the bias chain
==========================

The resized bias chain of commit a4cb6e1 was reviewed by one CI run on a
fresh clone and by operating points of bias_trim and of single kit devices,
and the plan changed after it was reviewed again by reading and hand
calculation. The chain was then rebuilt with every device inside the kit's
model range and a degenerated reference copy. Findings O3, O7 and O9 of the
review of the resized bias chain (the din filter, CI time and the gate net)
are left to later work.

Findings O1 to O8 come from the review of the resized bias chain, P1 to P6
from the review of the changed plan and Q1 from a whole-circuit run at a
crossing of the rebuilt chain, and they are listed in the following table. Figures from signoff sim on the schematic are single runs on the
schematic netlists of commit b307c6c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Exists
   * - O1
     - The chain ran in weak inversion with its diodes at 0.09 to 0.22 V,
       where the long NMOS copies follow their drain voltage. The stage
       pull-down at a fixed code rose from 112.7 to 144.0 nA from -40 to
       85 °C at tt, which gave drifts of 4.54 and 5.87 %.
     - major
     - The mirrors hold their current against drain voltage. From 0.3 V to
       VDD - 0.3 V of drain a stage copy moves by 2.4 to 3.4 % (MNS) and
       0.8 to 1.8 % (MPS) at tt, ss and ff, -40 to 85 °C, with vbn at 0.33
       to 0.54 V. The temperature slope is set on purpose (P1).
     - make bias-op (benches/bias_op.sp) by hand, and temperature_drift in
       every CI run.
     - yes
   * - O2
     - Over ten samples the code for Tb was 4.63 at fs, 1.08 V, 85 °C, bcs
       and 66.7 at ff, 1.32 V, -40 °C, wcs. No base holds that current
       ratio of 1.73 within the margins and a worst-case error of 1.5 %.
     - major
     - With the period flat over temperature the lowest code lies at ss,
       1.08 V, -40 °C, bcs and the highest at ff, 1.32 V, 85 °C, wcs. The
       ring at a fixed current follows VDD^1.5 to 1.7, because the window
       between the input devices' thresholds grows with the supply, and the
       current span is 1.9 rather than the plan's 1.67. The base fell to 50
       units against a 36-unit reference diode, and the threshold to 317.
     - signoff/trim_range.toml in every CI run (corners ss_low_cold and
       ff_high_hot added, none dropped), period_error and
       period_error_mismatch, and the budget at the worst code (design
       notes, section 1.25).
     - yes
   * - O4
     - Active power at tt was 1.93 µW against 1.12 µW before, above the
       architecture's budget, because the vbn and vbp diodes carried twice
       the stage mirrors' current.
     - minor
     - The diodes carry the stage mirrors' own current (a ratio of one).
       The architecture's budget is 1.16 µW at tt (P5).
     - active_power in every CI run.
     - yes
   * - O5
     - Power-down current was 2.39 nA at tt and 66.9 nA at ff, 1.32 V,
       85 °C, above the specification's stretch limit of 50 nA. The first
       ring stage's off MNS, 8/16 µm, held the full supply.
     - minor
     - That MNS is a stack of six 1/10 µm fingers. Power-down current is
       0.96 nA at tt and 42.5 nA at ff, 1.32 V, 85 °C (pdn bench, signoff
       sim on the schematic).
     - powerdown_current and powerdown_current_hot in every CI run.
     - yes
   * - O6
     - The README and the datasheet gave the figures of an earlier run, of a
       design without the resized chain and the din filter.
     - minor
     - The README's results table and the datasheet's tables are written
       from the closing CI run of this design and name its commit.
     - The closing CI run, whose commit both tables name.
     - yes
   * - O8
     - Fifteen MOS instances lay outside the kit's model range (L of 0.13 to
       10 µm, W of 0.15 to 10 µm a finger), among them MREF and MCOPY at
       16/40 µm and the trim units' 1/25 µm fingers. The resizing leaned on
       effects that the model does not vouch for.
     - major
     - Long channels are series stacks of 10 µm fingers: MREF and MCOPY
       four 8/10 µm, each PMOS unit three 0.5/10 µm (36 units in pref, 50 in
       the base, 63 in the six bits), MVBN and each stage's MNS six 1/10 µm,
       MMIRN six 0.8/10 µm. scripts/model_range.py finds no device outside
       the range in the netlists and benches.
     - The list in the design notes, section 1.25, and
       tests/test_model_range.py.
     - yes
   * - P1
     - The ring alone slows by about 11 % from -40 to 85 °C at a fixed
       current. A current flat over temperature still leaves a drift near
       5 % and a code span of about 1.67, which a base of 80 cannot hold.
     - major
     - About 100 kΩ of rppd under the reference copy MCOPY sets the slope.
       The copy rises about 7 % from -40 to 85 °C and cancels the ring's own
       8 % slowing at a fixed current. temperature_drift at tt is 0.40 %
       (-40 °C) and 0.46 % (85 °C), against 4.54 and 5.87 % before (signoff
       sim on the schematic). The base and span are given under O2.
     - temperature_drift, signoff/trim_range.toml, period_error and
       period_error_mismatch in every CI run.
     - yes
   * - P2
     - A PMOS unit in strong inversion at about 1.25 nA needs W/L near
       1/800. pref then carries about 37 pF and settles with a time constant
       of about 30 µs, and the first counted window after the start wait
       reads 10 to 30 % slow.
     - major
     - The units stay in moderate inversion at about 2.2 nA each. pref
       still settles with a time constant of 4.75 to 6.08 µs at tt, ss and
       ff over temperature, above the architecture's 3 µs, and stands in
       signoff/pending.
     - bias_settling in every CI run, and make bias-op by hand.
     - yes
   * - P3
     - With a vbn diode gm of about 0.74 µS and about 11 pF on vbn the time
       constant is about 15 µs. A 16-code step followed by the 16 µs step
       wait leaves the counted window about 1 % off, and no row covers a
       step.
     - major
     - vbn and vbp settle their first decade within 2.2 to 3.3 µs of a
       16-code step, and the rest follows pref (P2), which the step moves by
       less than 0.5 mV. Row code_step_settling (benches/code_step.sp,
       code 32 to 16, first counted window against a repeated one, at most
       0.1 %) is 0.004 % at tt (signoff sim on the schematic).
     - code_step_settling at tt, ss and ff and bias_settling in every CI
       run, and make bias-op by hand.
     - yes
   * - P4
     - Stacking every long device in 10 µm fingers adds about 140 devices to
       a run of about 204. At about 0.5 % of a cdr run per device, cdr comes
       near 35 CPU minutes and CI near 72 minutes.
     - major
     - Only the devices that need long channels are stacked. MVBP and each
       MPS are one 8/8 µm finger, the squarer's MNL one 2/10 µm and MPL
       three 9/8 µm fingers, the din filter's MNS six 0.5/10 µm, and the
       bench's reference mirror two 16/8 µm devices (8 µm fingers) in series
       on each side. A cdr run on the schematic holds 292 MOS against 225 at
       a4cb6e1.
     - cpu_min of the cdr runs and CI's wall time in every CI run, and the
       device list in the design notes, section 1.25.
     - yes
   * - P5
     - The plan's power table left out the reference copy into the PMOS
       diode (100 nA, 0.12 µW) and the trim units switched to ground (about
       39 nA at code 32, 0.05 µW).
     - minor
     - Both branches are counted, and the architecture's budget is 1.16 µW
       at tt. The diodes carry the stage mirrors' own current (O4).
     - active_power in every CI run.
     - yes
   * - P6
     - A strong-inversion reference diode near 0.47 V, its cascode's
       saturation voltage and the PMOS diode's 0.55 V add up to about 1.1 V,
       above the 1.08 V supply at ss, -40 °C.
     - minor
     - The cascodes MCASR and MCASC are kept, because nref sits at 0.13 to
       0.27 V and leaves the cascode its headroom at ss, 1.08 V, -40 °C.
     - make bias-op by hand, and bias_settling at ss in every CI run.
     - yes
   * - Q1
     - At ff, 1.08 V, 85 °C the first clk edge came 5.0 % of Tb late: the
       squarer's switch point followed the NMOS threshold.
     - minor
     - The ring has its own squarer, sq_clock, with a 3.5 µm MNI.
     - first_edge_low_supply, signoff/first_edge.toml.
     - yes
