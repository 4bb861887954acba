Design review findings
======================

Each finding of the design review of the rebar-cells and sink4 plan is tracked below to
the test or run in this project that covers it. A finding whose part
is not built yet is held by a row of signoff/pending, which CI prints at every run, and
the row is named here. Figures are quoted from the runs named beside them.

Findings DR1 to DR10
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - At 0.35 V out, 2.7 V, 125 C a 30 um x 0.45 um cascode with its gate at 2.4 V
       carries 1.45 mA (ss) to 1.72 mA (ff), 6 to 13 % short of its 3.0 V current. The
       cascode had been sized at ss, -40 C, its easiest corner, since its triode
       resistance follows mobility.
     - Cascode sized at ss, 125 C, 2.7 V with 20 % current margin. The amplifier output
       must reach VDD - 0.3 V.
     - ``tclsh study/cascode.tcl`` (doc/sink4_sizing.rst): 50 um is the narrowest that
       carries 2.4 mA there, and 60 um carries 2.90 mA. The compliance bench of
       ``signoff run signoff/sink4.toml`` (commit 436f739) gives 0.309 % at ss, 125 C,
       2.7 V on the schematic, and 0.478 % at worst (ff, -40 C, set by the
       cascode's impact ionisation at 3.3 V, doc/sink4.rst). On the extracted sink
       (``bash .ci/run`` at commit 9429043) it is 0.455 % at worst (ff, -40 C, 2.7 V).
   * - DR2
     - high
     - A 1 pF Miller capacitor on the reference amplifier, driving the 6 pF gate line,
       gives 36 degrees at ff, -40 C, 3.6 V. The loop factor from VG to XR runs from 0.10
       (ss, 125 C) to 0.50 (ff, -40 C).
     - The reference amplifier gets its own compensation, about 2 pF with a nulling
       resistor, sized at the fast, cold end, with settling checked at 125 C.
     - ``tclsh study/gate_voltage.tcl``: the loop factor at 2 mA runs from 0.117 (ss,
       125 C) to 0.437 (ff, -40 C). With the 20 um x 4 um finger of case 1 below the gate
       line grows from 5.9 pF to 21.8 to 23.6 pF (``tclsh study/gate_voltage.tcl -finger
       20x4``), so the compensation must be sized for that. AR has a 40 uA second stage,
       12 cap_cmim units (about 3.6 pF) and a 64 kohm rppd nulling resistor, sized with
       the loop bench at ff, -40 C (doc/sink4.rst, compensation attempts). In
       ``signoff run signoff/sink4.toml`` (commit 436f739) the reference loop's margin is
       80.3 degrees (ff, -40 C, 2.7 V) at worst over tt, ss and ff at every temperature
       and supply, and the enable bench settles within 1.32 us (ff, 125 C). The ff corner with wcs
       resistors is a crossing. There the extracted sink's reference margin is 80.76
       degrees (-40 C, 2.7 V) and settling 2.02 us (125 C, 3.6 V), from
       study/results/crossings_passives.txt (doc/sink4.rst, corner crossings). On the
       extracted sink (``bash .ci/run`` at commit 9429043) the reference margin is 78.5
       degrees and settling 1.96 us (ss) at worst.
   * - DR3
     - high
     - A unit's gds/I is about 4 per volt, so 2 mV of drop on a shared strap moves a
       channel by 0.8 %, in the same direction for all four, and the reference finger
       sees no matching drop.
     - Equal IR drop on every finger, upper-metal straps, Kelvin sensing of each drain,
       and the wiring term budgeted from extracted resistance.
     - In the library every drain column has the same via, wide tracks follow the units
       they carry, and multi-row arrays join their rows through Metal3 and Metal4 straps
       whose widths follow their current. The extracted systematic ratio is held by the
       rows mirror_ic_ratio, mirror_cc_ratio and pair_ratio of
       ``signoff run signoff/rebar.toml`` (worst 0.17 %, 0.32 % and 0.06 % at ss, limit
       0.5 %). The sink's layout senses each drain by its own line, returns the array's
       sources through one strap to the VSS pin, and keeps the amplifiers', bias's and
       divider's VSS off that strap up to the pin (doc/sink4.rst, Layout).
       ``signoff run signoff/sink4.toml`` in ``bash .ci/run`` at commit 9429043 judges every
       row on the extracted sink and meets them all: ratio_error 0.25 to 0.36 % over the grid,
       against -0.01 to -0.03 % on the schematic, so the wiring term is +0.25 to +0.36 %,
       the same in all four channels, and compliance 0.455 % at worst. The independent
       DC sweep of the extracted netlist (``make cross-check``) gives the compliance
       bench's ratio_error within 0.00001 point at tt, ss and ff (doc/sink4.rst,
       Testbenches).
   * - DR4
     - medium
     - The NMOS mirror load adds nearly as much offset as the PMOS pair, so the offset
       is 0.6 to 0.84 mV and the pairwise 3 sigma 1.1 to 1.7 %.
     - Budget with the load term, and lengthen or degenerate the load, checked for
       headroom at sf, 125 C.
     - ``tclsh study/amplifier.tcl -samples 400``: 0.802 mV with the baseline 20 um x
       10 um load, 0.553 mV with a 14 um x 28 um load, whose headroom at sf, 125 C is
       0.335 V. The 40-sample mc bench of ``signoff run signoff/sink4.toml`` (commit
       436f739) gives three-sigma pairwise mismatch of 1.05 to 1.25 % on the schematic,
       inside the 1.7 % budget, and the extracted sink (``bash .ci/run`` at commit 9429043)
       0.97 to 1.40 %.
   * - DR5
     - high
     - An analog configuration with no binding row ends in SIGNOFF FAIL, and a ring cell
       alone holds no device and fails LVS.
     - The locked rebar limits hold a ratio row for each array family, and each ring
       size is drawn around a small device that it encloses.
     - ``signoff run signoff/rebar.toml`` ends in SIGNOFF PASS over fifteen cells. ring_s
       and ring_l enclose sg13_hv_nmos devices and ring_m an sg13_hv_pmos finger, and all
       three pass LVS.
   * - DR6
     - medium
     - On an RC-extracted netlist only one piece of a net keeps its name and an ABBA
       input comes out as several fingers, so a probe that matches exact names moves one
       finger and prints a wrong phase margin.
     - The probe matches the name before "__", requires the schematic's finger count and
       fails otherwise.
     - ``bench/sink4/probe.tcl`` matches nets up to "__", counts the fingers it breaks
       at against the schematic and fails on any other count. tests/probe.test runs it on
       a two-finger fixture written with RC-style net pieces (66 degrees by hand from its
       poles, read within 2 degrees, and within 3 degrees of a step's overshoot) and on
       the channel amplifier sink4_amp laid out from the library and extracted with "rc"
       by ``signoff run signoff/sink4_amp.toml --only pex``, as a follower with 1 pF
       (``tclsh tests/probe.test`` at commit 25b4e58): the probe finds both fingers of each input device and reads 44.5 degrees, the hand
       calculation from the operating point 46.5 degrees and the step 44.2 degrees, held
       within 5 degrees and 15 % in crossover. A copy with one finger fewer fails. On the
       extracted sink the probe finds every finger it breaks at in every run of
       ``signoff run signoff/sink4.toml`` (``bash .ci/run`` at commit 9429043). There the channel loops are
       broken at their cascodes' gates, not at the sensing input, because the array's
       return raises XR with each channel's current and closes a second path through the
       amplifier's other input (doc/sink4.rst, Testbenches). ``make loop-second``, a stage
       of ``make test``, breaks channel 1 at xa1's inverting input with the other input
       held and v(D1) - v(XR) returned, and holds it within 2 degrees of the cascode break
       at tt, 27 C and ff, -40 C (0.22 and 0.39 degrees apart at commit 9dc6be2).
   * - DR7
     - medium
     - CI time. The work totals about 45 to 50 CPU minutes, and a later machine may have
       2 cores.
     - Budgets by count of runs and points, each bench printing its run count, and the
       whole run's time printed at each landing.
     - .ci/run prints the number of ngspice runs of every bench and the whole run's
       time. Each rebar bench is one operating point a corner. Every sink4 bench prints
       its points: two DC sweeps from the trim's point, 20 to 42 points together, AC
       analyses of 15 points a decade, one injection a loop at a gate (the cascodes' for
       the channel loops, the reference amplifier's input fingers on XR for the reference
       loop), each loop run probing only the loops of its own row, and transient steps
       held to a count. The second loop reading of channel 1 adds two runs of one trim
       and two AC analyses each.
       The time is printed, not gated. With every sink row judged on the extracted layout,
       ``bash .ci/run`` on a clean clone at commit 9429043 took 2399 s on 8 cores, of which
       the sink's spec check took 1552 s (189 loop runs, 40 mc, 27 compliance, 12 supply,
       9 drift, 3 enable). At commit e852f1c, with the DC sweeps starting at the trim's
       point, the whole run took 2471 s and the sink's spec check again 1552 s.
   * - DR8
     - medium
     - A range bit that switches output and reference fingers together keeps the ratio
       at 16, and moving the current through VREF scales VDREF to 50 mV, where the offset
       gives 4 to 7 % mismatch.
     - The range bit changes the output-to-reference ratio (16 or 64 fingers a channel)
       at the same IREF, VG and VDREF, and gets its own review first.
     - Not built: row ``unbuilt:sink4:range_bit``.
   * - DR9
     - medium
     - signoff accepts a planted fault only against a row that passes without it, so the
       half-width finger fault could not land while the mismatch rows are pending.
     - The two half-width entries are added once mismatch_12 and mismatch_41 pass on the
       extracted layout.
     - fault_half_width is a [[fault]] entry against mismatch_12. In ``bash .ci/run``
       at commit 8e4b648 its copy failed the row (3-sigma bounds -4.011 % to
       -2.047 %) and signoff counted four faults caught. One entry proves the row;
       mismatch_41 of the same fault is recorded in doc/sink4.rst, and a second entry
       would cost 40 more extracted Monte Carlo runs for the same fault.
   * - DR10
     - low
     - With RSET at its best case IREF and every output rise 11 %, and at ss, 125 C VG
       must reach 2.23 V.
     - Each bench trims VREF in at most eight steps to a mean channel current of
       2.000 mA and prints the VREF it found.
     - ``tclsh study/gate_voltage.tcl`` gives the gate line at 2 mA from 1.354 V (ff,
       -40 C) to 2.080 V (ss, 125 C). The compliance, supply, drift and mc benches share
       ``bench/sink4/trim.inc`` and print the VREF they trimmed to. In
       ``signoff run signoff/sink4.toml`` (commit 436f739) VREF runs from 1.072 V (ff,
       -40 C) in the compliance runs to 1.350 V (ss, 125 C), every one of the 91 trims of
       the DC and enable benches converged in one or two steps, and tests/sink4_bench.test holds the trim at tt, 27 C within 0.5 % of the
       hand value of doc/sink4.rst (1.2023 V).

