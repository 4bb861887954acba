* starting guesses for the sink's state nets
* ngspice holds these for the first iterations of every operating point and
* then lets them go, so they pick the sink's working state, not its figures.
* Without them, a fresh operating point of the extracted sink in the CI run at
* commit dcac29c landed with pbias 2.3 V below VSS and VG at -7.4 V. Operating
* points of build/spice/sink4.spice at commit 454608e (tt, ss and ff, -40 C
* and 125 C, 2.7 V and 3.6 V, VREF 1.2 V, outputs at 1 V) put pbias 0.74 V to
* 0.91 V below VDD, core at 1.21 V to 1.76 V, VG at 1.40 V to 1.91 V, the
* cascode gates at 1.27 V to 1.44 V and the array's drains near VREF / 6.
.nodeset v(xdut.pbias)={vdd - 0.8} v(xdut.core)=1.5 v(xdut.kick)=0 v(xdut.enb)=0
+ v(xdut.vg)=1.6 v(xdut.g1)=1.35 v(xdut.g2)=1.35 v(xdut.g3)=1.35 v(xdut.g4)=1.35
+ v(xdut.d1)=0.2 v(xdut.d2)=0.2 v(xdut.d3)=0.2 v(xdut.d4)=0.2 v(xdut.xr)=0.2
