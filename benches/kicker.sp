* kicker: 1 pf cap_cmim held at 0 v, then joined to vref by an sg13_hv transmission gate
.subckt kicker vref kick kickb dis vdda vssa
xck nk vssa cap_cmim w=25.8u l=25.8u
xtgn vref kick nk vssa sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4e-12 ad=1.7e-12 ps=14u pd=7u
xtgp vref kickb nk vdda sg13_hv_pmos w=20u l=0.45u ng=4 as=3.4e-12 ad=3.4e-12 ps=28u pd=28u
* discharge switch on its own gate, open before the transmission gate closes
xdis nk dis vssa vssa sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
.ends kicker
