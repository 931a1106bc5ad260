.subckt imacal_filter avdd avss vcm vo vf ph1 ph2 filter_h ib_filter

* BIAS
xbias avdd avss ib_filter iba1 ibb1 iba2 ibb2 ibf imacal_filter_bias

* AMPLIFIERS
* Low-Q biquad (Q 0.541): va1 and vb1. High-Q biquad (Q 1.307): va2 and vf.
xampa1 avdd avss vcm vga1 va1 iba1 imacal_filter_ota
xampb1 avdd avss vcm vgb1 vb1 ibb1 imacal_filter_ota
xampa2 avdd avss vcm vga2 va2 iba2 imacal_filter_ota
xampb2 avdd avss vcm vgb2 vf ibb2 imacal_filter_ota
* vf drives the mux and carries no switched capacitor: the follower's copy, vcopy, carries the capacitor
* that samples the filter's output.
xfollower avdd avss vf vcopy vcopy ibf imacal_filter_ota

* CAPACITORS, SWITCHES AND PHASES
xnetwork avdd avss vcm vo ph1 ph2 filter_h vga1 va1 vgb1 vb1 vga2 va2 vgb2 vf vcopy imacal_filter_network
.ends imacal_filter

.subckt imacal_filter_bias avdd avss ib_filter iba1 ibb1 iba2 ibb2 ibf
* Each amplifier takes an ib equal to ib_filter (2.5 uA slow, 7.5 uA fast at tt), sunk out of it. ib_filter is
* zero when the filter is off, so every amplifier is off too.
xmdiode ib_filter ib_filter avdd avdd sg13_hv_pmos w=10u l=4u ; quarter of the buffer's PMOS unit at a quarter of its current
xmcopy nbias ib_filter avdd avdd sg13_hv_pmos w=10u l=4u ; one copy into the NMOS diode
xmndiode nbias nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; quarter of the buffer's NMOS unit
xmsinka1 iba1 nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; 1:1, ib of the first integrator
xmsinkb1 ibb1 nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; 1:1, ib of the second integrator
xmsinka2 iba2 nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; 1:1, ib of the third integrator
xmsinkb2 ibb2 nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; 1:1, ib of the output integrator
xmsinkf ibf nbias avss avss sg13_hv_nmos w=8u l=4u ng=2 ; 1:1, ib of the follower
.ends imacal_filter_bias

.subckt imacal_filter_network avdd avss vcm vo ph1 ph2 filter_h vga1 va1 vgb1 vb1 vga2 va2 vgb2 vf vcopy
* Every branch samples its source in phase 2, when that source is quiet or settles last, except the input,
* which samples VO in phase 1 while the DAC holds it. Integrators move as follows: va1 in phase 2, vb1 in both
* phases, va2 in both phases, vf in phase 1 only.

* BREAK-BEFORE-MAKE ON AVDD, GATED BY FILTER_H
* As in the switch array, each phase is enabled only while the other phase's top-plate copy is low. With
* filter_h low every phase is low and every switch open, so VO sees only the input switch's off-state load.
xinvfilter filterl filter_h avdd avss imacal_filter_inverter
xinv1 ph1n ph1 avdd avss imacal_filter_inverter
xinv2 ph2n ph2 avdd avss imacal_filter_inverter
xnor1 p1 ph1n p2top filterl avdd avss imacal_filter_nor3
xnor2 p2 ph2n p1top filterl avdd avss imacal_filter_nor3

* bottom-plate phases
xbot1a p1botn p1 avdd avss imacal_filter_driver
xbot1b p1bot p1botn avdd avss imacal_filter_driver
xbot2a p2botn p2 avdd avss imacal_filter_driver
xbot2b p2bot p2botn avdd avss imacal_filter_driver

* top-plate phases, two slow stages after the bottom ones
xtop1a p1delay p1bot avdd avss imacal_filter_delay
xtop1b p1slow p1delay avdd avss imacal_filter_delay
xtop1c p1topn p1slow avdd avss imacal_filter_driver
xtop1d p1top p1topn avdd avss imacal_filter_driver
xtop2a p2delay p2bot avdd avss imacal_filter_delay
xtop2b p2slow p2delay avdd avss imacal_filter_delay
xtop2c p2topn p2slow avdd avss imacal_filter_driver
xtop2d p2top p2topn avdd avss imacal_filter_driver

