* trabrok_startup
.subckt trabrok_startup out1 vref pbias run en vdda vssa

* sense: ns starts at vssa and rises once the ptat copy outruns the trickle
* trickle: two long narrow devices in series, about 0.35 ua
xmt1 ns en nt vssa sg13_hv_nmos w=0.15u l=100u ng=1 as=0.05e-12 ad=0.05e-12 ps=1u pd=1u
xmt2 nt en vssa vssa sg13_hv_nmos w=0.15u l=100u ng=1 as=0.05e-12 ad=0.05e-12 ps=1u pd=1u
xms ns pbias vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
* ns held low through fast supply ramps
xcns ns vssa cap_cmim w=14u l=14u
xmoff ns en vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* two inverters square up the release
xmi1p nsb ns vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmi1n nsb ns vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmi2p run nsb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmi2n run nsb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* while run is low: hold the second stage off and lift vref
* the pull-up is wide: during a 1 us supply ramp it must outrun the miller capacitors
xmpu out1 run vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.4e-12 ps=28u pd=14u
* injector: about 50 ua, above divider, sink and core at the release point
xminj vref run vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

xw ns nsb run vssa trabrok_startup_wires
.ends trabrok_startup
