two-pole return ratio, a0 1000, poles 1 khz and 1 mhz
vin in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a n1 1k
c1 n1 0 159.1549n
e2 b 0 n1 0 1
r2 b n2 1k
c2 n2 0 159.1549p
.control
set num_threads=1
ac dec 50 10 100meg
let loopgain = v(n2)
write twopole.raw loopgain
.endc
.end
