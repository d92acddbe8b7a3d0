double injection on a loop loaded at both sides of the break
* inverting two-pole amplifier, 1000, 1 khz and 1 mhz
e1 a1 0 0 x 1000
r1 a1 n1 1k
c1 n1 0 159.1549n
e2 b1 0 n1 0 1
r2 b1 n2 1k
c2 n2 0 159.1549p
e3 b2 0 n2 0 1
* driving side 1k into 3k, load side 1k
ro b2 y 1k
rl2 y 0 3k
vinj x y dc 0 ac 1
iinj 0 x dc 0 ac 0
rl x 0 1k
.control
set num_threads=1
ac dec 50 10 100meg
write tian_v.raw v(x) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 100meg
write tian_i.raw v(x) i(vinj)
.endc
.end
