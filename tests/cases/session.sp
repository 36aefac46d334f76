session
v1 a 0 pulse(0 1 1u 1n 1n 1u 4u)
r1 a 0 1k
.end