* INTEGRATING CAPACITORS
* Set for pole radii 0.9557 and 0.9814 at angles 0.0188 and 0.0454 rad (fc = fs/128, matched z), with the
* unit of 252.07 fF that the model gives 12.91 um (its edges included). The kit's cmim is at most 8 pF, so
* each is built of equal squares. PLUS on the output, as CF in the switch array.
xca1a va1 vga1 cap_cmim w=64.89u l=64.89u ; CA1 = 18.98 pF in three, sets the low-Q pair's angle with CB1
xca1b va1 vga1 cap_cmim w=64.89u l=64.89u ; second third of CA1
xca1c va1 vga1 cap_cmim w=64.89u l=64.89u ; last third of CA1
xcb1a vb1 vgb1 cap_cmim w=59.44u l=59.44u ; CB1 = 10.62 pF in two, CB1/(CB1 + CD1) = 0.9557^2
xcb1b vb1 vgb1 cap_cmim w=59.44u l=59.44u ; second half of CB1
xca2a va2 vga2 cap_cmim w=66.20u l=66.20u ; CA2 = 13.17 pF in two, CA2/(CA2 + CD2) = 0.9814^2
xca2b va2 vga2 cap_cmim w=66.20u l=66.20u ; second half of CA2
xcb2a vf vgb2 cap_cmim w=72.34u l=72.34u ; CB2 = 15.72 pF in two, sets the high-Q pair's angle with CA2
xcb2b vf vgb2 cap_cmim w=72.34u l=72.34u ; second half of CB2

* SWITCHED CAPACITORS
* Units of the switch array, PLUS on the signal side (top), MINUS on the VCM and virtual-ground side
* (bottom). CIN1 and CFB1, and CIN2 and CFB2, are equal, so each biquad's DC gain is one by ratio.
xcin1a tin sa1 cap_cmim w=12.91u l=12.91u ; CIN1, two units (kT/C), samples VO in phase 1 into A1 in phase 2
xcin1b tin sa1 cap_cmim w=12.91u l=12.91u ; second unit of CIN1
xcfb1a tb1 sa1 cap_cmim w=12.91u l=12.91u ; CFB1, two units, vb1 into A1 in phase 2 (inverting)
xcfb1b tb1 sa1 cap_cmim w=12.91u l=12.91u ; second unit of CFB1
xcd1a tb1 sb1d cap_cmim w=12.91u l=12.91u ; CD1, four units, damps B1 in phase 2: its kT/C is shaped away from DC
xcd1b tb1 sb1d cap_cmim w=12.91u l=12.91u ; second unit of CD1
xcd1c tb1 sb1d cap_cmim w=12.91u l=12.91u ; third unit of CD1
xcd1d tb1 sb1d cap_cmim w=12.91u l=12.91u ; fourth unit of CD1
xc21a ta1 sb1 cap_cmim w=12.91u l=12.91u ; C21, four units, va1 in phase 2 into B1 in phase 1; equal to CD1, so va1 swings as VO
xc21b ta1 sb1 cap_cmim w=12.91u l=12.91u ; second unit of C21
xc21c ta1 sb1 cap_cmim w=12.91u l=12.91u ; third unit of C21
xc21d ta1 sb1 cap_cmim w=12.91u l=12.91u ; fourth unit of C21
xcin2a tb1 sa2n cap_cmim w=12.91u l=12.91u ; CIN2, two units, vb1 in phase 2 into A2 in phase 1
xcin2b tb1 sa2n cap_cmim w=12.91u l=12.91u ; second unit of CIN2
xcfb2a tf sa2 cap_cmim w=12.91u l=12.91u ; CFB2, two units, vcopy into A2 in phase 2 (inverting)
xcfb2b tf sa2 cap_cmim w=12.91u l=12.91u ; second unit of CFB2
xcd2a ta2 sa2 cap_cmim w=12.91u l=12.91u ; CD2, two units, damps A2 in phase 2, so vf moves once a frame
xcd2b ta2 sa2 cap_cmim w=12.91u l=12.91u ; second unit of CD2
xc22a ta2 sb2 cap_cmim w=12.91u l=12.91u ; C22, four units, va2 in phase 2 into B2 in phase 1; four for B2's kT/C
xc22b ta2 sb2 cap_cmim w=12.91u l=12.91u ; second unit of C22
xc22c ta2 sb2 cap_cmim w=12.91u l=12.91u ; third unit of C22
xc22d ta2 sb2 cap_cmim w=12.91u l=12.91u ; fourth unit of C22

* TOP-PLATE SWITCHES
* Capacitors that sample the same node in the same phase share their top plate and its two switches.
xtinvo tin vo p1top p1topn avdd avss imacal_filter_gate ; CIN1 to VO in phase 1
xtincm tin vcm p2top p2topn avdd avss imacal_filter_gate ; CIN1 to VCM in phase 2
xtb1 tb1 vb1 p2top p2topn avdd avss imacal_filter_gate_wide ; 2 pF of tops to vb1 in phase 2
xtb1cm tb1 vcm p1top p1topn avdd avss imacal_filter_gate_wide ; same tops to VCM in phase 1
xta1 ta1 va1 p2top p2topn avdd avss imacal_filter_gate ; C21 to va1 in phase 2
xta1cm ta1 vcm p1top p1topn avdd avss imacal_filter_gate ; C21 to VCM in phase 1
xta2 ta2 va2 p2top p2topn avdd avss imacal_filter_gate ; C22 and CD2 to va2 in phase 2
xta2cm ta2 vcm p1top p1topn avdd avss imacal_filter_gate ; same tops to VCM in phase 1
xtf tf vcopy p2top p2topn avdd avss imacal_filter_gate ; CFB2 to vcopy in phase 2
xtfcm tf vcm p1top p1topn avdd avss imacal_filter_gate ; CFB2 to VCM in phase 1

