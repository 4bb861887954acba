* the sink's own circuits; the library cells it places are written by
* lib/rebar/netlists.tcl from sink4/sink4.cells and joined to this file by make

* two-stage amplifier: PMOS input pair, NMOS mirror load, Miller capacitor
.subckt sink4_amp inp inm out pbias vdd vss
xtail tail pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
xinput a b inm inp tail vdd sink4_input
xload a b a a vss sink4_load
xsecond out b vss vss sg13_hv_nmos w=20u l=4u ng=1 m=1
xsource out pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=1 m=1
xmiller b out cap_cmim w=14u l=14u m=8
.ends

* the reference amplifier drives the 23 pF gate line, so its second stage
* runs four times the current and its Miller capacitor has a nulling resistor
.subckt sink4_amp_ref inp inm out pbias vdd vss
xtail tail pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
xinput a b inm inp tail vdd sink4_input
xload a b a a vss sink4_load
xsecond out b vss vss sg13_hv_nmos w=20u l=4u ng=1 m=4
xsource out pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=1 m=4
xnull b zero vss rppd w=0.5u l=126u m=1
xmiller zero out cap_cmim w=14u l=14u m=12
.ends

* VGS/R current reference, about 4 uA a branch, with start-up and enable
.subckt sink4_bias pbias en enb vdd vss
xm1 core sense vss vss sg13_hv_nmos w=10u l=4u ng=1 m=1
xm2 pbias core sense vss sg13_hv_nmos w=10u l=4u ng=1 m=1
xr sense vss vss sink4_rbias
xm3 core pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1
xm4 pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1

* start-up: a weak pull-up on kick pulls pbias down until the core conducts
xs1 kick enb vdd vdd sg13_hv_pmos w=0.5u l=100u ng=1 m=1
xs2 kick core vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
xs3 pbias kick vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1

* disabled: mirror off, core and start-up held down
xoff_pbias pbias en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xoff_core core enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_kick kick enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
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
xc1 OUT1 G1 D1 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=6
xc2 OUT2 G2 D2 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=6
xc3 OUT3 G3 D3 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=6
xc4 OUT4 G4 D4 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=6

xbias pbias EN ENB VDD VSS sink4_bias

* enable: EN low pulls the gate line and every cascode gate to VSS
xinv_p ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xinv_n ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_vg VG ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xoff_g1 G1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_g2 G2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_g3 G3 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xoff_g4 G4 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
