* the sink's own subcircuits; every device sits in a library cell of
* sink4/sink4.cells, written by lib/rebar/netlists.tcl and joined to this
* file by make

* two-stage amplifier: PMOS input pair, NMOS mirror load, Miller capacitor
* from the first stage's output b (top plate) to the output
.subckt sink4_amp inp inm out pbias vdd vss
xinput a b inm inp tail vdd sink4_input
xload a b a a vss sink4_load
xp tail pbias vdd out pbias vdd vdd sink4_amp_p
xn out b vss vss sink4_amp_n
xmiller b out vss sink4_miller
.ends

* the reference amplifier drives the 23 pF gate line, so its second stage
* runs more than three times the current and its Miller capacitor has a
* nulling resistor
.subckt sink4_amp_ref inp inm out pbias vdd vss
xinput a b inm inp tail vdd sink4_input
xload a b a a vss sink4_load
xp tail pbias vdd out pbias vdd vdd sink4_ar_p
xn out b vss vss sink4_ar_n
xnull b zero vss sink4_rnull
xmiller zero out vss sink4_miller_ref
.ends

* VGS/R current reference, about 4 uA a branch, with start-up and enable;
* the weak pull-up lifts kick, whose device beside m2 draws pbias down into
* sense, so the bias resistor bounds the start-up current
.subckt sink4_bias pbias core kick enb vdd vss sense
xn core sense vss pbias core sense vss sink4_bias_n
xr sense vss vss sink4_rbias
xp core pbias vdd pbias pbias vdd vdd sink4_bias_p
xweak kick enb vdd vdd sink4_weak
.ends

.subckt sink4 VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4
* output array, reference finger at its centre
xarray XR D1 D2 D3 D4 VG VSS sink4_array

* IREF = VREF (1 - 4/24) / RSET, RSET 8 units in parallel, RDIV 24 in series
xrset VREF XR VSS sink4_rset
xrdiv VREF VDREF VDREF VSS VSS sink4_rdiv

* reference loop holds XR at VDREF, channel loops hold each drain at XR
xar XR VDREF VG pbias VDD VSS sink4_amp_ref
xa1 XR D1 G1 pbias VDD VSS sink4_amp
xa2 XR D2 G2 pbias VDD VSS sink4_amp
xa3 XR D3 G3 pbias VDD VSS sink4_amp
xa4 XR D4 G4 pbias VDD VSS sink4_amp

* cascodes, six 10 um fingers each
xcascodes OUT1 G1 D1 OUT2 G2 D2 OUT3 G3 D3 OUT4 G4 D4 VSS sink4_cascodes

xbias pbias core kick ENB VDD VSS sense sink4_bias

* start-up kick into the bias's sense node, released once the gate line
* rises, enable inverter, and with EN low the bias core, the start-up, the
* gate line and every cascode gate held at VSS and pbias at VDD
xswitch_n pbias kick sense kick VG VSS core ENB VSS kick ENB VSS ENB EN VSS
+ VG ENB VSS G1 ENB VSS G2 ENB VSS G3 ENB VSS G4 ENB VSS VSS sink4_switch_n
xswitch_p ENB EN VDD pbias EN VDD VDD sink4_switch_p
.ends
