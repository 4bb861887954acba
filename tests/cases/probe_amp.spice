* loop probe fixture: follower of a level-1 PMOS pair with two fingers a
* side, 100 kohm loads and a 1 mS second stage; poles at 1 kHz and 2 MHz
.model pfix pmos level=1 vto=-0.5 kp=100u lambda=0
.subckt fixture VDD VSS IN OUT
itail VDD tail 20u
m1a a OUT tail VDD pfix w=10u l=1u
m1b a OUT tail VDD pfix w=10u l=1u
m2a b IN tail VDD pfix w=10u l=1u
m2b b IN tail VDD pfix w=10u l=1u
ra a VSS 100k
rb b VSS 100k
cb b VSS 1.5915n
vmid mid VSS 1
gout OUT VSS b mid 1m
r2 OUT mid 100k
c2 OUT VSS 0.79577p
.ends
