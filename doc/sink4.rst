sink4 design manual
===================

sink4 sinks 2 mA into each of four outputs. Each output current flows through an
sg13_hv_nmos cascode and an array of 16 unit fingers held in triode, with their drains at
a fixed 0.2 V. All 64 output fingers and one reference finger share the gate line VG. The
reference amplifier sets VG so that the reference finger carries the reference current
IREF at the reference drain voltage, and each channel amplifier drives its cascode gate so
that its drains sit at the reference finger's drain. With equal gate and drain voltages,
every output carries 16 times IREF whatever its load voltage (Design and implementation of
a high precision and wide range adjustable LED drive controller, section 3.1).

The unit finger, the amplifiers, the cascode and the bias were sized in
doc/sink4_sizing.rst. This manual describes the circuit as netlisted, its layout and its results on the
schematic and on the extracted layout.

Ports
-----

======== ========= ==============================================================
Port     Direction Description
======== ========= ==============================================================
VDD      supply    2.7 V to 3.6 V
VSS      ground    ground and substrate
VREF     input     reference voltage, about 1.2 V, trimmed; sources IREF and the
                   divider current
EN       input     CMOS input at VDD's levels (low at VSS, high at VDD), driven
                   with a logic edge; high enables the sink
OUT1-4   output    current sink outputs, 0.35 V to 3.3 V
======== ========= ==============================================================

Netlist
-------

The schematic netlist ``build/spice/sink4.spice`` is made by ``make``. It joins the
library cells listed in ``sink4/sink4.cells``, written by the library's netlister from their
size-table entries, with the subcircuits of ``sink4/sink4.spice``, which place only those
cells. Every device of the sink sits in a library cell that the layout tiles, so the
layout's LVS compares against the same subcircuits, and every element is a kit device
(sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim). Every row cell ends in a dummy at both ends,
shorted to its bulk.

================= ================ =============================================================
Cell              Family           Contents
================= ================ =============================================================
sink4_array       mirror_cc        4 x 16 channel fingers and 1 reference finger, sg13_hv_nmos
                                   20 um x 4 um, in 5 common-centroid rows
sink4_cascodes    cascode          the four cascodes, six sg13_hv_nmos fingers of 10 um x
                                   0.45 um each, interdigitated, tracks sized for 2 mA
sink4_input       pair             amplifier input pair, sg13_hv_pmos, ABBA, two fingers of
                                   20 um x 5 um a side (40 um x 5 um)
sink4_load        pair             amplifier mirror load, sg13_hv_nmos, ABBA, two fingers of
                                   7 um x 28 um a side (14 um x 28 um)
sink4_amp_p       cascode          channel amplifier's tail (1) and second-stage source (3),
                                   sg13_hv_pmos 20 um x 5 um fingers
sink4_amp_n       cascode          channel amplifier's second stage, one sg13_hv_nmos 20 um x
                                   4 um finger
sink4_ar_p        cascode          reference amplifier's tail (1) and source (10)
sink4_ar_n        cascode          reference amplifier's second stage, 4 fingers
sink4_miller      cmim_array       channel Miller capacitor, 8 cap_cmim units of 14 um x 14 um
sink4_miller_ref  cmim_array       reference Miller capacitor, 12 units
sink4_rnull       rppd_array       reference amplifier's nulling resistor, 1 unit
sink4_rset        rppd_array       RSET, 8 units in parallel
sink4_rdiv        rppd_array       divider, 24 units in series, tapped 4 units above VSS
sink4_rbias       rppd_array       bias resistor, 3 units in series
sink4_bias_n      cascode          bias core, two sg13_hv_nmos 20 um x 4 um fingers
sink4_bias_p      cascode          bias mirror, two sg13_hv_pmos 20 um x 5 um fingers (the
                                   diode on pbias and the core's load)
sink4_weak        cascode          start-up pull-up, sg13_hv_pmos 0.5 um x 100 um
sink4_switch_n    cascode          start-up kick and pull-down, enable inverter, and the EN-low
                                   pull-downs of the bias core, kick, VG and G1 to G4,
                                   sg13_hv_nmos 10 um x 0.45 um
sink4_switch_p    cascode          enable inverter and the EN-low pull-up of pbias,
                                   sg13_hv_pmos 10 um x 2 um
================= ================ =============================================================

Every resistor is the same rppd unit, 0.5 um x 126 um, 64.1 kohm at tt, 27 C. Sharing
one unit lets the design ratio be worked out from unit counts alone.

Reference current and design ratio
----------------------------------

VREF drives RSET into XR, the reference finger's drain, and the divider makes
VDREF = k VREF with k = 4/24 = 1/6. AR holds XR at VDREF, so

    IREF = VREF (1 - k) / RSET,    IDIV = VREF / RDIV

With RSET = R/8 and RDIV = 24 R, IDIV/IREF = (1/8) / ((1 - k) 24) = 1/160. The benches
measure the reference current as the whole VREF pin current, so the design ratio is

    N = 16 / (1 + IDIV/IREF) = 15.9006

At 2 mA a channel the VREF pin carries 125.78 uA, of which the divider takes 0.78 uA.

Hand check of the trimmed VREF at tt, 27 C: the kit's rppd card gives a unit of
260 ohm x 126 um / 0.512 um + 2 x 70 ohm = 64.12 kohm (sheet resistance, effective width
and head resistance of res_typ). Then RSET = 8.016 kohm, RDIV = 1.539 Mohm and

    VREF = (2 mA / N) / ((1 - k) / RSET + 1 / RDIV) = 1.2023 V

The compliance bench trims to 1.20263 V at tt, 27 C, 3.3 V (commit 436f739), 0.03 % above.
The difference is the -0.02 % ratio error of the array and the amplifiers' offset. tests/sink4_bench.test
runs the same point and holds it within 0.5 %.

Amplifiers
----------

Both amplifiers have a PMOS input pair (sink4_input, well at VDD) fed by a tail finger
from the bias mirror (about 4 uA, one finger against the one-finger diode on pbias), an
NMOS mirror load (sink4_load) and an NMOS common-source second stage with a PMOS
current-source load of the same finger. The non-inverting input is the gate of the pair's
B side.

========================= ===================== ======================================
Quantity                  Channel (sink4_amp)   Reference (sink4_amp_ref)
========================= ===================== ======================================
non-inverting input       XR                    XR
inverting input           its drain D1 to D4    VDREF
output                    cascode gate G1 to G4 VG
second stage              1 finger, 3 source    4 fingers, 10 source fingers,
                          fingers, ~12 uA       ~40 uA
Miller capacitor          8 cap_cmim units of   12 units (about 3.6 pF)
                          14 um x 14 um
                          (about 2.4 pF)
nulling resistor          none                  one rppd unit (64 kohm)
========================= ===================== ======================================

The reference amplifier drives the 22 to 24 pF gate line, which is the second pole of its
loop, so its second stage runs more than three times the channel amplifier's current.

Compensation
------------

Each channel loop runs from the channel amplifier through the cascode, acting as a source
follower, to the output fingers' drain. The output capacitance reaches that node only
through the cascode, so the amplifier's Miller pole dominates. The reference loop runs
from AR through the gate line to the reference finger's drain XR, with a loop factor of
0.117 to 0.438 from VG to XR (doc/sink4_sizing.rst). Its gate line of 22 to 24 pF is the
second pole, so AR has the larger capacitor, a nulling resistor that puts a
left-half-plane zero near that pole, and a second stage with four times the current.

Both loops were sized with the loop bench (below) at ff, -40 C, where the reference loop
factor and the channel amplifiers' bandwidth are highest. The design goal is 60 degrees
everywhere, with 50 degrees the limit.

======= ================= =================================== ================== =================
Attempt Channel Miller    AR Miller and nulling resistor      Channel margin     Reference margin
======= ================= =================================== ================== =================
1       4 units, 1.2 pF   8 units, 2.4 pF; rppd 0.5 x 40 um   55.2 deg, 1.41 MHz 51.4 deg, 601 kHz
                          (20 kohm)
2       8 units, 2.4 pF   12 units, 3.6 pF; one 64 kohm unit  60.3 deg, 849 kHz  81.1 deg, 497 kHz
======= ================= =================================== ================== =================

The margins are given with their crossover frequencies. Both attempts are
``signoff sim signoff/sink4.toml loop --corner ff --at temp=-40 --at vdd=3.3 --at vout=3.3
--at cload=10p`` with the netlist at each attempt's values. The second is the netlist as
committed, and its margins over the whole grid are in the results below.

Bias and enable
---------------

The bias generator sets the current of one sg13_hv_nmos (20 um x 4 um) from its own
gate-source voltage across three rppd units in series (192 kohm), about 4 uA a branch, and
its PMOS mirror (pbias, 20 um x 5 um fingers) feeds the tails and second stages of all five
amplifiers. A weak PMOS pull-up (0.5 um x 100 um) and two 10 um x 0.45 um NMOS devices
form the start-up: the pull-up lifts kick, whose device draws pbias down into the bias's
sense node beside m2 until the bias conducts, and the pull device discharges kick once the
gate line VG has risen (see Enable and power-up transients).

When EN is high, ENB is low, the start-up pull-up is on and every pull-down is off. When EN
is low:

- pbias is pulled to VDD, which turns off every tail and second-stage source;
- the bias core node and the start-up node are pulled to VSS;
- VG and the four cascode gates are pulled to VSS, so every output finger and cascode is
  off and the outputs carry only leakage;
- the divider alone keeps drawing from VREF (0.78 uA at 1.2 V).

The pbias pull-up is gated by EN itself, so an EN high level more than a PMOS threshold
below VDD leaves the sink off or partly on. EN must also rise with a logic edge: a slow
ramp can leave the bias dead after EN is high, until leakage lowers VG. No bench drives
EN below VDD or with an edge slower than 10 ns.

Note that with EN low the amplifier tails, their mirror nodes and the array's drains are
held only by off devices, so a DC operating point with EN low does not converge by Newton
iteration on the extracted sink at 27 C and at -40 C. The enable bench therefore holds
those nets for the operating point that starts its EN step (see Testbenches) and holds EN
low for 20 us before it rises, and no row reads a DC operating point with EN low.

Enable and power-up transients
------------------------------

The start-up first drew pbias straight to VSS. When EN rose, the weak pull-up lifted kick
and the kick device dragged pbias far below its working value, so every amplifier tail and
second stage ran over its current for a moment. The reference amplifier then slewed the
gate line up while XR still sat at VREF, since the reference finger was off, and the
reference loop overshot before it settled. Every channel's current followed the gate line.
In the schematic study (study/results/enable_step.txt) the EN step peaked at 108 % over the
trimmed current (ff, -40 C, 3.6 V). On the extraction, after a 10 us VDD ramp at ff, 125 C,
3.6 V, the core rose with VDD through leakage, turned the pull device on and held kick at
0.11 V (CI run at commit a0bfaaf, below), so the start relied on leakage.

The kick device's source is now on the bias's sense node, so it works beside m2 and the
bias resistor bounds its current, and the pull device's gate is on VG. With the kick into
sense, m1 holds core low until the kick is released, so core cannot release it, and VG
does once the reference loop lifts the gate line. doc/sink4_sizing.rst (Enable and
power-up) compares this start-up with five others on the schematic at 45 points. It holds
VDD - pbias within 0.1 V of its working value and lifts kick to at least 1.30 V on every
10 us ramp. It misses only in the EN step at ff, -40 C, where the channel amplifiers slew
past their settled outputs while XR is still falling and the peak reaches 14.0 %. Note that
with VREF absent the gate line never rises and kick stays on, so the bias runs above its
current. With VREF held at 0 V through a 10 us ramp, the VDD pin draws 326.9 uA at tt,
27 C, 3.3 V, 218.0 uA at ss, -40 C, 2.7 V and 408.7 uA at ff, 125 C, 3.6 V, against 102.8,
107.9 and 87.5 uA with the first start-up (``tclsh study/no_vref.tcl`` on the schematic,
study/results/no_vref.txt and, with ``-netlist`` of commit b8e0de6's schematic,
study/results/no_vref_before.txt). No row holds the sink without VREF, and this stands in
tests/misses.

The enable bench gave these figures on the extraction in clean-clone runs of ``bash
.ci/run``, before the change at commit a0bfaaf and after it at commit a0af709:

====== =============== ============= ============= ================= ================
Corner overshoot_pct   settle_us     EN step kick  10 us ramp:       10 us ramp:
       (before/after)  (before/      peak (V)      ramp_settle_us    kick peak (V)
                       after)        (before/      (before/after)    (before/after)
                                     after)
====== =============== ============= ============= ================= ================
tt     4.60 / 6.75     1.69 / 2.97   1.04 / 2.73   0.21 / 0.21       0.76 / 1.72
ss     10.45 / 2.70    1.78 / 3.50   1.13 / 2.47   0.12 / 0          0.91 / 1.90
ff     7.44 / 5.76     1.70 / 4.32   0.87 / 2.48   4.10 / 0.59       0.11 / 1.28
====== =============== ============= ============= ================= ================

Both enable_overshoot and power_up_settle are met. EN settling is slower, because kick now
holds the bias until the gate line has risen, and it stays within the stretch row's 5 us.
The 1 ms ramp settles before it ends at every corner (ramp_settle_us 0), with its kick
peaking at 0.51 V to 0.95 V. Note that overshoot_pct depends on the state the floating
EN-low nets start from (see Testbenches). With the EN step of the first start-up started
from ngspice's transient fallback instead, ss read 6.79 % on an extraction of commit
e135acf (``signoff sim signoff/sink4.toml enable`` at commit ef78500).

Testbenches
-----------

The benches under ``bench/sink4`` are plain ngspice decks run by
``signoff run signoff/sink4.toml``, which supplies the models, temperature and supply of
each corner and point. Each one loads every output with a voltage source and first trims
VREF (``bench/sink4/trim.inc``): an operating point at 1 V on every output, a proportional
step, then secant steps, until the mean channel current is 2.000 mA within 0.01 %. A trim
that has not converged after eight operating points, or that would take VREF outside
0.6 V to 2.4 V, ends the run with exit status 1, which voids it. Where two trim points lie
so close that the secant does not rise, a proportional step is taken again. In the CI run
at commit 8e4b648 with Debian's default PATH, the supply bench at ss, -40 C, 2.7 V (the
corner's own point, run twice as corner and as grid point) stopped on such a secant near
VREF = 1.3233 V, because with reltol 1e-3 the two currents differed by less than their
own error. The row quiescent then had no value there, and sink4 ended in SIGNOFF FAIL. Every bench prints the
VREF it found (vref_trim_v), the steps it took and the number of points it simulated.

=========== ============================================ =======================================
Bench       Analysis after the trim                      Figures
=========== ============================================ =======================================
compliance  DC sweeps of all four outputs together from  error_pct (largest
            1.0 V down to 0.35 V in 0.05 V steps (14     \|I(Vout)/I(3.0 V) - 1\| of any
            points) and from 1.0 V up to 3.3 V in 0.1 V  channel), ratio_error_pct at 1 V
            steps (24 points)
supply      DC sweeps of VDD from the trim's VDD down to iq_ua (largest VDD and VREF pin
            2.7 V and up to 3.6 V in 0.05 V steps (20    current), line_pct (largest change
            points), EN tied to VDD, outputs at 1 V      of a channel against 3.3 V)
