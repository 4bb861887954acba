* the fixture with a 1 uS second stage, so its loop gain never reaches 0 dB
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
gout OUT VSS b mid 1u
r2 OUT mid 100k
c2 OUT VSS 0.79577p
.ends