Cases from the second review
----------------------------

These cases came from a reading of the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Case
     - Result
     - Status
   * - 1
     - The single reference finger's mismatch, with the channel amplifiers' mean offset,
       uses up the whole 1 % ratio limit, and no bench shows it because the mc bench
       prints only channel-to-channel differences, in which the reference cancels.
     - The case holds. ``tclsh study/reference_finger.tcl -samples 400`` gives mean plus
       three sigma of the channel-to-reference ratio of 1.018 % with the 10 um x 2 um
       finger and the baseline amplifier, and 0.954 % with the longer load. A 20 um x
       4 um finger brings it to 0.559 %, which leaves 0.44 % for wiring.
     - The sink is netlisted with the 20 um x 4 um finger. The mc bench prints the
       channel-to-reference ratio error, and the project's row reference_ratio holds it
       to plus and minus 1 % as mean plus and minus 3 sigma. ``signoff run
       signoff/sink4.toml`` (commit 436f739, 40 samples at tt) gives -0.49 % to +0.49 % on
       the schematic. On the extracted sink (``bash .ci/run`` at commit 9429043) the mean
       moves by the wiring term to about +0.29 % and the figure reads -0.30 % to
       +0.87 %, inside the row.
   * - 2
     - The bias has a stable zero-current state. Every binding row starts from a DC
       operating point, and a sink whose bias stays dead after EN rises shows a settling
       time of about zero, because each channel's final current is its leakage.
       Power-up with EN tied to VDD is never simulated.
     - For the bias block alone the case does not hold. ``tclsh study/startup.tcl``
       ramps VDD over 10 us and over 1 ms from every node at 0 V, and the study's bias
       generator reaches its DC current at tt 27 C 3.3 V, ss -40 C 2.7 V, ff 125 C 3.6 V
       and fs 125 C 2.7 V. Without its start-up pull-down it stays at zero at 27 C and
       -40 C, so the deck can show a dead bias.
     - The enable bench takes each channel's final value from the trimmed operating
       point, steps EN with VDD up, and ramps VDD from 0 V over 10 us and 1 ms with EN
       tied to it. The project's row power_up holds the largest final error to 1 %. In
       ``signoff run signoff/sink4.toml`` (commit 436f739) it is 0.019 % (ss) at worst on the
       schematic, and tests/sink4_bench.test shows that a stand-in channel that never
       arrives reads 99.996 %. On the extracted sink (``bash .ci/run`` at commit 9429043) it
       is 0.029 % (ss).

