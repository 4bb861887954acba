* the RC fixture with one finger of the sensing side lost
.model pfix pmos level=1 vto=-0.5 kp=100u lambda=0
.subckt fixture VDD VSS IN OUT
itail VDD tail 20u
m3 a OUT__1 tail VDD pfix w=20u l=1u
m1 b IN tail VDD pfix w=10u l=1u
m2 b IN tail VDD pfix w=10u l=1u
rpiece1 OUT OUT__1 1
ra a VSS 100k
rb b VSS 100k
cb b VSS 1.5915n
vmid mid VSS 1
gout OUT VSS b mid 1m
r2 OUT mid 100k
c2 OUT VSS 0.79577p
.ends
