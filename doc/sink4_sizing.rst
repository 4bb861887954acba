sink4 sizing
============

The sink holds each output device in triode at a fixed drain voltage, so a threshold
error moves its current by about 1/(VG - Vt - VD/2) per volt instead of the 2/(VG - Vt)
of a saturated mirror (Design and implementation of a high precision and wide range
adjustable LED drive controller, section 3.1, equations 13 and 14). This document sets
that claim against the kit's models and sizes the sink from simulation. Every figure
comes from a report under study/results, and each report names in its first line the
command that made it. ``make study`` reruns all of them in about 4 minutes on one core.

All runs use the kit's models (cornerMOShv.lib, cornerRES.lib), one ngspice thread and a
run folder of their own. Monte Carlo runs use mos_tt_mismatch with a fixed seed, and every
statistic is computed by study/mcstats.py.

Triode against saturation
-------------------------

Threshold sensitivity
~~~~~~~~~~~~~~~~~~~~~

The unit finger (sg13_hv_nmos, W = 10 um, L = 2 um) is biased at VD = 0.2 V for triode and
with its drain on its gate for saturation. Its threshold is moved by +-1 mV through the
model's delvto parameter, and the DC change of the drain current gives the sensitivity.
The saturated gate is lowered by the model's DIBL shift, so that both regimes run at the
same VG - Vt (within 21 uV). Vt is the square-law threshold, 0.695 V, extrapolated from the
gm peak at VD = 50 mV. The model's own vth is about 0.1 V lower and is not used, because
equations 13 and 14 assume the extrapolated value.

Run: ``tclsh study/triode_mismatch.tcl`` (report study/results/triode_mismatch.txt).

====== ======= ============== ============== ============== ============== ====== ======
VG (V) VG - Vt triode, sim    triode, eq. 14 saturated, sim saturated,     ratio, ratio,
       (V)     (1/V)          (1/V)          (1/V)          eq. 13 (1/V)   sim    eq.
====== ======= ============== ============== ============== ============== ====== ======
1.30   0.605   2.093          1.982          3.039          3.308          1.452  1.669
1.40   0.705   1.742          1.654          2.660          2.839          1.527  1.716
1.60   0.905   1.266          1.243          2.106          2.211          1.664  1.779
1.80   1.105   0.962          0.996          1.722          1.811          1.790  1.819
2.00   1.305   0.752          0.830          1.440          1.533          1.915  1.847
2.20   1.505   0.598          0.712          1.224          1.329          2.047  1.867
====== ======= ============== ============== ============== ============== ====== ======

The predicted ratio is 2(VG - Vt - VD/2)/(VG - Vt). The triode sensitivity follows
equation 14 within 6 % between 1.4 V and 1.8 V, where the sink's gate line sits at tt. The
saturated sensitivity is 5 to 8 % below equation 13 because mobility degradation flattens
the square law, so the simulated ratio is below the predicted one at low gate drive and
crosses it near VG = 1.9 V. Note that equation 12 as printed has ΔVTH²/(VGS1 - VTH1) as its
last term. The expansion of the square gives (VGS1 - VTH1)², which is what
study/square_law.tcl uses.

Pair Monte Carlo
~~~~~~~~~~~~~~~~

One thousand pairs of unit fingers (seed 11) are simulated at tt, 27 C, in triode and in
saturation at equal gate drive. The same pairs are used in both regimes, so the interval of
the sigma ratio is a paired bootstrap (2000 resamples, 95 %). The three gate voltages span
the gate line over all corners (1.35 V to 2.08 V, see the sizing table below).

Run: ``tclsh study/triode_mismatch.tcl -pairs 1000 -minimum 200`` (report
study/results/triode_mismatch.txt).

====== ======= ============= ============= ============= ============= ============= =========
VG (V) VG - Vt sigma triode  sigma         sigma ratio   95 % interval predicted,    predicted,
       (V)     (%)           saturated (%)                             threshold     kit terms