Findings of the third review
----------------------------

The third review read the plan as revised after the first extracted sign-off. Findings T1,
T2 and T5 belong to the plan's area steps, which are not built, and are held by the row
stretch:sink4:area of signoff/pending until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - T1
     - A separate return for the reference finger's source lifts the channels' sources
       by 0.8 mV for each 0.1 ohm of channel-only metal, about -1.4 % of ratio error at
       0.3 ohm, and a dense tiler would join the returns again.
     - Every finger's source stays on the one array source strap. The divider's low end
       is taken by its own Kelvin line to a tap beside the reference finger, and the
       amplifiers, bias and switches return on a line of their own.
     - Not built. Held by stretch:sink4:area (the floorplan step). Today every finger's
       source is on the array's source strap, and the divider shares the VSS riser of
       the amplifiers and bias.
   * - T2
     - In a dense row neighbouring fingers are mirror images, and a probe that accepts a
       finger only by its source terminal finds too few fingers.
     - The probe finds a finger by its gate and by either diffusion terminal on the
       named net, and keeps the finger-count check.
     - Not built. Held by stretch:sink4:area (the dense-row step). The library's rows
       give every finger its own source and drain today.
   * - T3
     - CI extracts again at every run. One extraction lost the trim's first operating
       point with KLU at tt, 125 C, where the default solver converged on the same
       netlist.
     - The starting guesses (``bench/sink4/state.inc``) are the protection. With them the
       first operating point converges by Newton steps and never reaches the homotopies in
       which KLU failed. signoff voids a run on any ngspice error line, so no repeat inside
       a deck can rescue a run, and a lost first operating point voids the run.
     - ``tclsh study/first_op.tcl`` runs the first operating point at the 27 corner points
       on an extraction and on three copies with its element lines shuffled. At commits
       abb5d86, d6710c2, 453eb44 and eac4493 all 108 runs converged by Newton steps alone, none
       through gmin stepping (study/results/first_op.txt holds the last). The study is rerun whenever the layout or
       the bias changes. tests/sink4_bench.test shows that a stand-in whose first
       operating point KLU loses voids the run.
   * - T4
     - About 28 minutes of serial work and 145 CPU minutes would take about 87 minutes
       on 2 cores before the next issues' work is added.
     - .ci/run prints each stage's wall and CPU time and the 2-core estimate, serial
       stages plus the parallel CPU time over two. The loop bench's cost is cut first.
     - The stage table of every CI run. Starting guesses for the amplifier and bias
       nets let each operating point converge without gmin stepping, and a loop run
       takes 10 s to 14 s of CPU time against 27 s at tt. ``bash .ci/run`` on a clean
       clone at commit dd69624 took 87.9 CPU minutes against 145, and its 2-core
       estimate is 52.5 minutes. The loop bench now finds each crossing with a coarse
       sweep and reads the margins from one fine sweep, which halves its AC time but
       saves only about a tenth of a run. At commit 0f7167e the 2-core estimate of a run
       alone on the machine is 19.2 minutes (doc/sink4.rst, Run time).
   * - T5
     - Miller arrays without dummies and a start-up row without its dummies fail the
       row-end rule, and the cmim_array's Metal3 tracks would short to the rows' tracks
       if stacked over them.
     - A compensation-capacitor family with no frame and leads on Metal4 and above. The
       matched cmim_array keeps its frame and its fault, and the start-up device is
       folded into shorter fingers with short dummies.
     - Not built. Held by stretch:sink4:area (the blocks step).

