* starting guesses for the sink with EN low, where the switches hold pbias and
* ENB at VDD and the bias core, kick, VG and G1 to G4 at VSS
.nodeset v(xdut.pbias)={vdd} v(xdut.enb)={vdd} v(xdut.core)=0 v(xdut.kick)=0
+ v(xdut.vg)=0 v(xdut.g1)=0 v(xdut.g2)=0 v(xdut.g3)=0 v(xdut.g4)=0
+ v(xdut.xr)=1.2 v(xdut.vdref)=0.2 v(xdut.sense)=0

* With pbias at VDD every amplifier's tail is off, and with VG and G1 to G4 at
* VSS so are the array and the cascodes. The amplifier tails, their mirror nets
* and the array's drains then carry only femtoamperes, and Newton steps on the
* extracted sink at 27 C and at -40 C wander in them from any guess. They are
* held for the operating point near the levels that gmin stepping finds for
* them on the schematic at tt, and released when the transient starts. Held at
* VSS instead, they stay there through the 20 us before EN rises, and the EN
* step then settles sooner than from the EN-low operating point.
.ic v(xdut.xar.tail)=1.1 v(xdut.xar.a)=0.08 v(xdut.xar.b)=0.005 v(xdut.xar.zero)=0.005
+ v(xdut.xa1.tail)=1 v(xdut.xa1.a)=0.08 v(xdut.xa1.b)=0.005
+ v(xdut.xa2.tail)=1 v(xdut.xa2.a)=0.08 v(xdut.xa2.b)=0.005
+ v(xdut.xa3.tail)=1 v(xdut.xa3.a)=0.08 v(xdut.xa3.b)=0.005
+ v(xdut.xa4.tail)=1 v(xdut.xa4.a)=0.08 v(xdut.xa4.b)=0.005
+ v(xdut.d1)=0.015 v(xdut.d2)=0.015 v(xdut.d3)=0.015 v(xdut.d4)=0.015