====== ======= ============= ============= ============= ============= ============= =========
1.35   0.655   0.494         0.679         1.376         1.363 - 1.390 1.694         1.513
1.60   0.905   0.381         0.534         1.401         1.381 - 1.422 1.779         1.453
2.08   1.385   0.298         0.394         1.320         1.294 - 1.349 1.856         1.309
====== ======= ============= ============= ============= ============= ============= =========

Sigma is that of Ia/Ib - 1 over the pairs. The means are within 0.03 % of zero. The
threshold-only prediction is the factor of equations 13 and 14. The kit-term prediction
also adds the current factor (0.5 % um), width (3 nm) and length (3 nm) terms of the kit's
mismatch model, which are the same in both regimes, to the threshold term of equations 13
and 14. The length term alone is 3 nm over 2 um, or 0.15 % a finger, which is as large as
the threshold term in triode. It is the reason that the measured advantage of triode is
1.3 to 1.4 and not 1.7 to 1.9.

Hand check at VG = 1.6 V
~~~~~~~~~~~~~~~~~~~~~~~~

With VG - Vt = 0.905 V and VD = 0.2 V, equation 14 gives 1/(0.905 - 0.1) = 1.242 per volt
and equation 13 gives 2/0.905 = 2.210 per volt. The threshold sigma of one finger is
7 mV/sqrt(20) = 1.565 mV, so the threshold term is 0.194 % in triode and 0.346 % in
saturation. The current factor term is 0.5 %/sqrt(20) = 0.112 %, the length term 0.150 %
and the width term 0.030 %, together 0.190 %. One finger is then sqrt(0.194² + 0.190²) =
0.271 % in triode and sqrt(0.346² + 0.190²) = 0.395 % in saturation, and a pair is sqrt(2)
times that, 0.384 % and 0.558 %. The Monte Carlo gives 0.381 % and 0.534 %. The
saturated figure is 4 % high because the simulated sensitivity is 2.106 per volt, not
2.210. The same point is checked in tests/study.test.

Sizing
------

Gate voltage and reference loop factor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VG is found for 2 mA through 16 unit fingers at VD = 0.2 V. At that VG the loop factor from
VG to XR is gm/(gds + 1/RSET) of the reference finger, with RSET an rppd of 1 um x 30.85 um
(8.0 kohm at typ, 27 C) at the resistor corner that goes with the transistor corner. Both
finger sizes are simulated.

Runs: ``tclsh study/gate_voltage.tcl`` (report study/results/gate_voltage.txt) and
``tclsh study/gate_voltage.tcl -finger 20x4`` (report study/results/gate_voltage_20x4.txt).

====== ====== ====== ============ ============ ============ ============ ============ ============
finger corner res    VG at -40 C  VG at 27 C   VG at 125 C  loop, -40 C  loop, 27 C   loop, 125 C
====== ====== ====== ============ ============ ============ ============ ============ ============
10 x 2 tt     typ    1.432        1.579        1.951        0.414        0.255        0.129
10 x 2 ss     wcs    1.509        1.670        2.080        0.391        0.238        0.117
10 x 2 ff     bcs    1.354        1.488        1.820        0.437        0.273        0.143
10 x 2 sf     typ    1.470        1.624        2.014        0.399        0.245        0.122
10 x 2 fs     typ    1.393        1.533        1.884        0.431        0.267        0.138
20 x 4 tt     typ    1.425        1.569        1.937        0.414        0.257        0.130
20 x 4 ss     wcs    1.504        1.660        2.069        0.391        0.240        0.118
20 x 4 ff     bcs    1.345        1.475        1.804        0.438        0.276        0.145
20 x 4 sf     typ    1.464        1.614        2.002        0.399        0.246        0.123
20 x 4 fs     typ    1.385        1.521        1.869        0.431        0.270        0.139
====== ====== ====== ============ ============ ============ ============ ============ ============