drift       trimmed at 27 C, then DC sweeps of           ratio_drift_pct (largest change of
            temperature from 27 C down to -40 C in       the mean channel-to-reference ratio
            3.35 K steps and up to 125 C in 4.9 K steps  from 27 C)
            (42 points)
mc          the trimmed operating point, one mismatch    mismatch_12_pct to mismatch_41_pct,
            sample a run, then the compliance bench's    ratio_error_pct at 1 V,
            two sweeps of all four outputs from 1.0 V    ratio_error_high_pct at 3.3 V,
            (38 points) at the trimmed VREF              ratio_error_low_pct at 0.35 V
loop        each loop broken by a voltage injection at   pm_channel_deg (least of the four)
            a gate, a coarse AC sweep a loop, 10 Hz to   or pm_reference_deg, and each loop's
            1 GHz at 3 points a decade, then 15 points   margin, crossover and gain margin
            a decade about its crossings
enable      transient: EN rises at 20 us with VDD up     settle_us, overshoot_pct (largest
            (60 us); then VDD ramps from 0 V over 10 us  channel current over its trimmed
            and over 1 ms with EN tied to it, every node value), power_up_settle_us (the
            from 0 V, each followed by 100 us            longer ramp settling from the ramp's
                                                         end), final_error_pct, and the kick
                                                         and core peaks of each step
=========== ============================================ =======================================

Every DC sweep starts at the trim's own point (1 V on the outputs, the run's VDD, 27 C)
and steps away from it, so that each point starts from the one before it and only the
first point of a sweep, which repeats the trim's last operating point, is found from
nothing. ``bench/sink4/state.inc`` gives ngspice starting guesses (.nodeset) for the
sink's state nets and for the nets inside the amplifiers and the bias:

============================== ==================
Net                            Guess
============================== ==================
pbias                          VDD - 0.95 V
core                           1.65 V
bias sense node                0.72 V
VG                             1.6 V
G1 to G4                       1.35 V
D1 to D4, XR, VDREF            0.2 V
amplifier tails                1.65 V
amplifier mirror node a        0.88 V
amplifier node b, AR's zero    0.75 V to 0.77 V
kick, ENB                      0 V
============================== ==================

ngspice holds them for the first iterations of each operating point and then releases
them, so they choose the working state and do not set the figures. The guesses are
written with the schematic's inner names (xdut.xa1.tail), which signoff maps to the
extracted names (xdut.xa1_tail), and the loop bench maps them in the same way. With the
state nets alone, every operating point of the extracted sink fell back on ngspice's gmin
stepping (15 s against 2 s at tt, 125 C). The inner nets give the first Newton step a
conducting path through every input pair, and the bias and tail guesses sit toward their
cold ends, because with mid-range values the points at -40 C and 3.6 V still fell back
on gmin stepping. After every operating point and sweep,
``bench/sink4/rails.inc`` holds each state net, VDREF included, within VSS - 50 mV to
VDD + 50 mV at every point and stops the run with the net's name and value when one lies
outside, or when a net is missing from the results because the analysis failed.

