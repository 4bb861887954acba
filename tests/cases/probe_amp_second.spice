* loop probe fixture with a second route: the non-inverting input ref is
* IN + 0.5 (OUT - IN), so half of the output comes back there; fingers on
* separate pieces of OUT and ref, as an RC extraction writes them
.model pfix pmos level=1 vto=-0.5 kp=100u lambda=0
.subckt fixture VDD VSS IN OUT
itail VDD tail 20u
m3 a OUT__1 tail__2 VDD pfix w=10u l=1u
m7 a OUT__2 tail VDD pfix w=10u l=1u
m1 b ref__1 tail__2 VDD pfix w=10u l=1u
m2 b ref__2 tail VDD pfix w=10u l=1u
rpiece1 OUT OUT__1 1
rpiece2 OUT__1 OUT__2 1
rpiece3 tail tail__2 1
rpiece4 ref ref__1 1
rpiece5 ref__1 ref__2 1
eref ref IN OUT IN 0.5
ra a VSS 100k
rb b VSS 100k
cb b VSS 1.5915n
vmid mid VSS 1
gout OUT VSS b mid 1m
r2 OUT mid 100k
c2 OUT VSS 0.79577p
.ends