With the 10 um x 2 um finger the gate line runs from 1.354 V (ff, -40 C) to 2.080 V (ss,
125 C), and the loop factor from 0.117 (ss, 125 C) to 0.437 (ff, -40 C), a little narrower
than the 0.10 to 0.50 of finding DR2. The 20 um x 4 um finger has the same W/L and sits 6 to
16 mV lower, from 1.345 V to 2.069 V. Its loop factor is within 0.003 of the smaller finger's at every corner, so the
compensation of the reference amplifier stays sized at the fast, cold end. Only the DC loop
factor was simulated, not the loop's phase margin.

The gate line's capacitance is the second pole of the reference loop. It is found in the same
runs from a 1 MHz AC analysis with every drain held at 0.2 V. The gate current of the 17
fingers in the deck is divided by 17 and scaled to the 65 fingers of the array (4 x 16 and the
reference finger). This figure is the model's cgg plus the gate overlaps, which cgg leaves out,
and is checked against their sum within 2 %. Wiring is not included.

====== ============== ============== ============== ==============
finger unit, tt 27 C  line, tt 27 C  line, ff -40 C line, range
       (fF)           (pF)           (pF)           (pF)
====== ============== ============== ============== ==============
10 x 2 90.3           5.87           6.05           5.66 - 6.12
20 x 4 348.2          22.63          23.38          21.83 - 23.61
====== ============== ============== ============== ==============

The larger finger raises the gate line from about 6 pF to about 23 pF, 3.85 times, slightly
less than the area ratio because the overlaps scale with width alone. The reference amplifier's
compensation (finding DR2) must be sized again for 23.4 pF at ff, -40 C, where the loop factor
is highest.

Cascode
~~~~~~~

The cascode (sg13_hv_nmos, L = 0.45 um) has its source on the held drain (0.2 V), its drain
at the lowest output voltage (0.35 V) and its gate at VDD - 0.3 V. It must carry 2.4 mA
(2 mA with 20 % margin) at ss, 125 C, 2.7 V (finding DR1).

Run: ``tclsh study/cascode.tcl`` (report study/results/cascode.txt).

============== =============== ===============
corner         W = 60 um (mA)  W = 50 um (mA)
============== =============== ===============
ss 125 C 2.7 V 2.898           2.417
tt 125 C 2.7 V 3.154           2.631
ff 125 C 2.7 V 3.442           2.870
ss -40 C 2.7 V 5.168           4.315
============== =============== ===============

50 um is the narrowest width in 5 um steps that meets the margin. The baseline 60 um is
kept, because it carries 2.9 mA (45 % margin) at the worst corner and so leaves room for
the series resistance of the drain straps, which is not known before extraction.

Amplifier offset and headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The channel amplifier is a PMOS input pair (sg13_hv_pmos) with an NMOS mirror load
(sg13_hv_nmos), 4 uA in the first stage, and an NMOS common-source second stage with a
PMOS current-source load at 10 uA. It is simulated as a follower with its output lifted
1 V above its input, so that the output sits where a cascode gate would and the input
common mode is 0.2 V. Headroom is the source-drain voltage of the tighter input device
less its saturation voltage.

Runs: ``tclsh study/amplifier.tcl -samples 400`` (report study/results/amplifier.txt) and
``tclsh study/amplifier.tcl -samples 400 -load "20u 10u"`` (report
study/results/amplifier_baseline.txt).

========================= ============= ============= ================ ==================
input pair / load (W x L) sigma (mV)    mean (mV)     headroom, sf     headroom, tt
                                                      125 C 2.7 V (V)  27 C 3.3 V (V)
========================= ============= ============= ================ ==================
40 x 5 / 20 x 10 um       0.802         0.149         0.441            0.672
40 x 5 / 14 x 28 um       0.553         -0.043        0.335            0.584
========================= ============= ============= ================ ==================

