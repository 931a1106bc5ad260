.subckt imacal_switches avdd avss vrefp vrefn vcm vg vo ph1 ph2 b0 b1 b2 b3 b4 b5 b6 b7

* BREAK-BEFORE-MAKE ON AVDD
* Each phase is enabled only while the other phase is not asked for and its top-plate copy is low.
* With DVDD absent both shifted phases can come up high. Gated by the top-plate copies alone, the two
* NORs then ran as one ring oscillator while AVDD rose, its tops both high for tens of ns each turn;
* gated by the other phase too, neither is enabled.
xinv1 ph1n ph1 avdd avss imacal_switches_inverter
xinv2 ph2n ph2 avdd avss imacal_switches_inverter
xnor1 p1 ph1n ph2 p2top avdd avss imacal_switches_nor3
xnor2 p2 ph2n ph1 p1top avdd avss imacal_switches_nor3

* bottom-plate phases
xbot1a p1botn p1 avdd avss imacal_switches_driver
xbot1b p1bot p1botn avdd avss imacal_switches_driver
xbot2a p2botn p2 avdd avss imacal_switches_driver
xbot2b p2bot p2botn avdd avss imacal_switches_driver

* top-plate phases, two slow stages after the bottom ones
* Drivers, not the slow stages, take the drawn top-plate lines (about 120 fF of wire each): driven by a delay
* stage, p2top's edge reached the eight units over 20 ns at ss_hot and they joined VO one after another.
xtop1a p1delay p1bot avdd avss imacal_switches_delay
xtop1b p1slow p1delay avdd avss imacal_switches_delay
xtop1c p1topn p1slow avdd avss imacal_switches_driver
xtop1d p1top p1topn avdd avss imacal_switches_driver
xtop2a p2delay p2bot avdd avss imacal_switches_delay
xtop2b p2slow p2delay avdd avss imacal_switches_delay
xtop2c p2topn p2slow avdd avss imacal_switches_driver
xtop2d p2top p2topn avdd avss imacal_switches_driver

* UNITS
xunit0 avdd avss vrefp vrefn vcm vg vo b0 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit1 avdd avss vrefp vrefn vcm vg vo b1 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit2 avdd avss vrefp vrefn vcm vg vo b2 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit3 avdd avss vrefp vrefn vcm vg vo b3 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit4 avdd avss vrefp vrefn vcm vg vo b4 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit5 avdd avss vrefp vrefn vcm vg vo b5 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit6 avdd avss vrefp vrefn vcm vg vo b6 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit
xunit7 avdd avss vrefp vrefn vcm vg vo b7 p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn imacal_switches_unit

* FEEDBACK CAPACITOR
xcf vo vg cap_cmim w=73.03u l=73.03u ; 8 pF, a = CF/sum(Cu) = 4
.ends imacal_switches

.subckt imacal_switches_unit avdd avss vrefp vrefn vcm vg vo bit p1top p1topn p2top p2topn p1bot p1botn p2bot p2botn
xcu top bottom cap_cmim w=12.91u l=12.91u ; 250 fF unit, sigma(dC/C) about 0.08 %

* bit gated with the top-plate phase 1
xnand pgate p1top bit avdd avss imacal_switches_nand
xnor ngate p1topn bit avdd avss imacal_switches_nor

* top plate to the references in phase 1
xrefp top pgate vrefp avdd sg13_hv_pmos w=2u l=0.45u ; 3 kOhm, settles 250 fF in 98 ns a hundred times over
xrefn top ngate vrefn avss sg13_hv_nmos w=1u l=0.45u ; 2 kOhm at 3 V of gate drive

* top plate to VO in phase 2
xoutn top p2top vo avss sg13_hv_nmos w=2u l=0.45u ; with xoutp about 1 kOhm over 0.3 to 2.7 V
xoutp top p2topn vo avdd sg13_hv_pmos w=4u l=0.45u ; twice xoutn for the lower hole mobility

* bottom plate to VCM in phase 1, half-size dummies
xcmn bottom p1bot vcm avss sg13_hv_nmos w=1u l=0.45u ; small to keep the injected charge low
xcmp bottom p1botn vcm avdd sg13_hv_pmos w=1u l=0.45u ; equal area, its charge opposes the NMOS charge
xcmdn bottom p1botn bottom avss sg13_hv_nmos w=0.5u l=0.45u ; dummy takes back half of xcmn charge
xcmdp bottom p1bot bottom avdd sg13_hv_pmos w=0.5u l=0.45u ; dummy takes back half of xcmp charge

* bottom plate to VG in phase 2, half-size dummies
xvgn bottom p2bot vg avss sg13_hv_nmos w=1u l=0.45u ; same as xcmn
xvgp bottom p2botn vg avdd sg13_hv_pmos w=1u l=0.45u ; same as xcmp
xvgdn bottom p2botn bottom avss sg13_hv_nmos w=0.5u l=0.45u ; dummy of xvgn
xvgdp bottom p2bot bottom avdd sg13_hv_pmos w=0.5u l=0.45u ; dummy of xvgp
.ends imacal_switches_unit

.subckt imacal_switches_inverter out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=1u l=0.45u ; logic gate, twice the NMOS width
xn out in avss avss sg13_hv_nmos w=0.5u l=0.45u ; logic gate, minimum analog length
.ends imacal_switches_inverter

.subckt imacal_switches_driver out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=4u l=0.45u ; drives eight switches and their dummies in about 1 ns
xn out in avss avss sg13_hv_nmos w=2u l=0.45u ; half of xp for equal edges
.ends imacal_switches_driver

.subckt imacal_switches_delay out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=1u l=3u ; long channel, at least 1 ns a stage at ff_cold
xn out in avss avss sg13_hv_nmos w=0.5u l=3u ; long channel, same delay as xp
.ends imacal_switches_delay

.subckt imacal_switches_nor out a b avdd avss
xpa mid a avdd avdd sg13_hv_pmos w=2u l=0.45u ; two in series, so twice the inverter width
xpb out b mid avdd sg13_hv_pmos w=2u l=0.45u ; same as xpa
xna out a avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
xnb out b avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
.ends imacal_switches_nor

.subckt imacal_switches_nor3 out a b c avdd avss
xpa mid a avdd avdd sg13_hv_pmos w=3u l=0.45u ; three in series, so three times the inverter width
xpb low b mid avdd sg13_hv_pmos w=3u l=0.45u ; same as xpa
xpc out c low avdd sg13_hv_pmos w=3u l=0.45u ; same as xpa
xna out a avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
xnb out b avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
xnc out c avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
.ends imacal_switches_nor3

.subckt imacal_switches_nand out a b avdd avss
xpa out a avdd avdd sg13_hv_pmos w=1u l=0.45u ; parallel pull-up, inverter width
xpb out b avdd avdd sg13_hv_pmos w=1u l=0.45u ; parallel pull-up, inverter width
xna out a mid avss sg13_hv_nmos w=1u l=0.45u ; two in series, so twice the inverter width
xnb mid b avss avss sg13_hv_nmos w=1u l=0.45u ; same as xna
.ends imacal_switches_nand