Findings of the project's own runs
----------------------------------

Application runs of the sink on the schematic and on the extraction of commit 0862961
found three behaviours that no row limited. Each now has a row of the project's own in
signoff/sink4.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P1
     - When EN rises, the kick device drags pbias below its working value, the amplifiers
       run over their currents and the reference amplifier slews the gate line ahead of
       the reference finger. The schematic peaked at +120.6 % at tt, -40 C, 3.6 V.
     - The kick device draws pbias into the bias's sense node, so the bias resistor bounds
       its current, and VG releases it (doc/sink4.rst, Enable and power-up transients).
       The schematic still peaks at 14.0 % at ff, -40 C, where the channel amplifiers
       slew past their outputs, a point at which no row runs the bench. With VREF absent
       the kick stays on and the VDD pin draws up to 408.7 uA (study/results/no_vref.txt,
       listed in tests/misses).
     - Row enable_overshoot (enable.overshoot_pct at most 10 %): 10.45 % at ss in the
       clean-clone run at commit a0bfaaf, before the change, and 6.75 % at tt at commit
       a0af709, after it.
   * - P2
     - After a 10 us VDD ramp with EN tied to VDD, the start-up at ff, 125 C, 3.6 V does
       not fire (kick peaks at 0.11 V), and the bias comes up through leakage, so the
       channels settle 4.10 us after the ramp's end.
     - The same change. The kick now rises to at least 1.30 V on every 10 us ramp on the
       schematic, and the bench prints the kick and core peaks of every step.
     - Row power_up_settle (enable.power_up_settle_us at most 5 us): 4.10 us at ff at
       commit a0bfaaf, 0.59 us at commit a0af709, with the kick at 1.28 V.
   * - P3
     - ratio_error is held at 1 V on the outputs. At 3.3 V the cascode's impact
       ionisation and the VSS wiring term lift the extracted ratio by about 0.9 %.
     - Not mended yet. The wiring share goes with the reference ground of the floorplan
       step.
     - Rows reference_ratio_low (0.869 % at 3 sigma, met) and reference_ratio_high (1.466 %,
       in signoff/pending), in the run at commit a0bfaaf.