Both are 400-amplifier runs at tt, 27 C, 3.3 V (seed 31). The first row is the baseline
with 200 um2 per device and reproduces the 0.8 mV of finding DR4. A longer load (392 um2,
W/L = 0.5) lowers its gm and brings the offset to 0.55 mV while keeping 0.335 V of headroom
at sf, 125 C, which is the tightest corner of the seven simulated. The load was lengthened
rather than degenerated with rppd units because the headroom allowed it.

Bias generator and quiescent current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias is a threshold-referenced generator: the gate-source voltage of one
sg13_hv_nmos (10 um x 4 um) across an rppd of 0.5 um x 365 um sets about 4 uA in each of
its two branches. Both the threshold and the resistor's temperature coefficient make its
current fall when hot. At ff the best-case resistor and the low threshold raise it by
about 4 % against tt at the same temperature, which the fall with temperature more than
covers. A weak
PMOS pull-up (0.5 um x 100 um) with two small NMOS devices forms the start-up, which pulls
the mirror gate down until the core conducts. The five amplifiers take their tail and
second-stage currents from its PMOS mirror. VREF is trimmed so that IREF is 125 uA, and
the divider is 1.2 Mohm of rppd with its tap at 1/6.

Run: ``tclsh study/bias.tcl`` (report study/results/bias.txt).

================= ============== ============== ============== ==============
corner            bias branch    VDD (uA)       VREF (uA)      total (uA)
                  (uA)
================= ============== ============== ============== ==============
tt 27 C 3.3 V     4.08           79.8           126.0          205.8
ff 125 C 3.6 V    3.66           71.8           126.0          197.8
ff -40 C 3.6 V    4.58           89.8           126.0          215.8
ss 125 C 3.6 V    3.42           67.1           126.0          193.2
================= ============== ============== ============== ==============

At ff, 125 C, 3.6 V the bias current is 0.90 times its tt value, and the quiescent total
is 197.8 uA against the 300 uA limit. The largest total of the twelve corners simulated is
215.8 uA, at ff, -40 C, 3.6 V. The start-up pull-up adds 0.24 to 0.72 uA. The operating
points were found by DC analysis from ngspice's own initial guess. The finger size does not
enter the total, because the deck holds XR with an ideal source in place of the reference
amplifier and the reference finger, and VREF is trimmed for IREF.

Bias start-up
~~~~~~~~~~~~~

The generator also has a stable state with no current in either branch, and a DC operating
point can land on the running state even where the circuit would stay at zero. Start-up is
therefore simulated as a transient from rest. VDD is ramped linearly from 0 V to its corner
value in 10 us and in 1 ms and then held for 200 us. The run uses uic with no initial
conditions, so every node starts at 0 V, and the script fails unless the branch current at
the first time point is below 1 nA. The study's bias has no enable input, so the ramp is the
power-up with EN tied to VDD. The five amplifiers load the mirror with their inputs tied
together at 0.2 V and no feedback, because the study's amplifier has no compensation and
would oscillate as a follower. Every run is repeated without the start-up's pull-down (xs3)
as a control, to show that the same deck can stay at zero current.

Besides tt, 27 C, 3.3 V, three corners are simulated where start-up is hardest. At ss, -40 C,
2.7 V the thresholds are highest and the supply lowest, so the weak pull-up and the pull-down
have the least drive and no leakage helps. At ff, 125 C, 3.6 V and fs, 125 C, 2.7 V the
off-state leakage of xs2 works against the pull-up, most of all at fs, 2.7 V, where the PMOS
pull-up is slow and its gate drive lowest while the NMOS is fast.

Run: ``tclsh study/startup.tcl`` (report study/results/startup.txt).

================= ======== ========== ========== ======== ============ ==============
corner            ramp     operating  end of     end over within 1 %   without
                           point (uA) run (uA)   DC       from (us)    start-up (uA)