These were added after two clean-clone CI runs failed on fresh operating points of the
extracted sink. In the run at commit dcac29c, the compliance sweep's first point at
ff, -40 C, 3.3 V (then a fresh operating point at 0.4 V) settled with VG at -7.4 V, pbias
at -2.3 V and every channel off, which read as a compliance error of 100 %; the bench as
it is now gives 0.4554 % on that run's extracted netlist, as the passing runs did
(ngspice by hand on that run's deck and netlist). In the run at a102dcb, the drift
bench's trim lost its second operating point at ss, 3.6 V to ngspice's transient
fallback. Every bench selects ngspice's KLU solver. KLU once returned a first compliance
sweep point with pbias at -28.9 V (commit 60dfa7a, tt, -40 C, 3.6 V), so the compliance
and supply benches kept the default solver until their sweeps started at the trim's
point. Since then both solvers give the same compliance and supply figures to four
digits on the extracted netlists of the CI runs at dcac29c (ff, -40 C, 3.3 V) and bd06bf3
(tt, -40 C, 3.6 V), with KLU taking 23 to 29 s a run against 139 to 164 s. All 39 compliance and supply runs of the bd06bf3
run, repeated with KLU on its decks and netlist, passed the rail check and gave that run's
ranges: compliance 0.293 to 0.455 %, quiescent 208.3 to 240.8 uA, line_regulation 0.0015
to 0.0034 %.

Magic never writes the same extracted netlist twice, and CI extracts again at every run.
The CI run at commit 0862961 lost the supply bench's first operating point at tt, 125 C
with KLU ("Transient op failed, timestep too small"), where the default solver converged
on the same netlist. The trim's first operating point (``bench/sink4/first_op.inc``) is
not tried again with another solver. signoff voids a run whenever ngspice prints an error
line, so a repeat inside a deck can never rescue the run. A first operating point that KLU
loses, or that lies outside the rails, ends the run at the rail check
(tests/sink4_bench.test), and the loop bench, which reads its own ngspice log, fails on
any error line in it.

The starting guesses are the protection, because an operating point that converges by
Newton steps alone never reaches the homotopies in which KLU failed.
``tclsh study/first_op.tcl`` runs the first operating point at the 27 corner points on
an extraction and on three copies with its element lines shuffled under fixed seeds. It
is rerun whenever the layout or the bias changes. On the extraction of the clean-clone
CI run at commit a0af709, with the start-up's kick into the sense node, all 108 runs
converged by Newton steps alone, at 0.7 s to 1.1 s a run (study/results/first_op.txt, run
at commit eac4493). The same held on the extraction of the run at commit f303db9, before
that change (run at commit 453eb44), and on an extraction of the layout of commit 0862961
at commits d6710c2 (reltol 1e-4) and abb5d86 (reltol 1e-3). With the starting guesses of commit 0862961 (``-guesses`` given
that commit's bench/sink4/state.inc) all 27 runs on the same extraction converged, and
every one fell back on gmin stepping (study/results/first_op_guesses_0862961.txt).

ratio_error_pct (``bench/sink4/ratio.inc``) is the mean of the four channel currents
against N times the VREF pin current, less one, with N from the unit counts above. The
compliance bench also holds the first point of each sweep to the trim's operating point,
and the drift bench its sweep at 125 C to an operating point at 125 C (sweep_check_pct).

The mc bench reads the same ratio with every output at 3.3 V (ratio_error_high_pct) and
at 0.35 V (ratio_error_low_pct), at the VREF that its trim found at 1 V. It takes them
from the compliance bench's two sweeps, from 1.0 V up to 3.3 V and down to 0.35 V (38
points), so that no fresh operating point is added. This costs about 2 s of CPU time a
sample (2.5 s against 4.5 s, ngspice run by hand on the deck of one sample of the CI run
at commit 2804fee, reltol 1e-3).

Ratio at the ends of the output range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's rows reference_ratio_low and reference_ratio_high hold the mc bench's ratio
at 0.35 V and at 3.3 V on the outputs to plus and minus 1 % at 3 sigma, as reference_ratio
holds it at 1 V. At 0.35 V the ratio is that of 1 V. At 3.3 V it is not met, and the row
stands in signoff/pending. ``signoff sim signoff/sink4.toml mc`` at commit 7fe7c69 (40
samples at tt, the two outputs then taken in one step from 3.3 V to 0.35 V) gave the
figures below. In ``bash .ci/run`` at commit dd69624, with the two sweeps, the extracted
ratio at 3.3 V read +0.289 % to +1.466 %.

=================== ====================== ======================
Figure              Schematic              Extracted
=================== ====================== ======================
ratio at 1 V        -0.479 % to +0.488 %   -0.282 % to +0.869 %
ratio at 0.35 V     -0.486 % to +0.493 %   -0.297 % to +0.869 %
ratio at 3.3 V      +0.140 % to +1.118 %   +0.350 % to +1.528 %
=================== ====================== ======================

The bounds are 3 sigma about the mean. Of the 3.3 V term, about 0.62 point at tt, 27 C
is the bulk current of the cascodes (impact ionisation), and about 0.3 point on the
extracted sink is the VSS wiring term, which the reference ground of the next layout step
removes. ``tclsh study/cascode_high.tcl`` (study/results/cascode_high.txt, schematic, no
mismatch) tried the candidates below, and none is taken yet:

============================ ============ ============ =========================================
Cascode, a channel           3.3 V, tt    3.3 V, ff    Note
                             27 C         -40 C 3.6 V
============================ ============ ============ =========================================
6 x 10 um / 0.45 um (today)  0.606 %      0.746 %
bulk on source               -0.018 %     -0.017 %     needs an isolated p-well per channel
12 x 10 um / 1 um            0.362 %      0.467 %      no such leaf yet
24 x 10 um / 2 um            0.298 %      0.390 %      about four times the gate area
two stacked, upper gate VDD  -0.016 %     0.003 %      its loop gain crossed 0 dB twice
============================ ============ ============ =========================================

The stacked pair was followed up with ``tclsh study/cascode_stack.tcl -loops all -step "base
stack_vdd stack_7_21"`` (study/results/cascode_stack.txt, run at commit 415c6da). The study
replaces the cascodes of build/spice/sink4.spice as cascode_high.tcl does and runs the loop bench with its
full sweep over the 27 corner points and the six loads, with ratio and compliance from the
mc and compliance benches without mismatch. With 12 lower and 12 upper fingers, 544 of
the 648 channel loops cross 0 dB a second time, between 45 MHz and 111 MHz at 0.35 V and
between 408 MHz and 985 MHz at 1 V and 3.3 V, at either load. The loop itself is stable.
A voltage injection reads T (1 + Zs/Zl) + Zs/Zl, where Zs is the amplifier's output
impedance and Zl that of the gates it drives. Both are capacitive at high frequency, so
the reading settles on the ratio of the gate capacitance to the amplifier's output
capacitance once T has fallen. Today's six fingers leave that plateau at -4.7 dB to
-5.4 dB (-2.6 dB at 0.35 V, where the cascode is in triode), and twelve lower fingers
raise it by 5 dB to 6 dB, above 0 dB. Middlebrook's two injections at the same break read
one crossing, within 0.4 degrees of the bench's first, and T at 1 GHz of -25 dB to
-46 dB. A 20 uA step into D1 at
tt, 27 C, 3.3 V with the outputs at 3.3 V overshoots by 7.1 %, which reads as 62.0
degrees against the bench's 62.3, and leaves no ringing above 0.31 uV.

The bench can therefore take the stack only where the lower device keeps about today's
gate capacitance. The upper device then carries the width that compliance needs.

==================== ======= ========== ============ =========== ============ ===========
Fingers, lower/upper 3.3 V   Compliance G1 at 0.35 V Least       Bench peak   Per channel
                     step    ss 125 C   ss 125 C     channel     above 10 MHz fingers
                             2.7 V      2.7 V        margin
==================== ======= ========== ============ =========== ============ ===========
6 (today)            0.762 % 0.309 %    2.129 V      61.56 deg   -2.55 dB     6
12/12                0.020 % 0.000 %    1.834 V      2 crossings +3.02 dB     24
6/12                 0.014 % 2.371 %    2.700 V      no crossing -2.32 dB     18
6/24                 0.022 % 0.001 %    2.420 V      61.57 deg   -2.43 dB     30
6/28                 0.024 % 0.001 %    2.367 V      61.57 deg   -2.45 dB     34
7/21                 0.022 % 0.001 %    2.218 V      61.06 deg   -1.22 dB     28
8/16                 0.020 % 0.001 %    2.144 V      60.65 deg   -0.14 dB     24
10/10                0.016 % 0.001 %    2.171 V      2 crossings +1.72 dB     20
==================== ======= ========== ============ =========== ============ ===========

The step is the largest difference of the ratios at 3.3 V and at 1 V over seven points
(each process at both temperature extremes, and tt at 27 C). The reference loop reads
80.25 to 80.26 degrees for every candidate. Seven lower and 21 upper fingers keep G1 0.48 V below
VDD at the compliance corner and leave the bench's reading 1.2 dB below 0 dB. Over all
27 corner points (``-corners yes``, study/results/cascode_stack_corners.txt, commit
44337c8) their step is at most 0.022 % (ff, -40 C, 3.6 V), and the supply bench's
quiescent current and line figures equal today's to 0.01 uA. In layout
they take 112 fingers of hvn_w10_l0p45 against today's 24, about 11,800 um2 against
2,650 um2 at the present 2.17 um pitch and 47 um row, with the nets M1 to M4 between the
devices and VDD on the upper gates.

The ratio cross-check (``make cross-check``, which runs ``bench/sink4/cross_check.tcl``
with its deck ``bench/sink4/cross_check.sp``) works out ratio_error again from the
extracted netlist that the last ``signoff run signoff/sink4.toml`` wrote, without the trim
or ``ratio.inc``. It runs at the three corners' own points and at the point where that
run's ratio_error is worst, each with the model sections and conditions of signoff's own
run deck for the point. One DC sweep takes VREF from 1.0 V to 1.468 V in 12 mV steps
(40 points) with every output at 1 V and EN at VDD. The VREF at which the mean channel
current is 2.000 mA is found by linear interpolation, and the mean there is divided by N
times the VREF pin current interpolated at the same VREF. The check fails when its figure
and the run's (``spec/values.csv``) differ by more than 0.1 point, or when the netlist,
the report, a point's figure or a point's run deck cannot be read. It also fails when
the cells that a point's run simulated are not that netlist. Each point is also
swept on build/spice/sink4.spice, so the wiring term is printed beside the two figures.
Every sweep has its own folder under build/cross_check/.

On the netlists of ``signoff sim signoff/sink4.toml compliance`` at commit 0862961 (the tt
grid, then ss at -40 C and 2.7 V and ff at 125 C and 3.6 V, each extracted by its own
call), the two figures agree within 0.00001 point. The check takes 32 s of CPU time for
the three points, one thread, of which 3.8 s a point is the schematic sweep.

=================== ======== ========= ========== =========
Point               VREF (V) Extracted Compliance Schematic
=================== ======== ========= ========== =========
tt, 27 C, 3.3 V     1.2152   0.3064 %  0.3064 %   -0.0187 %
ss, -40 C, 2.7 V    1.3231   0.2468 %  0.2468 %   -0.0140 %
ff, 125 C, 3.6 V    1.1168   0.3621 %  0.3620 %   -0.0267 %
=================== ======== ========= ========== =========

The loop bench is a command, ``tclsh bench/sink4/loop.tcl`` (with
``bench/sink4/probe.tcl``), run once for each corner and grid point. It copies the netlist
that signoff gives it, flattens it with the inner nets named INSTANCE_NET as signoff names
extracted nets, and breaks each loop with a voltage injection between a net and the gates
of the fingers it drives. The fingers are found by gate net and source net. A net name is
matched up to "__", so every piece of an RC-extracted net counts, and the number of
fingers found must equal the schematic's (build/spice/sink4.spice), or the run fails. The
loop gain is T = -v(net)/v(gate side), and the margin is 180 degrees plus its phase where
its magnitude crosses 0 dB. A loop whose gain never crosses 0 dB, crosses it more than
once, or starts near 180 degrees (positive feedback) fails the run.

Each loop is swept twice. A coarse AC sweep from 10 Hz to 1 GHz at 3 points a decade (25
points) finds the first step where the gain crosses 0 dB and the first step where the
phase falls to -180 degrees. A second sweep at 15 points a decade then covers a decade
centred on the first step, stretched to a decade centred on the second where there is one,
and is moved inside the band where it would leave it. Its points lie within 0.01 % of those
of a full sweep of 121 points (its end is passed 0.01 % high, because ngspice rounds the
ends to six digits and would otherwise drop the last point), and its phase is moved by
whole turns onto the coarse sweep's
continuous phase at its first point. The phase margin and crossover come from the second
sweep, and so does the gain margin, or from the coarse sweep's last point when the phase
never reaches -180 degrees. Every AC analysis solves its own operating point, which costs
about as much as 26 points on the extracted sink, so one fine sweep serves both margins.
Note that the coarse sweep alone decides that the gain crosses 0 dB once, so two crossings
within one coarse step outside the fine sweep would go unseen. ``tclsh bench/sink4/loop.tcl
-sweep full`` runs the full sweep instead.

``tclsh study/loop_sweep.tcl`` runs both on the netlist and headers of a sign-off run. On
the clean-clone run of ``bash .ci/run`` at commit f303db9, at tt, 27 C, 3.3 V (vout 1 V,
10 pF) and at ff, -40 C, 2.7 V (vout 3.3 V, 10 pF), where pm_channel is least, every
channel and reference margin and gain margin agreed with the full sweep to the 0.01 that
the bench prints (study/results/loop_sweep.txt, run at commit f303db9). The sweep saves
less than its points suggest. A channel run of loop.tcl took 3.97 s and 4.00 s of CPU time
against 3.89 s and 4.25 s with the full sweep, and a reference run 1.78 s and 1.90 s
against 1.91 s and 1.86 s. In three more runs of the tt channel run's decks with ngspice's rusage, its
ngspice took 3.7 to 4.2 s against 3.8 to 4.5 s. Its AC analyses took 1.14 to 1.17 s against
2.08 to 2.31 s, but the netlist's parsing (about 1 s), the trim's operating points and the
four more AC operating points (40 more Newton iterations) are the same or more. The same
comparison is held in tests/probe.test on the extracted two-stage fixture and on linear
loops with the crossover at 1 MHz, in the band's first and last coarse step and three
decades below the -180 degree crossing, each within 0.2 degrees and 0.2 dB. Loops that
stay below or above 0 dB over the band fail.

A run of the channel row probes the four channel loops, each broken at its cascode's six
fingers (gate on Gk, source on Dk). A run of the reference row probes the reference loop
alone, broken at the input fingers on XR with their source on xar_tail. The channel loops
are not broken at their sensing input, because on the extracted sink a channel's current
also reaches XR. Its return through the array's source strap and the substrate raises the
divider's low end, and with it VDREF and XR, by about 2 mV for each volt at the channel's
drain, so the loop closes a second time through the amplifier's other input. That
path's gain, the amplifier's 99 dB times 0.002, exceeds one below about 1 kHz, and a
probe at the sensing input alone then reads 53 dB at -180 degrees, although the loop with
both paths is negative feedback with nearly the schematic's gain. These figures come from
the deck of ``signoff sim signoff/sink4.toml loop --corner ff --at temp=-40 --at vdd=2.7
--at vout=3.3 --at cload=10p`` on the extracted layout of commit 779c706, run again in
ngspice with the node voltages printed. A break after the amplifier sees both paths. At
the same point on the schematic the break at the cascode reads 61.56 degrees and 813 kHz
(the same command at commit 4642a22, schematic only), and the break at the input 60.07
degrees and 858 kHz (``signoff run signoff/sink4.toml`` at commit 436f739). Each output is loaded by a 100 ohm resistor to a source
at vout + 0.2 V, so that the pin sits at vout at 2 mA, with cload at the pin. The
reference row's grid names no load, so its runs load every output at 1 V and 10 pF.

tests/probe.test holds the probe to a two-stage fixture with a two-finger PMOS pair
(tests/cases/probe_amp.spice, and probe_amp_rc.spice with the sensing fingers on separate
net pieces). Its margin worked out by hand from its two poles is 66 degrees, and the probe
reads it within 2 degrees and the crossover within 5 %. The overshoot of the closed
loop's step response, read as a second-order loop, gives the same margin within 3 degrees.
A fixture with one sensing finger fewer, and one whose gain never reaches 0 dB, fail.

The same file probes sink4_amp as ``signoff run signoff/sink4_amp.toml --only pex``
extracts it with "rc" (run by the test when the netlist is missing or older than the
layout), as a follower at 1.2 V with 1 pF of load, broken at the two fingers on inm with
their source on tail. In ``tclsh tests/probe.test`` at commit 25b4e58, at tt, the probe
reads 44.5 degrees at 1.11 MHz, a hand calculation
from the operating point 46.5 degrees at 1.09 MHz and the step's overshoot 44.2 degrees,
which must agree within 5 degrees and 15 % in crossover. The hand value needs the mirror
pole of the 28 um load fingers (about 0.8 MHz) and their drain-to-gate transcapacitance.

The second loop reading (``make loop-second``, which runs ``bench/sink4/loop_second.tcl``)
checks the cascode break against a break at the amplifier's inputs, on the extracted
netlist that the last ``signoff run signoff/sink4.toml`` wrote. Channel 1 is broken at
xa1's two inverting-input fingers (gate on D1, source on xa1_tail), and xa1's two
non-inverting-input fingers (gate on XR, source on xa1_tail) are moved onto a node that
sits at XR's operating point but carries none of its signal. The node is joined to XR
through 1 MH and to ground through 1 F, because XR's operating point moves with every
step of the trim and a fixed source could not follow it. The returned signal is
v(D1) - v(XR), taken on the pieces that the fingers' gates were on, so both routes from
the drain back to the amplifier are counted. The same deck, after the same trim, also
breaks channel 1 at its cascode's gates as the loop bench does, with the hold shorted for
that analysis. Both points load every output at 1 V through 100 ohm with 10 pF, use the
model sections, temperature and supply that signoff writes for the point, and run in
their own folders under build/loop_second/. The check fails when the two margins differ by
more than 2 degrees, when either loop gain does not cross 0 dB exactly once, or when the
netlist or a file cannot be read.

================= ======== =================== =================== ==========
Point             VREF (V) Cascode break       Input break         Difference
================= ======== =================== =================== ==========
tt, 27 C, 3.3 V   1.2151   63.52 deg, 538 kHz  63.74 deg, 539 kHz  +0.22 deg
ff, -40 C, 3.6 V  1.0853   60.52 deg, 754 kHz  60.91 deg, 755 kHz  +0.39 deg
================= ======== =================== =================== ==========

These readings are ``make loop-second`` at commit 9dc6be2, on the netlist that ``make``
and ``signoff run signoff/sink4.toml --only lvs,pex`` extracted from the layout of that
commit. At tt the cascode break gives the same margin and crossover as
``tclsh bench/sink4/loop.tcl`` on the same netlist. With xa1's non-inverting input left on
XR, the same tt deck reads 53.7 dB at -179.6 degrees at 10 Hz for the inverting-input
break, which is the positive route described above. With the input held but v(D1) alone
taken as the returned signal, it reads 62.95 degrees.

tests/loop_second.test holds the held break to hand calculations on the probe fixture.
On probe_amp_rc.spice, whose non-inverting input is driven by a source, it reads
65.57 degrees at 910 kHz against 65.59 degrees by hand. tests/cases/probe_amp_second.spice
adds a second route, with the non-inverting input at IN + 0.5 (OUT - IN), which halves the
loop gain. There the held break reads 76.44 degrees at 486 kHz against 76.46 degrees by
hand, and the inverting input broken alone fails as positive feedback. The file also
checks the 2 degree limit 0.01 degree outside and inside it in both directions, a missing
netlist (non-zero exit) and a point whose loop gain crosses 0 dB twice.

The enable bench takes each channel's final value from the trimmed operating point, never
from the end of the transient. settle_us is the time from EN rising until every channel
stays within 1 % of that value. final_error_pct is the largest error of any channel at the
end of the EN step and of both ramps, so a channel that never arrives, as a dead bias
would leave it, fails the project's row power_up. Each transient's time step is held to a
count (at most 1/3000 of the EN step's window and 1/4000 of a ramp's). overshoot_pct is
the largest current of any channel over its trimmed value during the EN step, and reads 0
where no channel rises above it. For each ramp, ramp_settle_us is the time from the ramp's
end until every channel stays within 1 % of its trimmed value, 0 where every channel is
already inside when the ramp ends, and power_up_settle_us is the longer of the two. The
bench also prints the peaks of kick and core in the EN step (en_kick_peak_v,
en_core_peak_v) and in each ramp (ramp_kick_peak_v, ramp_core_peak_v), which show whether
the start-up fired.

The enable bench trims with the guesses of ``bench/sink4/state.inc`` and sets reltol=1e-4,
as the DC benches do. Its EN step starts from an operating point with EN low, which takes
the guesses of ``bench/sink4/state_en_low.inc`` instead: pbias and ENB at VDD, the bias
core, kick, VG and G1 to G4 at VSS, XR at 1.2 V and VDREF at 0.2 V. With EN low the
amplifier tails, the mirror nodes a and b, AR's zero and D1 to D4 carry only
femtoamperes. From every guess tried, Newton steps on the extracted sink kept moving in
these nets at 27 C and at -40 C until gmin stepping, source stepping and at last ngspice's
transient operating point took over, and that fallback left D1 to D4 near 1.4 V at tt. The
include therefore holds these nets with .ic for the operating point, and the transient
releases them. They are held near the levels that gmin stepping finds for them on the
schematic at tt:

=================== =======
Net                 Held at
=================== =======
channel tails       1.0 V
AR's tail           1.1 V
mirror node a       80 mV
node b, AR's zero   5 mV
D1 to D4            15 mV
=================== =======

Held at VSS instead, these nets stay near VSS until EN rises, and the schematic then
settled 0.14 us sooner than from its EN-low operating point (ngspice by hand on the EN
step at tt).

The deck includes state.inc, state_en_low.inc or neither under ``.if`` on its parameter
guesses (1, 2 or 0), which the control block changes with alterparam before each reset.
The ramps take neither, because under uic ngspice starts a node from its .nodeset value,
and the ramps start every node from 0 V. tests/sink4_bench.test holds this on a stand-in
whose pbias keeps its starting level through a ramp. A transient that fails stops the run.

``signoff sim signoff/sink4.toml enable --corner tt`` (and ``--corner ss``,
``--corner ff``) at commit 633b130 converged every operating point of each run by Newton
steps alone, the trim's and the EN step's, with no gmin stepping, source stepping or
transient operating point in the logs. The same held with ``--schematic`` at tt and with
``--corner ff --at temp=-40 --at vdd=3.6`` and ``--corner ss --at temp=125 --at vdd=2.7``,
points at which no row runs the bench. With the deck of commit e135acf, every trim
operating point took gmin stepping, and the EN step started from the transient
fallback at tt, ss and ff, -40 C, 3.6 V and from gmin stepping at ff, ss, 125 C, 2.7 V
and on the schematic. The CPU time is that of ngspice alone on each run's deck, one
thread:

====== ===================== ===================== ===================== ==============
Corner settle_us             final_error_pct       points                CPU time
       (before / after)      (before / after)      (before / after)      (before / after)
====== ===================== ===================== ===================== ==============
tt     1.724 / 1.691 us      0.0282 / 0.00053 %    11148 / 11375         83 / 76 s
ss     1.960 / 1.763 us      0.0271 / 0.00031 %    11150 / 11416         84 / 74 s
ff     1.664 / 1.702 us      0.0019 / 0.00009 %    11140 / 11292         75 / 83 s
====== ===================== ===================== ===================== ==============

At ff, where the EN step's operating point needed only gmin stepping before, the run now
takes 8 s more at reltol 1e-4. At tt and ss the transient fallback is
no longer taken, and the run takes 7 s and 10 s less. final_error_pct falls because the
trim and the transients now stop within reltol 1e-4, and it stays far below the row's 1 %.

Besides the specification's rows, signoff/sink4.toml holds seven rows of the project's own:
reference_ratio (mc.ratio_error_pct, 3 sigma about the mean within plus and minus 1 % over
40 samples, from the second review's case 1), reference_ratio_low and reference_ratio_high
(the same statistic with the outputs at 0.35 V and at 3.3 V), power_up
(enable.final_error_pct at most 1 %, from the second review's case 2), enable_overshoot
(enable.overshoot_pct at most 10 %), power_up_settle (enable.power_up_settle_us at most
5 us) and the stretch row line_regulation (supply.line_pct at most 0.5 %).
reference_ratio_high is not met and stands in signoff/pending.

Run time
--------

CI runs on 8 cores today, and a later machine may have 2. ``bash .ci/run`` prints each
stage's wall and CPU time and an estimate for 2 cores, in which the serial stages count
whole and the CPU time of the simulations that signoff runs side by side counts over two.
The table then sets the estimate against the specification's 60 minutes and against 45
minutes for a run that has the machine to itself.

``bash .ci/run`` on a clean clone at commit 0f7167e, with an empty HOME and no other CI
run on the machine, exited 0 after 561 s. Its stage table:

================ ========== ========== ==============
Stage            Wall (s)   CPU (s)    2 cores (s)
================ ========== ========== ==============
build            2          2          2
unit             47         49         47
layout_check     45         45         45
study_short      13         13         13
signoff_rebar    120        431        286
signoff_sink4    320        1340       747
cross_check      7          7          7
loop_second      4          4          4
total            559        1892       1151
================ ========== ========== ==============

The estimate for 2 cores is 19.2 minutes, and the clean-clone run at commit f303db9, before
the start-up change, gave 21.7 minutes. The same stages took 5469 CPU seconds in a
clean-clone run at commit 734ba6a that shared the machine with a second CI run. Most of
the difference lies in the machine's load and not in the change, because ``signoff run
signoff/sink4.toml`` in a clean clone of commit e135acf, with the full loop sweep, took
2038 CPU seconds on the same machine shortly before this run.

The loop bench is the largest consumer, with 189 runs each holding a trim and four AC
analyses, and every AC analysis finds its own operating point. With the starting guesses
for the state nets alone, each of those operating points fell back on gmin stepping. With
the amplifier and bias nets guessed as well they converge by Newton steps alone. Such an
operating point stops within ngspice's default reltol of 1e-3, which moved the figures
between runs (line_pct 0.073 % against 0.002 % at tt in the CI run at commit 8e4b648), so
the benches that use the guesses set reltol=1e-4. One loop run then takes a third to half
of the CPU time it took, and gives the same margin to 0.01 degree:

================================== ============== ============== ==============
Loop run (vout 1.0 V, cload 10 pF) 0862961        abb5d86        987e539
                                   (CPU, margin)  (reltol 1e-3)  (reltol 1e-4)
================================== ============== ============== ==============
tt, 27 C, 3.3 V                    27.3 s, 63.61  10.1 s, 63.52  13.7 s, 63.61
ss, -40 C, 2.7 V                   34.6 s, 61.24  8.6 s, 61.22   9.9 s, 61.24
================================== ============== ============== ==============

Each column ran ``tclsh bench/sink4/loop.tcl`` by hand, one thread, on the same extracted
netlist (made by ``signoff sim signoff/sink4.toml loop`` of the layout of commit 0862961),
with the benches of the commit it names. Of the 10 s at tt with reltol 1e-3, each AC
analysis of 121 points takes about 2.2 s and its operating point about 0.3 s.

``bash .ci/run`` on a clean clone at commit dd69624, with an empty HOME, on 8 cores shared
with a second clean-clone run, exited 0 after 1776 s. Its stage table:

================ ========== ========== ==============
Stage            Wall (s)   CPU (s)    2 cores (s)
================ ========== ========== ==============
build            6          6          6
unit             116        117        116
layout_check     113        113        113
study_short      23         23         23
signoff_rebar    312        1039       698
signoff_sink4    1175       3950       2167
cross_check      13         13         13
loop_second      13         13         13
total            1770       5272       3148
================ ========== ========== ==============

In signoff_sink4, spec took 916 s of wall time and the four faults 258 s. The whole run
took 87.9 CPU minutes against 145 at commit 0862961, and the estimate for 2 cores is 52.5
minutes. The second run, at the same commit with Debian's default PATH and an otherwise
empty environment, gave 89.1 CPU minutes and 53.8 minutes for 2 cores. The first
clean-clone run with the guesses, at commit 2804fee with reltol 1e-3 and without the
fourth fault, the second loop reading or the ends of the output range, took 94.6 CPU
minutes.

The second loop reading adds 13 s of CPU time to ``make test`` (two ngspice runs of one
trim and two AC analyses each, one thread, at commit 9dc6be2).

The latch-up check and the second tie rows came in at commit 49ac6b9. ``bash .ci/run`` on a
clean clone of that commit exited 0 after 854 s, and a clean clone of commit a7b41d5, the
commit before them, exited 0 after 780 s when it was run next on the same machine. Each
run had the machine to itself. The machine was slower than in the runs above.

================ ============== ==============
Stage            a7b41d5        49ac6b9
                 CPU (s)        CPU (s)
================ ============== ==============
build            2.6            3.4
unit             68.1           76.4
layout_check     63.0           78.4
latchup                         5.9
study_short      19.4           17.1
signoff_rebar    594.5          725.5
signoff_sink4    1811.5         1895.3
cross_check      8.6            5.8
loop_second      6.5            4.5
total            2574.2         2812.3
2 cores (min)    26.3           28.8
================ ============== ==============

The latch-up stage takes 6 s and its tests about 5 s of the unit stage. The layout check
takes 15 s more, and it now holds 20 cells to two tie rows where it held 10. signoff_rebar
also runs the tie_reach fault and one clean run of the latch-up check, and six of its
faults run the layout check. signoff_sink4 runs the same benches on the new extraction.

Results
-------

Every row is simulated at tt (3.3 V, 27 C), ss (2.7 V, -40 C, resistors and capacitors
worst) and ff (3.6 V, 125 C, best), and at every temperature and supply that the row
names. The Monte Carlo rows run 40 mismatch samples at tt. The loop rows run at every
corner, temperature and supply, and the channel loop also at vout 0.35, 1.0 and 3.3 V with
cload 10 pF and 1 nF (162 runs).

The schematic column comes from ``signoff run signoff/sink4.toml`` at commit 436f739,
before the configuration named the layout. Its loop bench broke the channel loops at their
sensing inputs. The extracted column comes from the same command in ``bash .ci/run`` on a
clean clone at commit e852f1c, which judges every row on the RC-extracted layout with its
guard rings and ends in SIGNOFF PASS, with the three planted faults caught. The same run
at commit 9429043, before the DC sweeps started at the trim's point, gave the same figures
to three digits, except power_up (0.029 % at ss) and the compliance figure's place
(ff, -40 C, 2.7 V).

===================== ==================== =========== =========== ===========================
Row                   Limit                Schematic   Extracted   Where (extracted)
===================== ==================== =========== =========== ===========================
mismatch_12           3 sigma within 2.5 % -1.120 %    1.199 %     tt, 40 samples
mismatch_23           3 sigma within 2.5 % 1.250 %     1.034 %     tt, 40 samples
mismatch_34           3 sigma within 2.5 % -1.080 %    0.966 %     tt, 40 samples
mismatch_41           3 sigma within 2.5 % 1.053 %     -1.400 %    tt, 40 samples
ratio_error           within 1 %           -0.030 %    0.362 %     ff, 125 C, 3.6 V
compliance            at most 1 %          0.478 %     0.455 %     ff, -40 C, 3.3 V
ratio_drift           at most 1 %          0.007 %     0.024 %     ss, 3.6 V
quiescent             at most 300 uA       242.6 uA    240.8 uA    ff, -40 C
reference_ratio       3 sigma within 1 %   0.493 %     0.870 %     tt, 40 samples
line_regulation       at most 0.5 %        0.0035 %    0.0034 %    ff
phase_margin_channel  at least 50 deg      60.89 deg   59.96 deg   ff, -40 C, 2.7 V, 3.3 V,
                                                                   10 pF
phase_margin_refer.   at least 50 deg      80.26 deg   78.54 deg   ff, -40 C, 2.7 V
power_up              at most 1 %          0.019 %     0.038 %     tt
settling (stretch)    at most 5 us         1.32 us     1.96 us     ss
area (stretch)        at most 60000 um2    no layout   397383 um2  box of sink4
===================== ==================== =========== =========== ===========================

Every row is met on the extracted layout except the stretch row area. A mismatch figure
is the larger of mean plus and mean minus three sigma, so its sign is that of the side
that sets it.

The wiring term of the ratio error is +0.25 to +0.36 % over the whole grid, against -0.01
to -0.03 % on the schematic, and the same in all four channels. The devices are the same
in both netlists, so the term is the extracted wiring's. It moves the mean of the
reference_ratio figure to about +0.29 %, so that row's mean plus three sigma reads 0.87 %
against its 1 %. The pairwise mismatch reads 0.97 to 1.40 % extracted and 1.05 to 1.25 %
on the schematic. A sigma from 40 samples has a standard error of about 11 %, so the two
agree. The run at commit 4642a22, before the guard rings, gave 0.85 to 1.24 % and met
every row as well. Where both loops are least (ff, -40 C, 2.7 V, 3.3 V, 10 pF), the break
at the cascode reads 61.56 degrees on the schematic and 59.98 degrees extracted
(``signoff sim signoff/sink4.toml loop`` at that point, before and after the layout was
named). Settling is least fast at ss extracted (1.96 us) and at ff on the schematic
(1.32 us).

The rest of this section describes the schematic run. The compliance error is set by
impact ionisation in the cascode, on the schematic and extracted alike. From 0.35 V to 2.2 V
every channel stays within 0.005 % of 2 mA. Above that the cascode's substrate current,
which enters through the output pin, adds to the channel current, most at -40 C. At ff,
-40 C, 3.6 V a channel carries 2.0056 mA at 3.0 V and 2.0152 mA at 3.3 V, so the 3.3 V
point sets the figure, and the 0.35 V point reads 0.28 % (the compliance deck of the
run at commit 1225569, whose cascodes are the same, run again at that point with its
sweep printed). The ratio error is -0.01 to -0.03 % at every
point, largest when hot. In the compliance runs the trimmed VREF runs from 1.072 V (ff,
-40 C) to 1.350 V (ss, 125 C), and every trim of the DC and enable benches converged in
one or two steps.

The three-sigma mismatch of 1.0 to 1.3 % is below the 1.7 % budget of finding DR4,
because the amplifier's offset is 0.55 mV with the 14 um x 28 um load. The reference ratio
of plus and minus 0.49 % at three sigma agrees with the study's 0.56 % for the
20 um x 4 um finger (doc/sink4_sizing.rst).

The quiescent current of 209.3 to 242.6 uA is 15 to 30 uA above the study's estimate,
because the reference amplifier's second stage runs 40 uA and the channel amplifiers'
12 uA, against 10 uA in the study.

Every channel loop keeps 60.9 degrees or more over the whole grid, at least the design
goal, and the reference loop 80.3 degrees. Both are least at ff, -40 C, where the
amplifiers' bandwidth and the reference loop factor are highest. The sink settles 1.00 us
(ss) to 1.32 us (ff, 125 C) after EN rises, and after both VDD ramps every channel ends
within 0.00001 % of its trimmed current, so neither the bias nor the loops have a dead
state at these corners. In these runs the EN-low state that each EN step started from was
ngspice's transient operating point, which signoff noted for the enable bench (see
Testbenches for the bench as it is now).

The compensation attempts above were made with the earlier netlist, whose channel
amplifiers ran 10 uA in their second stage and whose bias, start-up and switches were
hand-written devices of other sizes. The margins of the library-cell netlist are those of
this table.

EN falling has not been simulated yet. The corner crossings were run on the extracted
layout only (see Corner crossings).

Corner crossings
----------------

The compliance, supply, drift, loop and enable benches were also run once, outside CI, at
fourteen points that the specification's ranges allow but its three corners do not hold.
Transistors at sf and fs meet resistors and capacitors at both extremes, ss and ff meet
them at the opposite extreme, and each of these is run at the hot end with the high supply
and at the cold end with the low one. ss and ff with their own passives are also run with
the opposite supply:

============= ====== ================== ====== =====
Crossing      MOS    rppd and cap_cmim  Temp   VDD
============= ====== ================== ====== =====
sf_wcs_hot    sf     wcs                125 C  3.6 V
sf_wcs_cold   sf     wcs                -40 C  2.7 V
sf_bcs_hot    sf     bcs                125 C  3.6 V
sf_bcs_cold   sf     bcs                -40 C  2.7 V
fs_wcs_hot    fs     wcs                125 C  3.6 V
fs_wcs_cold   fs     wcs                -40 C  2.7 V
fs_bcs_hot    fs     bcs                125 C  3.6 V
fs_bcs_cold   fs     bcs                -40 C  2.7 V
ss_cold_high  ss     wcs                -40 C  3.6 V
ff_hot_low    ff     bcs                125 C  2.7 V
ss_bcs_cold   ss     bcs                -40 C  2.7 V
ss_bcs_hot    ss     bcs                125 C  3.6 V
ff_wcs_cold   ff     wcs                -40 C  2.7 V
ff_wcs_hot    ff     wcs                125 C  3.6 V
============= ====== ================== ====== =====

``tclsh study/crossings.tcl`` runs them through ``signoff sim`` with its own
configuration, signoff/sink4_crossings.toml, which holds these points as corners beside
the tt corner that signoff requires, the sink's library entry and benches, and every
row as a stretch row without limits. One call covers all five benches, so the layout is
extracted once, and at most three ngspice run at a time. The script takes each figure from
signoff's output, judges it against the limits of signoff/sink4.limits.toml and
signoff/sink4.toml, and writes its report under study/results. The loop bench runs the
channel grid (vout 0.35, 1.0 and 3.3 V with cload 10 pF and 1 nF) and the reference run
at every crossing, 11 runs a crossing. A run that gives no figure counts as a miss.

The first ten crossings were run by ``tclsh study/crossings.tcl`` at commit 2a07a5d
(study/results/crossings.txt), in 64.9 minutes of CPU time, extraction included, and
25.7 minutes on a machine shared with a CI run. The last four were run by ``tclsh
study/crossings.tcl -corners "ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot" -report
study/results/crossings_passives.txt`` at commit 19077c3, in 25.6 minutes of CPU time and
12.1 minutes. The layout is the same in both, and each call extracted it again. Every trim
converged with KLU at the first try, with VREF between 1.077 V and 1.362 V.

Each table entry is the worst figure of the row at that crossing. The channel margin is
least at vout 3.3 V and 10 pF at every crossing, and every other row has one run at each
crossing. line_regulation and settling are stretch rows.

============ =========== =========== =========== ============== =========== ===============
Crossing     ratio_error compliance  ratio_drift quiescent      power_up    line_regulation
============ =========== =========== =========== ============== =========== ===============
sf_wcs_hot   0.285 %     0.295 %     0.024 %     204.8 uA       0.0018 %    0.0029 %
sf_wcs_cold  0.244 %     0.396 %     0.022 %     229.1 uA       0.021 %     0.0029 %
sf_bcs_hot   0.362 %     0.338 %     0.019 %     225.8 uA       0.0023 %    0.0055 %
sf_bcs_cold  0.329 %     0.448 %     0.018 %     254.4 uA       0.042 %     0.0038 %
fs_wcs_hot   0.286 %     0.300 %     0.026 %     197.4 uA       0.0010 %    0.0018 %
fs_wcs_cold  0.231 %     0.401 %     0.026 %     221.7 uA       0.028 %     0.0009 %
fs_bcs_hot   0.363 %     0.344 %     0.022 %     216.6 uA       0.0014 %    0.0034 %
fs_bcs_cold  0.321 %     0.453 %     0.016 %     245.3 uA       0.026 %     0.0018 %
ss_cold_high 0.257 %     0.394 %     0.025 %     232.6 uA       0.069 %     0.0015 %
ff_hot_low   0.364 %     0.347 %     0.022 %     212.0 uA       0.0002 %    0.0040 %
ss_bcs_cold  0.332 %     0.445 %     0.024 %     258.8 uA       0.0062 %    0.0030 %
ss_bcs_hot   0.363 %     0.336 %     0.025 %     230.1 uA       0.0029 %    0.0054 %
ff_wcs_cold  0.240 %     0.403 %     0.030 %     218.0 uA       0.017 %     0.0035 %
ff_wcs_hot   0.285 %     0.303 %     0.026 %     193.7 uA       0.0019 %    0.0018 %
Limit        within 1 %  at most 1 % at most 1 % at most 300 uA at most 1 % at most 0.5 %
============ =========== =========== =========== ============== =========== ===============

============ ==================== ====================== ============
Crossing     phase_margin_channel phase_margin_reference settling
============ ==================== ====================== ============
sf_wcs_hot   66.00 deg            86.97 deg              2.07 us
sf_wcs_cold  60.26 deg            84.38 deg              1.76 us
sf_bcs_hot   65.53 deg            86.21 deg              2.71 us
sf_bcs_cold  60.31 deg            81.53 deg              1.71 us
fs_wcs_hot   66.19 deg            86.15 deg              2.02 us
fs_wcs_cold  60.30 deg            82.64 deg              1.75 us
fs_bcs_hot   65.71 deg            85.48 deg              1.72 us
fs_bcs_cold  60.49 deg            80.10 deg              1.68 us
ss_cold_high 61.18 deg            86.14 deg              1.56 us
ff_hot_low   65.16 deg            84.81 deg              2.78 us
ss_bcs_cold  61.07 deg            82.91 deg              1.88 us
ss_bcs_hot   66.08 deg            86.73 deg              2.44 us
ff_wcs_cold  59.81 deg            80.76 deg              1.72 us
ff_wcs_hot   65.73 deg            85.42 deg              2.02 us
Limit        at least 50 deg      at least 50 deg        at most 5 us
============ ==================== ====================== ============

In these runs every crossing met every row, the stretch rows line_regulation and settling included.
The worst figures lie close to those of the three corners (Results). The quiescent
current reaches 258.8 uA at ss_bcs_cold, 18 uA above the corners' worst and 41 uA under
the limit, and settling takes up to 2.78 us at ff_hot_low against 1.96 us at the
corners. The channel margin is least at the cold crossings (59.81 to 61.18 deg), as at ff,
-40 C, and lowest at ff_wcs_cold.

Note that the drift bench trims at 27 C and sweeps the temperature itself, so at a
crossing only the models and VDD enter its figure, and the hot and cold points of each
pair differ by supply alone. The figures are read from signoff's summary lines, which
give five significant digits.

The enable bench was run again at all fourteen crossings for the rows enable_overshoot and
power_up_settle, with the start-up of the first layout and with the kick into the sense
node, by ``tclsh study/crossings.tcl -benches enable -corners "..." -jobs 4`` on each
(study/results/crossings_enable_before.txt at commit b8e0de6, with the two rows added to
signoff/sink4_crossings.toml, and study/results/crossings_enable.txt at commit 2ab19ce):

============ =============== ================== ===============
Crossing     overshoot_pct   power_up_settle_us settle_us
             (before/after)  (before/after)     (before/after)
============ =============== ================== ===============
sf_wcs_hot   2.00 / 3.79     4.51 / 0.59        1.88 / 4.59
sf_wcs_cold  12.31 / 2.60    0.12 / 0.18        1.66 / 3.31
sf_bcs_hot   5.41 / 4.38     4.28 / 0.73        1.64 / 4.44
sf_bcs_cold  7.54 / 11.56    0.12 / 0.12        1.66 / 3.14
fs_wcs_hot   2.24 / 4.58     4.71 / 0.65        2.05 / 3.96
fs_wcs_cold  10.50 / 4.39    0.12 / 0.18        1.72 / 3.37
fs_bcs_hot   6.28 / 5.21     4.84 / 0.65        1.74 / 4.46
fs_bcs_cold  6.52 / 13.07    0.12 / 0.12        1.72 / 3.23
ss_cold_high 54.94 / 2.79    0.15 / 0.14        1.31 / 2.76
ff_hot_low   7.40 / 5.56     7.30 / 1.17        2.05 / 4.99
ss_bcs_cold  7.02 / 10.14    0.12 / 0.18        1.75 / 3.31
ss_bcs_hot   4.58 / 3.78     3.79 / 0.92        1.68 / 4.69
ff_wcs_cold  12.05 / 5.98    0.12 / 0.15        1.63 / 3.21
ff_wcs_hot   2.43 / 5.21     4.02 / 0.59        2.02 / 3.92
Limit        at most 10 %    at most 5 us       at most 5 us
============ =============== ================== ===============

With the first start-up, enable_overshoot missed at four crossings (54.94 % at
ss_cold_high) and power_up_settle at ff_hot_low. With the kick into sense, power_up_settle
is met everywhere, and enable_overshoot misses at the three cold crossings with best-case
passives, sf_bcs_cold, fs_bcs_cold and ss_bcs_cold (at most 13.07 %), where the channel
amplifiers slew past their settled outputs. These three stand in tests/misses. EN settling
takes up to 4.99 us (ff_hot_low), within the stretch row.

Layout
------

Channel amplifier
~~~~~~~~~~~~~~~~~

sink4_amp is laid out by ``sink4/amp.tcl`` from its five library cells, which ``make``
tiles from their entries in sink4/sink4.cells into build/amp/mag. No device is drawn in
the top cell. The load pair runs along the bottom, and the input pair is centred over it.
The current-source row (sink4_amp_p) is placed left of the input pair, the second-stage
NMOS (sink4_amp_n) right of it, and the Miller array above both, with its top plate right
over the trunk of b. Places are the lower left corners of the cells' boxes in Magic, in
the block's own coordinates, and the places and sizes of the three block tables are read
from the build of the clean-clone run of ``bash .ci/run`` at commit ea04ab7.

============ ============ ============= ================
Cell         Instance     Place (um)    Size (um)
============ ============ ============= ================
sink4_load   xload        0, -6.40      176.40 x 16.00
sink4_input  xinput       68.38, 12.35  39.64 x 32.22
sink4_amp_p  xp           20.74, 11.60  39.64 x 33.22
sink4_amp_n  xn           114.02, 13.85 17.00 x 29.50
sink4_miller xmiller      68.52, 53.82  101.50 x 70.10
============ ============ ============= ================

Every wire starts at a port label of a tiled cell. The script reads each cell's labels
with Magic's ``findlabel`` before it places the cell, so it uses no coordinate of the
library's tracks. A finger row labels its Metal2 tracks mid-row, and a cmim array labels
its Metal4 straps and its top plate. At each label a via takes the port to a Metal3 stub
that runs along the label's own track to a vertical Metal4 trunk of the net, 1 um wide,
beside the cell. The trunks of a and b lie 21.82 um either side of the input pair's axis,
so the drains of both sides have stubs of the same length on the input pair and on the
load. The inputs' trunks lie 23.82 um either side. The top plate of the Miller array is
surrounded by dummy top plates on VSS, so it leaves on TopMetal2 from a TopVia2 over its
centre unit and comes down a via stack to the b trunk below the array. out crosses the
block on a Metal3 run between the rows and the array. The procedures are in
``sink4/wire.tcl``. They keep the wiring of different nets 0.24 um apart on Metal3 to
Metal5, 1.64 um on TopMetal1 and 2 um on TopMetal2 as it is drawn, so that a crossing fails
the build, and tests/wire.test holds them.

The ports are labelled on Metal4 pads 1 um square at the lower ends of their trunks, along
the lower edge of the block, from y = -8.40 um to -7.40 um.

===== ============
Port  Centre x (um)
===== ============
vdd   14.74
pbias 16.74
inm   64.38
inp   112.02
out   172.02
vss   174.02
===== ============

The block has no guard ring of its own. The sink's layout draws a ring around each
amplifier (see Whole sink). Every tiled cell carries its own substrate ties, and every
PMOS row its own well ties, as rules LU.a and LU.b want.

``signoff/sink4_amp.toml`` checks the block alone against the sink4_amp subcircuit of
build/spice/sink4.spice and its five library cells, which ``make`` copies into
build/amp/sink4_amp.spice. It has no rows of its own, so it is run with
``--only drc,lvs,pex``. At commit ea04ab7, from an empty build folder, ``make`` and then
``signoff run signoff/sink4_amp.toml --only drc,lvs,pex`` gave these results.

=========== ===========================================================================
Check       Result
=========== ===========================================================================
DRC         no violation on the kit's KLayout deck (density and antenna rules not run)
LVS         45 devices and 6 ports match
extraction  555.1 fF and 389 resistors of wiring ("rc")
area        23607 um2 (sink4_amp.area_um2), a box of 176.94 um x 133.42 um
=========== ===========================================================================

The area is signoff's, from the box of the written GDS. The load pair alone sets the
width, and the block leaves about 68 um x 70 um free left of the Miller array.
``make check-layout`` does not read sink4_amp, because the layout check finds a cell's
plan in the size tables and the block is in none. ``tclsh lib/rebar/check.tcl -path
mag/leaf -table sink4/sink4.cells`` on the five tiled cells of the same build passed them
all.

Reference amplifier
~~~~~~~~~~~~~~~~~~~

sink4_amp_ref is built by the same procedure of ``sink4/amp.tcl`` in the same run, from
sink4_input and sink4_load with sink4_ar_p, sink4_ar_n, sink4_rnull and sink4_miller_ref in
place of the channel amplifier's rows and capacitor. The floorplan is the channel
amplifier's. The nulling resistor is placed right of the second-stage NMOS, at a height
where its lower end (b) runs left to the b trunk between the second stage's source and
drain tracks. Its upper end joins a trunk of its own (zero) right of it, and the Miller
array is centred on that trunk, so its top plate comes down onto zero instead of b.

================ ============ =============== ================
Cell             Instance     Place (um)      Size (um)
================ ============ =============== ================
sink4_load       xload        0, -6.40        176.40 x 16.00
sink4_input      xinput       68.38, 14.10    39.64 x 32.22
sink4_ar_p       xp           -24.06, 11.60   84.44 x 36.72
sink4_ar_n       xn           114.02, 15.10   33.20 x 30.50
sink4_rnull      xnull        149.22, 23.50   9.18 x 50.22
sink4_miller_ref xmiller      118.90, 82.72   101.50 x 87.90
================ ============ =============== ================

The ports lie along the lower edge as in the channel amplifier, on Metal4 pads from
y = -8.40 um to -7.40 um, at x = -30.06 um (vdd), -28.06 um (pbias), 64.38 um (inm),
112.02 um (inp), 222.40 um (out) and 224.40 um (vss).

Bias block
~~~~~~~~~~

sink4_bias is laid out by ``sink4/bias.tcl`` from sink4_bias_p, sink4_bias_n, sink4_rbias
and sink4_weak, which ``make`` tiles into build/bias/mag. The weak pull-up, whose 100 um
fingers make it 305 um long, runs along the bottom. The core row is centred over it: the
PMOS mirror, the trunks of pbias and core, the NMOS pair, the sense trunk, the resistor and
the vss trunk, from left to right. The two transistor rows label their ports at the same
heights, so pbias is given the trunk nearer the PMOS row. Their stubs then cross only
where they carry the same net or lie 0.5 um apart. The trunks of vdd, kick and enb lie left
of the PMOS row.

============ ============ =============== ================
Cell         Instance     Place (um)      Size (um)
============ ============ =============== ================
sink4_weak   xweak        -0.62, -6.40    305.44 x 10.22
sink4_bias_p xp           115.83, 5.82    26.84 x 32.72
sink4_bias_n xn           148.67, 5.82    22.40 x 32.50
sink4_rbias  xr           175.07, 6.60    15.30 x 52.22
============ ============ =============== ================

The ports are labelled on Metal4 pads from y = -8.40 um to -7.40 um, at x = 109.83 um
(enb), 111.83 um (kick), 113.83 um (vdd), 144.67 um (pbias), 146.67 um (core), 173.07 um
(sense) and 192.37 um (vss).
The sense port reaches the start-up's kick device on a track of its own in the lower
channel, so the sink's area grew to 398,999 um2 (sink4.area_um2 in the clean-clone run at
commit a0af709). With the second tie rows of rule LU.b it is 402,863 um2 (sink4.area_um2
in the clean-clone run of ``bash .ci/run`` at commit ea04ab7).

Whole sink
~~~~~~~~~~

The sink's top cell sink4 is laid out by ``sink4/layout.tcl`` from the tiled cells in
build/mag and the blocks in build/amp/mag and build/bias/mag, and ``make`` writes it to
build/layout/mag/sink4.mag. It holds Metal3, Metal4 and their vias only, so every device
comes from a library cell.

The output array sits at the origin with two wiring channels of horizontal Metal3 tracks,
one above it and one below it. Every net that crosses the sink has a track in a channel,
and every connection is a vertical Metal4 trunk that taps its net's track through a via.
Channel amplifiers 1 and 2 and the reference amplifier sit over the upper channel.
Channel amplifiers 3 and 4 sit left of the array and the bias block right of it, over the
lower channel. The blocks' ports all lie on their lower edges, so each port drops straight
onto its track. The cascode row sits under the lower channel, right under the array's
drain straps. The two switch rows, RSET and the divider form a row under the lower
channel left of it, and each of them has a trunk per net on its right that rises into the
channel. The array, each amplifier, the bias block and the two resistors with their
trunks lie in guard rings, described below, and the blocks are placed 11 um apart to
leave room for them. A strip from 2 um left of the cascode row to 2 um right of the last riser is kept
free of their trunks, and the lower row keeps its trunks clear of the ports that come
down into the lower channel from above, so a trunk from above and one from below never
share an x.

=============== ============ ================= ================= ============
Cell            Instance     Place (um)        Size (um)         Area (um2)
=============== ============ ================= ================= ============
sink4_array     xarray       -0.40, -5.40      81.80 x 170.50    13969
sink4_amp       xa1          -188.40, 201.20   176.40 x 132.32   23607
sink4_amp       xa2          -375.80, 201.20   176.40 x 132.32   23607
sink4_amp       xa3          -188.40, -4.00    176.40 x 132.32   23607
sink4_amp       xa4          -375.80, -4.00    176.40 x 132.32   23607
sink4_amp_ref   xar          122.20, 201.20    255.46 x 179.02   46013
sink4_bias      xbias        122.20, -4.00     305.44 x 67.22    20532
sink4_cascodes  xcascodes    -12.20, -100.50   57.22 x 48.50     2801.4
sink4_switch_n  xswitch_n    -378.80, -98.50   26.84 x 46.50     1273.2
sink4_switch_p  xswitch_p    -323.96, -74.72   14.84 x 22.72     337.16
sink4_rset      xrset        -294.12, -105.22  30.60 x 50.22     1539.7
sink4_rdiv      xrdiv        -252.22, -111.22  79.56 x 56.22     4476.2
=============== ============ ================= ================= ============

Places and sizes are the boxes of the placed cells in Magic, in the sink's coordinates,
in the build of the clean-clone run of ``bash .ci/run`` at commit ea04ab7. The areas are
signoff's figures (CELL.area_um2) from ``signoff run signoff/rebar.toml`` in that run for
the tiled cells and from the block configurations below, run at the same commit, for the
blocks. The placed cells take 185,400 um2 of the sink's 402,900 um2, and the sink's box
in Magic is 808.60 um x 497.62 um. The five amplifiers alone take 140,400 um2, so the sink
cannot reach the area goal of 0.06 mm2 with these blocks.

Wiring follows finding DR3 as follows.

* Each channel's drain strap leaves the array twice. A sense line 1 um wide (D1_sense)
  rises from the strap's label at the middle row to the upper channel and goes to its
  amplifier's inm input without meeting any other connection of the net. The cascode's
  source current enters at the strap's lower end through a Metal4 trunk of the strap's
  full width (7.2 um), which runs straight down across the lower channel onto the
  cascode's 3 um source track and meets it through via bars over the whole crossing. The
  wiring procedures treat D1 and D1_sense as two nets, so the build fails if they come
  within 0.24 um of each other outside the strap.
* Each output leaves its cascode's 3 um drain track through via bars on a Metal4 trunk
  4 um wide, left of the drain straps, which runs down to the OUT port. The cascodes'
  gates rise on 1 um trunks right of the gate strap to the tracks G1 to G4, and their
  bulk bus joins the source strap's trunk. Channels 3 and 4 take their
  sense lines back down to the lower channel on risers of their own.
* The reference strap is only as tall as its label, so RSET's current comes up to it from
  below and the amplifiers' sense line leaves it upward. In the lower channel XR has two
  tracks, one from RSET and one for the inp inputs of amplifiers 3 and 4.
* The source strap (VSS) runs on Metal4 at its full 29.5 um width straight down to the
  VSS port at the lower edge, so every finger's source returns through the same strap.
  The VSS tracks of both channels, which the amplifiers, the bias, the divider and the
  switch rows use, do not tap it. They meet on a 1 um riser right of the array, which
  runs down to the lower edge and joins the strap's trunk at the port by a Metal3 run,
  so the output currents' drop along the strap does not reach the divider's low end
  through the metal. The gate strap (VG) runs through both channels.
* The tracks carry 1 um of Metal3. VSS is 4 um wide in both channels and VDD 2 um.

The ports are labelled on Metal4 at the lower ends of their trunks, along the lower edge
of the sink from y = -114.82 um to -113.82 um.

===== ================ ============================================
Port  Centre x (um)    Trunk
===== ================ ============================================
OUT1  -9.20            cascode drain A, 4 um wide
OUT2  -4.20            cascode drain B, 4 um wide
OUT3  0.80             cascode drain C, 4 um wide
OUT4  5.80             cascode drain D, 4 um wide
EN    -304.12          enable switch row, PMOS
VDD   -302.12          enable switch row, PMOS
VREF  -260.52          RSET
VSS   63.80            array source strap, 29.5 um wide; the label
                       spans 56.50 um to 71.10 um of it
===== ================ ============================================

Eight guard rings of p+ substrate ties surround the blocks. Each is drawn by
``rebar::ring`` from the library's ring leaves, 0.6 um wide with contacts along its whole
length, at least 1 um outside the box of what it encloses. It is tied to VSS by a Metal1
tab outside its top or bottom side, under a VSS trunk that crosses the ring, with a via
stack up to that trunk. The array's ring is tied to the array's own source trunk, above
and below the array, and every other ring to the channels' VSS tracks through the trunk of
its block's VSS port. The two kinds of VSS therefore still meet only at the VSS pin. All
other wiring crosses the rings on Metal3 and Metal4, so every ring is closed. Boxes are
the rings' outer edges in the sink's coordinates.

=============== ================================== ===========================================
Ring around     Box (um)                           Tied to
=============== ================================== ===========================================
xarray          -2.00, -7.00 to 83.20, 167.20      source trunk, above and below the array
xa1             -190.00, 199.60 to -9.80, 335.80   up.VSS, through xa1's vss trunk
xa2             -377.40, 199.60 to -197.20, 335.80 up.VSS, through xa2's vss trunk
xar             120.60, 199.60 to 379.80, 382.80   up.VSS, through xar's vss trunk
xa3             -190.00, -5.60 to -9.80, 130.60    low.VSS, through xa3's vss trunk
xa4             -377.40, -5.60 to -197.20, 130.60  low.VSS, through xa4's vss trunk
xbias           120.60, -5.60 to 429.80, 65.60     low.VSS, through xbias's vss trunk
xrset, xrdiv    -295.72, -112.82 to -162.52,       low.VSS, through the VSS trunks of xrset
                -52.62                             and xrdiv
=============== ================================== ===========================================

The bias block's ring also encloses its bias resistor. The switch rows and the cascode row
have no ring. Every tiled cell carries its own substrate ties as well, and every PMOS row
its own well ties.

``make check-layout`` holds the sink to its plan in sink4/layout.cells, which names the
instances that each ring encloses (see the layout check in doc/rebar.rst). At commit
2dacbab, and in ``bash .ci/run`` at commits 9429043 and d66c134, it found the eight rings closed around their instances and no others, tied to VSS
alone on one node and clear of NWell, and every one of the 70 rows of the sink's 421
devices ended in a dummy.

Three block configurations check the layouts with ``--only drc,lvs,pex``:
``signoff/sink4_amp_ref.toml`` and ``signoff/sink4_bias.toml`` against the subcircuits that
``make`` copies from build/spice/sink4.spice into build/amp/sink4_amp_ref.spice and
build/bias/sink4_bias.spice, and ``signoff/sink4_layout.toml`` against the whole of
build/spice/sink4.spice. ``signoff/sink4.toml`` names the same layout, so its runs check
DRC, LVS and extraction of the whole sink before the benches. At commit ea04ab7, from an
empty build folder, ``make`` and then the runs of the two block configurations gave the
results below for the blocks. The sink's row is from ``signoff run signoff/sink4.toml`` in
the clean-clone run of ``bash .ci/run`` at the same commit.

============== ============== ================ =========================================
Block          DRC            LVS              Extraction ("rc")
============== ============== ================ =========================================
sink4_amp_ref  no violation   64 devices,      842.5 fF and 568 resistors of wiring
                              6 ports match
sink4_bias     no violation   16 devices,      330.8 fF and 222 resistors of wiring
                              7 ports match
sink4          no violation   413 devices,     7035 fF and 5859 resistors of wiring
                              8 ports match
============== ============== ================ =========================================

The block runs gave areas of 46,013 um2 (sink4_amp_ref.area_um2) and 20,532 um2
(sink4_bias.area_um2). DRC is the kit's KLayout deck without the density and antenna
rules. Before the guard rings, the sink's area was 376,047 um2 (sink4.area_um2), and its
box in Magic was 784.24 um x 478.24 um.

With the rings, ``make`` and then ``signoff run signoff/sink4_layout.toml --only drc,lvs``
gave no DRC violation, LVS with 413 devices and 8 ports matching, and an area of
397,383 um2 (sink4.area_um2). The sink's box in Magic was 807.60 um x 491.62 um. The
extraction and every bench ran on this layout in ``bash .ci/run`` at commit 9429043 (see
Results).

Four planted faults in tests/faults are [[fault]] entries of ``signoff/sink4.toml``, each
applied by signoff to a copy of the project and built by ``make``.

================== =========== =============================================================
Fault              Fails       Change
================== =========== =============================================================
fault_amp_short    LVS         a Metal3 bar with a via3 at each end joins xa1's inm takeoff
                               (D1_sense) to its out takeoff (G1) below the block
fault_well_spacing DRC         a 1 um NWell strip along the top of xa2's input-pair well
                               ends 0.61 um from xa1's current-source well (NW.b, 0.62 um,
                               both wells on VDD)
