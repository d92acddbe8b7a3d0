* trabrok_startup
.subckt trabrok_startup out1 vref vb c1 vcas pbias run en vdda vssa

* sense: ns starts at vssa and rises once the ptat copy outruns the trickle
* copy: the ptat leg's own device and degeneration, 5 ua at the working point
xms ns pbias s5 s5 sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xrs5a vdda s5m vssa rppd w=1u l=110u
xrs5b s5m s5 vssa rppd w=1u l=110u
* trickle: about 0.9 ua, so the release comes near a fifth of the working current
xmt1 ns en vssa vssa sg13_hv_nmos w=0.3u l=100u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
* hysteresis: once released, a small pull-up snaps ns to vdda
xmhy ns nsb vdda vdda sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
* ns held low through fast supply ramps
xcns ns vssa cap_cmim w=14u l=14u
* held low while disabled, so an enable edge starts from the engaged state
xmeni enl en vssa vssa sg13_hv_nmos w=0.3u l=0.5u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
xmenp enl en vdda vdda sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.2e-12 ad=0.2e-12 ps=1.9u pd=1.9u
xmoff ns enl vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* saturation detector: the core has a second stable state with vref near vdda,
* where the cascodes run out of headroom and q1 saturates; it restarts the core
xmsat nsat c1 vb vb sg13_hv_pmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmst1 nsat en nst vssa sg13_hv_nmos w=0.15u l=100u ng=1 as=0.05e-12 ad=0.05e-12 ps=1u pd=1u
xmst2 nst en vssa vssa sg13_hv_nmos w=0.15u l=100u ng=1 as=0.05e-12 ad=0.05e-12 ps=1u pd=1u
xmsrs ns nsat vssa vssa sg13_hv_nmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* two inverters square up the release
xmi1p nsb ns vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmi1n nsb ns vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmi2p rn nsb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmi2n rn nsb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* run follows the release by a few us: the fast sink fingers and the small cc
* wait until the low-power loop holds vref, else 300 ua pulls it down first
xmdp nd nsb vdda vdda sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
xmdn nd nsb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xcd nd vssa cap_cmim w=14u l=14u
xmd1p ndb nd vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmd1n ndb nd vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmd2p run ndb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmd2n run ndb vssa vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* until the release: hold the second stage off and lift vref
* the pull-up is wide: during a 1 us supply ramp it must outrun the miller capacitors
xmpu out1 rn vdda vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.4e-12 ps=28u pd=14u

* injector, gated by the release: (vdda - vsg) / r, 37 to 67 ua over the
* corners with vref at 0.6 v (+-28%), above divider and sink at the release
* point; a bare pmos gave 43 to 106 ua and lifted vref to 1.34 v at ff, 0 c, 3.6 v
* enable switch: off while disabled, when vref is pulled to vssa; 0.15 v at 50 ua
xminje na enl vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
* 120 squares, about 31 kohm at tt: 51 ua at tt with vref at 0.6 v
xrinj na ninj vssa rppd w=1u l=120u
* w 4u l 1u: vsg about 1.55 v, so on a supply ramp it conducts only once vdda
* has passed that (w 10u l 0.5u, vsg near 1 v, lifted vref 37 mv higher at ff,
* 0 c, 3.6 v for the same current); bulk on its source, no body effect
xminj vref rn ninj ninj sg13_hv_pmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u

* release kick: from the release until run, out1 is pulled down from vdda until
* a replica of the common source conducts, so the common source takes over
* before divider and sink drain vref; the pull-up leaves out1 at vdda, and the
* core alone slews it at about 0.6 v/us in low power, which let vref collapse
* to 0.6 v after the release at ss, 0 c once the injector was defined
* replica: w 4u l 0.5u against the common source's 70u/1u, so it trips at
* a small common-source current, below what divider and sink draw; at l 1u
* (the common source's own density) the kick ran longer and vref peaked at
* 1.238 v at ff, 0 c, 3.6 v against 1.202 v
xmkr nkr out1 vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
* the trickle's device, on only until run: no current once started
xmkt nkr ndb vssa vssa sg13_hv_nmos w=0.3u l=100u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
* stop, then the window: released (rn) and run not yet high (ndb)
xmks out1 nkr nk1 vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmkw1 nk1 rn nk2 vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmkw2 nk2 ndb nk3 vssa sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
* limit: 14 to 32 ua over the corners (21 ua at ss, 0 c, 3.0 v)
xmkl nk3 en vssa vssa sg13_hv_nmos w=1u l=10u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* arming: no release while the injector is starved, below 2.0 to 2.6 v of vdda
* over the corners, where the loop cannot hold vref: a release there let vref
* run towards vdda (1.85 v on the 100 us supply ramp at ss, 110 c) until the
* saturation detector caught it; ka is high once the injector's resistor drops
* more than a vth against the leak, and is held high while released
xmka ka ninj na vdda sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
* leak: the trickle's device, engaged only
xmkc ka nsb vssa vssa sg13_hv_nmos w=0.3u l=100u ng=1 as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
xmkh ka nsb vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
* squares ka up
xmkip kab ka vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmkin kab ka vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
* holds ns low while not armed, as xmoff does while disabled
xmkf ns kab vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* cascode gate: until the release, charge vcas's bypass at about 10 v/us, so
* that the collectors are above vb before the injector lifts it; the core's
* trickle alone took 6 us, and q1 and q2 saturated on the way
xmvc vcas rn nvc vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmvce nvc enl vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
* while the core is off, the charge stops one vsg of xmvl above vb, and the
* collectors, which carry no current yet, stay 0.06 v or more above vb;
* unbounded, vcas reached 2.9 v and the collectors 2 v with the emitters near
* vssa (vce up to 1.9 v at 3.6 v). Small, since its gate stays on vb:
* w 6u l 2u took 1.4 deg of the fast loop's phase margin
xmvl nvl vb vcas vcas sg13_hv_pmos w=1.5u l=0.5u ng=1 as=0.51e-12 ad=0.51e-12 ps=3.7u pd=3.7u
xmvls nvl nh vssa vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
* once the core conducts, shortly before the release, the charge runs on
* into a copy of trabrok_cbias's diode stack, so that vcas is at its working
* value when out1 is freed. Left below it, vcas rose after the release, c2
* followed, its 3 pf drew current out of out1 through the cascode, and vref
* peaked at 1.247 v at ss, 110 c, 3.0 v
xmr1 vcas vcas nr1 vssa sg13_hv_nmos w=20u l=0.5u ng=4 as=4.25e-12 ad=3.4e-12 ps=28u pd=25u
xmr2 nr1 nr1 nr2 vssa sg13_hv_nmos w=1u l=4u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmrs nr2 nsb vssa vssa sg13_hv_nmos w=10u l=0.5u ng=2 as=2.55e-12 ad=1.7e-12 ps=16u pd=10.7u
* early sense: nh falls once ns passes about a vth, ahead of the release
xmhp nh ns vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xmhn nh ns vssa vssa sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

xw ns nsb nh rn nd run vssa trabrok_startup_wires
.ends trabrok_startup