================= ======== ========== ========== ======== ============ ==============
tt 27 C 3.3 V     10 us    4.076      4.076      1.0000   5.9          0.0000
tt 27 C 3.3 V     1 ms     4.076      4.076      1.0000   588.6        0.0001
ss -40 C 2.7 V    10 us    4.198      4.198      1.0000   7.9          0.0000
ss -40 C 2.7 V    1 ms     4.198      4.198      1.0000   781.7        0.0000
ff 125 C 3.6 V    10 us    3.655      3.655      1.0000   4.9          3.6549
ff 125 C 3.6 V    1 ms     3.655      3.655      1.0000   472.7        3.6550
fs 125 C 2.7 V    10 us    3.367      3.367      1.0000   6.4          3.3672
fs 125 C 2.7 V    1 ms     3.367      3.367      1.0000   643.9        3.3672
================= ======== ========== ========== ======== ============ ==============

The bias starts at every corner with both ramps and ends within 0.01 % of its operating
point, so no change to the start-up was needed. The branch stays within 1 % from the time
given, which on the slow ramp is when VDD passes 1.7 V to 2.1 V. At 27 C and -40 C the
control stays at zero, so there the start-up is what starts the core. At 125 C the control
starts as well, from leakage, and those corners show only that the start-up does not hold the
core away from its operating point. Each run has at most 2000 time steps, and
``tclsh study/startup.tcl -corners "ss -40 2.7" -steps 8000`` gives the same currents and
settling times within 0.1 us. Power-up with the enable switches, the real amplifiers and
their compensation, and EN switching with VDD up, was not simulated.

Enable and power-up
~~~~~~~~~~~~~~~~~~~

The start-up is studied on the whole schematic sink (build/spice/sink4.spice) with its
amplifiers, compensation and enable switches, at tt, ss, ff, sf and fs, -40 C, 27 C and
125 C, and 2.7 V, 3.3 V and 3.6 V. At each of the 45 points VREF is first trimmed as in the
benches, and three transients follow. In the EN step EN falls and, 19 us later, rises again
in 10 ns with VDD up, as in bench/sink4/enable.sp. The first enable raises VDD in 1 us with
EN low and EN 19 us later. The ramp raises VDD and EN together from 0 V in 10 us. Both
later transients start from the operating point at VDD = 0 V, because uic stopped the ramp
on its first step at 125 C. The targets are a channel peak at most 10 % over the trimmed
current and settling within 1 % at most 5 us after EN rises or after the ramp ends.

The present start-up overshoots by up to 108 % (EN step at ff, -40 C, 3.6 V) and misses at
22 of the 45 points. Its kick device pulls pbias towards VSS with a current that nothing
bounds, so all five amplifiers wake with up to 1.6 V of source-gate drive against 0.9 V
settled. On the ramp the bias comes up with VDD before the weak pull-up conducts, and kick
peaks at only 0.61 V (ff, 125 C, 2.7 V), so the start there relies on leakage.

Four changes were simulated at every point and two more at ff, -40 C only. In sense_vg the
kick device's source moves from VSS to the bias's sense node, so it works in parallel with
m2 and its current is bounded by the bias resistor. The pull device's gate moves from core
to VG, because with the kick into sense m1 holds core low until the kick is released.

Run: ``tclsh study/enable_step.tcl`` with ``-variants`` (reports study/results/enable_step.txt
and study/results/enable_step_screen.txt). The variants are string maps on the netlist in
study/enable_variants.tcl.

================== ============================================ ====== ====== ====== ======= ====== ======
variant            change                                       EN     first  ramp   EN      ramp   misses
                                                                peak   peak   peak   settle  kick
                                                                (%)    (%)    (%)    (us)    (V)