fault_ring_open    layout      the top side of the guard ring round xa1 is deleted after it
                   check       is drawn (``make check-layout``: planned p+ ring around xa1
                               is not closed around xa1)
fault_half_width   mismatch_12 the first channel 1 finger in the first row of sink4_array
                               (U0_1) is drawn 10 um wide, so channel 1 has 310 um of
                               width against 320 um in each other channel
================== =========== =============================================================

The amplifiers' wells lie at least 20 um inside their boxes, so no placement of a block
brings two wells within 0.62 um without overlapping its neighbour, and the well fault
extends one well instead. ``signoff run signoff/sink4.toml --only faults,lock`` at commit
c6fd00e caught both, with LVS reporting 39 nets against the schematic's 40 and DRC one
NW.b pair.

The half-width finger is the leaf hvn_w20_l4_half, which the patch adds and the tiler
places at U0_1 of sink4_array only. Its diffusion, contacts and gate end 10 um up, and
its Metal1 and gate contact are those of hvn_w20_l4, so the wiring is unchanged. For a
spec fault, signoff extracts the patched copy and simulates that one row, without DRC or
LVS. LVS would catch the finger too: on a patched copy of commit 4e4591b, ``signoff run
signoff/sink4.toml --only lvs`` reports xarray/XU1 as W=320 L=4 in the schematic and
W=310 L=4 in the layout.

