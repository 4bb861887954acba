* starting guesses for the sink's state nets
* ngspice holds these for the first iterations of every operating point and
* then lets them go, so they pick the sink's working state, not its figures.
* Without them, a fresh operating point of the extracted sink in the CI run at
* commit dcac29c landed with pbias 2.3 V below VSS and VG at -7.4 V.
* Operating points of build/spice/sink4.spice at commits 454608e and 0862961
* (tt, ss and ff, -40 C and 125 C, 2.7 V and 3.6 V, VREF 1.2 V, outputs at
* 1 V) put pbias 0.74 V to 1.00 V below VDD, core at 1.21 V to 1.76 V, VG at
* 1.40 V to 1.91 V, the cascode gates at 1.27 V to 1.44 V, the array's drains
* near VREF / 6, the amplifier tails at 1.42 V to 1.76 V, their mirror nodes a
* and b at 0.62 V to 0.94 V and the bias sense node at 0.53 V to 0.78 V.
* The amplifier and bias nets give the first Newton step a conducting path
* through every input pair; with the state nets alone each operating point
* of the extracted sink at commit 0862961 fell back on gmin stepping, 15 s
* against 2 s at tt, 125 C. The bias nets, pbias and the tails sit toward
* their cold ends, because with mid-range guesses the first operating point
* at -40 C and 3.6 V still fell back on gmin stepping (study/first_op.tcl
* gives the count for every corner point). An operating point that starts
* this close stops within ngspice's default reltol of 1e-3, and the supply
* bench at tt then read line_pct 0.073 % against 0.002 % (CI run at commit
* 8e4b648), so every deck that includes these guesses sets reltol=1e-4,
* which costs about 10 % more CPU time.
.nodeset v(xdut.pbias)={vdd - 0.95} v(xdut.core)=1.65 v(xdut.kick)=0 v(xdut.enb)=0
+ v(xdut.vg)=1.6 v(xdut.g1)=1.35 v(xdut.g2)=1.35 v(xdut.g3)=1.35 v(xdut.g4)=1.35
+ v(xdut.d1)=0.2 v(xdut.d2)=0.2 v(xdut.d3)=0.2 v(xdut.d4)=0.2 v(xdut.xr)=0.2
+ v(xdut.vdref)=0.2 v(xdut.sense)=0.72
+ v(xdut.xar.tail)=1.65 v(xdut.xar.a)=0.88 v(xdut.xar.b)=0.75 v(xdut.xar.zero)=0.75
+ v(xdut.xa1.tail)=1.65 v(xdut.xa1.a)=0.88 v(xdut.xa1.b)=0.77
+ v(xdut.xa2.tail)=1.65 v(xdut.xa2.a)=0.88 v(xdut.xa2.b)=0.77
+ v(xdut.xa3.tail)=1.65 v(xdut.xa3.a)=0.88 v(xdut.xa3.b)=0.77
+ v(xdut.xa4.tail)=1.65 v(xdut.xa4.a)=0.88 v(xdut.xa4.b)=0.77