================== ============================================ ====== ====== ====== ======= ====== ======
baseline           none                                         108.3  86.3   4.7    1.55    0.61   22
follow_pbias       kick source to core (follower)               9.5    3.8    5.0    never   0.54   45
follow_vdd         kick drain to VDD, source to core            9.5    3.8    5.0    never   0.54   45
sense_vg           kick source to sense, pull gate to VG        14.0   4.1    5.6    4.05    1.30   3
sense_vg_hold      sense_vg, G1 to G4 also held while kick high 13.6   4.1    4.0    4.66    1.26   3
sense_vg_slow      sense_vg, pull device 3.5 um x 14 um         20.9   4.6    2.9    1.60    1.63   3 of 3
sense_vg_hold_slow sense_vg_hold, pull device 3.5 um x 14 um    14.7   4.7    1.5    2.15    1.68   2 of 3
================== ============================================ ====== ====== ====== ======= ====== ======

The followers bound the kick, but they lift core only to the pull device's threshold, where
m2 barely conducts, and the bias then takes tens of microseconds or never starts. sense_vg
keeps VDD - pbias within 0.1 V of its settled value at every point, lifts kick to at least
1.30 V on the ramp and leaves the quiescent current unchanged, and it misses only at ff,
-40 C, where the EN step overshoots by 14.0 % at every supply. There each channel amplifier
leaves its EN-low state with its output at about 0.8 V and slews up at about 1 V/us, because
XR is still near VREF. The output reaches its settled 1.22 V while XR is still falling, goes
on to 1.33 V, and the drain ends about 45 mV above XR. After the first enable the outputs
start from 0.56 V, arrive after XR has settled, and the peak stays at 3.3 %. Holding G1 to G4
until the kick is released does not help, because each output returns to about 0.8 V within
20 ns of the release. No variant meets every target, and the sink takes sense_vg, which
misses at the fewest points and fires the kick on every ramp. On the extraction it meets
enable_overshoot and power_up_settle at the enable bench's three corners (doc/sink4.rst,
Enable and power-up transients). Note that sense_vg releases the kick only when VG rises.
With VREF held at 0 V through the ramp at tt, 27 C, 3.3 V, kick stayed at VDD, VDD - pbias
settled at 1.11 V against 0.90 V and the VDD pin drew 327 uA (study/results/no_vref.txt).

Reference drain voltage
~~~~~~~~~~~~~~~~~~~~~~~

A lower VDREF raises the current error per millivolt of amplifier offset and the gate
voltage, and a higher one leaves the cascode less drain-source voltage at 0.35 V.

Run: ``tclsh study/drain_voltage.tcl`` (report study/results/drain_voltage.txt).

============ ================= ================ ===================== ================
VDREF (V)    error per mV (%)  channel sigma    VG at ss 125 C (V)    cascode W for
             at tt 27 C        at 0.55 mV (%)                         2.4 mA (um)
============ ================= ================ ===================== ================
0.15         0.601             0.331            2.638                 37
0.20         0.407             0.224            2.080                 50
0.25         0.281             0.155            1.820                 75
0.30         0.192             0.106            1.674                 153
============ ================= ================ ===================== ================

At 0.15 V the gate line needs 2.64 V at ss, 125 C, beyond the 2.4 V that the reference
amplifier reaches at 2.7 V, and at 0.10 V 16 units cannot reach 2 mA below 3.6 V at that
corner (``tclsh study/drain_voltage.tcl -drains 0.1`` stops there with an ngspice
measure error). Above 0.2 V the cascode width grows quickly because its
drain-source voltage shrinks towards zero. VDREF stays at 0.2 V. The cascode widths in
this table scale the 60 um current linearly.

Reference finger mismatch
-------------------------

The second review's first case estimates the mismatch of the single reference finger
against the four channels as 0.22 % threshold, 0.11 % current factor and 0.2 % from the
averaged channel amplifier offsets, 0.32 % in total, and 0.96 % at 3 sigma. It was checked
with a Monte Carlo of one reference finger against a 16-unit channel (16 separate
instances) at tt, 27 C, VG = 1.579 V and VD = 0.2 V (400 samples, seed 41). The channel
amplifiers compare their drains with XR, so an offset moves its channel by gds/I = 4.07 per
volt. The four-channel mean divides that term by 2. The 16-unit channel term is left at its
one-channel value, which overstates it slightly.