``signoff run signoff/sink4.toml -j 4 --only faults`` at commit 4e4591b gave the figures
below from the 40 samples at tt of the clean project and of the faulted copy, which share
their seeds. The bounds are 3 sigma about the mean. Each sample's mismatch_12 moved by
-3.20 % to -3.22 %. Only mismatch_12 is judged for the fault, but mismatch_41 is outside
its limit as well.

=========== ======== ========= ======================
Row         Copy     Mean      Mean plus and minus
                               3 sigma
=========== ======== ========= ======================
mismatch_12 clean    0.175 %   -0.850 % to 1.199 %
mismatch_12 faulted  -3.037 %  -4.050 % to -2.024 %
mismatch_41 clean    -0.291 %  -1.400 % to 0.817 %
mismatch_41 faulted  2.920 %   1.823 % to 4.017 %
=========== ======== ========= ======================

That run ended with the fault's item in error, not caught. With ``--only faults`` the run
has no spec results of its own, so signoff reruns every spec row on the clean project at
one core (4 cores over 4 faults), and that rerun reached its 60 minute time-out in the
loop bench. A full run judges the fault against its own spec results. In ``bash .ci/run``
on a clean clone at commit 8e4b648 the fault copy failed mismatch_12 with 3-sigma bounds
of -4.011 % to -2.047 % over its 40 samples, against -2.5 % to 2.5 %, and sink4 ended in
SIGNOFF PASS with four faults caught.