* BOTTOM-PLATE SWITCHES
xsa1cm sa1 vcm p1bot p1botn avdd avss imacal_filter_bottom ; CIN1 and CFB1 to VCM in phase 1
xsa1vg sa1 vga1 p2bot p2botn avdd avss imacal_filter_bottom ; CIN1 and CFB1 to A1 in phase 2
xsb1dcm sb1d vcm p1bot p1botn avdd avss imacal_filter_bottom ; CD1 to VCM in phase 1
xsb1dvg sb1d vgb1 p2bot p2botn avdd avss imacal_filter_bottom ; CD1 to B1 in phase 2
xsb1cm sb1 vcm p2bot p2botn avdd avss imacal_filter_bottom ; C21 to VCM in phase 2
xsb1vg sb1 vgb1 p1bot p1botn avdd avss imacal_filter_bottom ; C21 to B1 in phase 1
xsa2ncm sa2n vcm p2bot p2botn avdd avss imacal_filter_bottom ; CIN2 to VCM in phase 2
xsa2nvg sa2n vga2 p1bot p1botn avdd avss imacal_filter_bottom ; CIN2 to A2 in phase 1
xsa2cm sa2 vcm p1bot p1botn avdd avss imacal_filter_bottom ; CFB2 and CD2 to VCM in phase 1
xsa2vg sa2 vga2 p2bot p2botn avdd avss imacal_filter_bottom ; CFB2 and CD2 to A2 in phase 2
xsb2cm sb2 vcm p2bot p2botn avdd avss imacal_filter_bottom ; C22 to VCM in phase 2
xsb2vg sb2 vgb2 p1bot p1botn avdd avss imacal_filter_bottom ; C22 to B2 in phase 1
.ends imacal_filter_network

.subckt imacal_filter_gate a b on onb avdd avss
xn a on b avss sg13_hv_nmos w=2u l=0.45u ; with xp about 1 kOhm over 0.3 to 2.7 V, as the array's VO gate
xp a onb b avdd sg13_hv_pmos w=4u l=0.45u ; twice xn for the lower hole mobility
.ends imacal_filter_gate

.subckt imacal_filter_gate_wide a b on onb avdd avss
xn a on b avss sg13_hv_nmos w=4u l=0.45u ; twice imacal_filter_gate for its 2 pF of tops
xp a onb b avdd sg13_hv_pmos w=8u l=0.45u ; twice xn for the lower hole mobility
.ends imacal_filter_gate_wide

.subckt imacal_filter_bottom plate node on onb avdd avss
* Both sides sit near VCM, so the charge that the switch leaves is the same at every level.
xn plate on node avss sg13_hv_nmos w=2u l=0.45u ; about 3 kOhm at VCM, 3 ns with 1 pF
xp plate onb node avdd sg13_hv_pmos w=2u l=0.45u ; equal area, its charge opposes the NMOS charge
xdn plate onb plate avss sg13_hv_nmos w=1u l=0.45u ; dummy takes back half of xn charge
xdp plate on plate avdd sg13_hv_pmos w=1u l=0.45u ; dummy takes back half of xp charge
.ends imacal_filter_bottom

.subckt imacal_filter_inverter out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=1u l=0.45u ; logic gate, twice the NMOS width
xn out in avss avss sg13_hv_nmos w=0.5u l=0.45u ; logic gate, minimum analog length
.ends imacal_filter_inverter

.subckt imacal_filter_nor3 out a b c avdd avss
xpa mida a avdd avdd sg13_hv_pmos w=3u l=0.45u ; three in series, so three times the inverter width
xpb midb b mida avdd sg13_hv_pmos w=3u l=0.45u ; same as xpa
xpc out c midb avdd sg13_hv_pmos w=3u l=0.45u ; same as xpa
xna out a avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
xnb out b avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
xnc out c avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length
.ends imacal_filter_nor3

.subckt imacal_filter_driver out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=4u l=0.45u ; drives six switches and their dummies in about 1.5 ns
xn out in avss avss sg13_hv_nmos w=2u l=0.45u ; half of xp for equal edges
.ends imacal_filter_driver

.subckt imacal_filter_delay out in avdd avss
xp out in avdd avdd sg13_hv_pmos w=1u l=3u ; long channel, at least 1 ns a stage at ff_cold
xn out in avss avss sg13_hv_nmos w=0.5u l=3u ; long channel, same delay as xp
.ends imacal_filter_delay