Runs: ``tclsh study/reference_finger.tcl -samples 400`` (report
study/results/reference_finger.txt) and the same with ``-sizes 10x2`` and the baseline
amplifier's figures (report study/results/reference_finger_baseline.txt).

================ ============ ============ ============ ============ ============ ========
unit finger      amplifier    finger sigma amplifier    total sigma  mean +- 3    room for
(W x L)          offset (mV)  (%)          term (%)     (%)          sigma (%)    wiring (%)
================ ============ ============ ============ ============ ============ ========
10 x 2 um        0.802        0.293        0.163        0.336        1.018        none
10 x 2 um        0.553        0.293        0.113        0.314        0.954        0.05
14 x 2.8 um      0.553        0.209        0.113        0.238        0.721        0.28
20 x 4 um        0.553        0.146        0.113        0.185        0.559        0.44
================ ============ ============ ============ ============ ============ ========

The means are below 0.012 %. The simulated sigma, 0.293 % for the finger and the channel
together, is above the review's 0.25 % mainly because the kit's 3 nm length term adds
0.15 % to a 2 um finger. With the baseline amplifier the case is confirmed and slightly
worse, since mean plus 3 sigma is 1.02 %, outside the 1 % ratio limit. The longer amplifier load brings it to 0.95 %, which leaves no useful
room for wiring. Scaling W and L together by 2, to 20 um x 4 um, keeps W/L and therefore
VG, and brings mean plus 3 sigma to 0.56 %, leaving 0.44 % for wiring. The cost is four
times the gate area of the output array and 3.85 times the gate line's capacitance (see the
gate voltage section), which the reference loop's compensation (finding DR2) must be sized
again for.

Changes from the baseline
-------------------------

================================ ======================= ======================= ==================================
Quantity                         Baseline                Now                     Reason
================================ ======================= ======================= ==================================
unit finger                      10 um x 2 um            20 um x 4 um            reference finger mismatch, above
amplifier load                   W L at least 200 um2    14 um x 28 um           offset 0.80 to 0.55 mV, headroom
                                                                                 0.335 V at sf 125 C
amplifier input pair             W L at least 200 um2    40 um x 5 um            unchanged area
cascode                          60 um x 0.45 um         60 um x 0.45 um         50 um is the least that meets DR1
RSET                             8 kohm of rppd          1 um x 30.85 um rppd    8.0 kohm at typ, 27 C
bias generator                   not chosen              VGS/R, 0.5 um x 365 um  0.90 times its tt current at ff
                                                         rppd                    125 C 3.6 V
VDREF                            0.2 V                   0.2 V                   see the drain voltage table
gate line, 65 fingers            about 6 pF              22.6 pF at tt 27 C,     20 um x 4 um finger, reference
                                                         23.4 pF at ff -40 C     amplifier compensation (DR2) to
                                                                                 be sized again
VG range over corners            1.354 to 2.080 V        1.345 to 2.069 V        20 um x 4 um finger
================================ ======================= ======================= ==================================

The gate voltage, the loop factor and the gate line were simulated with both fingers (see
the gate voltage tables). The cascode and the quiescent current do not depend on the finger.
The drain voltage table was simulated with the 10 um x 2 um finger only. The reference
amplifier's compensation was not sized again for the larger gate line.

Reruns and CI
-------------

``make study`` runs the full study (1000 pairs, 400 amplifiers, 400 reference samples at
three finger sizes, gate voltage for both fingers, start-up at four corners) and rewrites
study/results. ``make study-short`` is the CI form: the same seeds with 100 pairs, 40
amplifiers and 40 reference samples of the 10 um x 2 um finger, and start-up at ss, -40 C,
2.7 V only, writing only under build/study/short. It takes about 25 s. Both run one ngspice
process at a time, and either fails on any ngspice error or figure that cannot be computed.