Output path after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each channel's 2 mA runs from its OUT port up the output trunk, through the cascode and
up the drain strap's trunk into the array, and the wiring of that path takes its drop
from the cascode's 0.15 V of headroom at 0.35 V. With the cascodes in the lower row, left
of the array, the path crossed 320 um of 2 um Metal3 track, 0.5 um Metal3 stubs and vias
of one cut (9 ohm each in Magic's extraction rules for the kit), and the extracted sink
missed the compliance limit by far (the before columns below). The cascodes now sit under
the array, their tracks are sized for 2 mA, and every via on the path is a row of bars
across the whole crossing.

These runs used ``signoff/sink4_extracted.toml``, then a copy of signoff/sink4.toml with
the layout named and ngspice's KLU solver, since removed. At commit 2709d50, after ``make``, two runs at
the cascode's hardest points gave the figures below, and the same runs at commit 37eb06b
from an empty build folder gave the same.

================= ============== ================ ============== ================
Corner            error_pct      ratio_error_pct  error_pct      ratio_error_pct
                  (limit 1 %)                     before         before
================= ============== ================ ============== ================
tt, 27 C, 3.3 V   0.382 %        0.308 %          15.0 %         0.311 %
ss, 125 C, 2.7 V  0.293 %        0.286 %          26.1 %         0.289 %
================= ============== ================ ============== ================

The runs were ``signoff sim signoff/sink4_extracted.toml compliance --corner tt --at
temp=27 --at vdd=3.3`` and the same with ``--corner ss --at temp=125 --at vdd=2.7``. The
columns marked before come from the same two runs on an export of commit 5aaf07a, built
by ``make``, with the same configuration. The compliance error that remains is the
cascodes' impact ionisation at 3.3 V, as on the schematic (0.40 % at tt, 27 C, 3.3 V). The
ratio error moves from -0.02 % on the schematic to +0.31 % at tt, so the wiring term of
the array is about +0.33 %, the same in all four channels and within the 1 % row.

Over the whole grid of each corner (-40 C, 27 C and 125 C at 2.7 V, 3.3 V and 3.6 V),
``signoff sim signoff/sink4_extracted.toml compliance --corner tt``, then ``--corner ss``
and ``--corner ff``, at commit 37eb06b gave these ranges.

====== ============== ================
Corner error_pct      ratio_error_pct
====== ============== ================
tt     0.32 to 0.42 % 0.28 to 0.32 %
ss     0.29 to 0.39 % 0.25 to 0.29 %
ff     0.35 to 0.46 % 0.33 to 0.36 %
====== ============== ================

Known gaps of the layout:

* Electromigration is not checked by any run.
* The lower row ends left of the cascodes, so about 330 um x 60 um under the bias block is
  empty, and so is a strip 50 um wide right of the reference amplifier.
* The compliance figures of this section predate the guard rings. The rings moved the
  lower channel 1.6 um further from the array, which lengthens each drain strap's trunk
  by as much. With the rings, compliance reads 0.29 to 0.46 % and ratio_error 0.25 to
  0.36 % over the three corners' grids (``bash .ci/run`` at commit 9429043).
