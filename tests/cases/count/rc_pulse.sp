* transient count: RC divider and a pulse train whose period each point sets
V1 a 0 DC 1
R1 a b 1k
C1 b 0 1n
V2 c 0 PULSE(0 0 0 1p 1p 9p 1)
R2 c d 1k
C2 d 0 1f
.end
