good measure
v1 a 0 pulse(0 1 1u 1n 1n 1u 4u)
r1 a 0 1k
.control
tran 10n 3u
meas tran t1 when v(a)=0.5 rise=1
echo "result t1 $&t1"
.endc
.end
