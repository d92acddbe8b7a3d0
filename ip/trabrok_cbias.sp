* trabrok_cbias
.subckt trabrok_cbias vcas pbias vdda vssa

* copy of the ptat leg: xmp4's device and degeneration, about 4.6 ua at tt;
* with the core off the core's trickle alone still lifts vcas
xmp5 vcas pbias s5 s5 sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xrd5a vdda s5m vssa rppd w=1u l=110u
xrd5b s5m s5 vssa rppd w=1u l=110u

* upper diode at the cascodes' current density and body bias, so that the
* collectors c1 and c2 sit at nd; the lower one in strong inversion, near its
* zero-tc point, sets them 1.19 to 1.37 v over corners, 0.15 v or more above
* vb, and vce stays under 1.1 v
xmd1 vcas vcas nd vssa sg13_hv_nmos w=20u l=0.5u ng=4 as=4.25e-12 ad=3.4e-12 ps=28u pd=25u
xmd2 nd nd vssa vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* bypass: a kick swings c2, and through the cascodes' gate capacitance
* vcas; 2 pf let it dip 1.3 mv and recover over the stack's 100 ns, which
* kept vref about 1 mv off for as long (an ideal vcas took the fast kick at
* ss_cold from 105 to 69 ns); 4 pf holds the dip near 0.4 mv
xcb vcas vssa cap_cmim w=51.6u l=51.6u

xw vcas nd s5 vssa trabrok_cbias_wires
.ends trabrok_cbias
