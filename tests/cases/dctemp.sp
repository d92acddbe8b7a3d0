resistor drift over temperature, 50 and 20 ppm/c at 1.2 v
ia 0 a 1.2m
ra a 0 1k tc1=50u
ib 0 b 1.2m
rb b 0 1k tc1=20u tc2=-0.1u
.control
set num_threads=1
dc temp 0 110 5
write dc_up.raw v(a) v(b)
dc temp 110 0 -5
write dc_down.raw v(a) v(b)
.endc
.end
