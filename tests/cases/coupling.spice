* imacal_switches, hand-written for the coupling tests
.subckt imacal_switches avdd avss vrefp vrefn vcm vg vo ph1 ph2 b0 b1 b2 b3 b4 b5 b6 b7
X0 xunit0_top xunit0_bottom cap_cmim l=12.91u w=12.91u
X1 xunit1_top xunit1_bottom cap_cmim l=12.91u w=12.91u
X2 xunit2_top xunit2_bottom cap_cmim l=12.91u w=12.91u
X3 xunit3_top xunit3_bottom cap_cmim l=12.91u w=12.91u
X4 xunit4_top xunit4_bottom cap_cmim l=12.91u w=12.91u
X5 xunit5_top xunit5_bottom cap_cmim l=12.91u w=12.91u
X6 xunit6_top xunit6_bottom cap_cmim l=12.91u w=12.91u
X7 xunit7_top xunit7_bottom cap_cmim l=12.91u w=12.91u
X8 vo vg cap_cmim l=73.03u w=73.03u
X9 xunit0_bottom p2bot vg avss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X10 xunit0_top xunit0_pgate vrefp avdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X11 xunit0_bottom p1bot vcm avss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw0 b0 vg 2e-17
Cw1 xunit0_bottom b0 1.5e-17
Cw2 b1 vg 3e-17
Cw3 xunit3_bottom b1 4e-17
Cw4 b0 b1 5e-15
Cw5 vg xunit0_bottom 1e-15
Cw6 b2 avss 1e-15
Cw7 b2 vo 2e-15
Cw8 xunit0_pgate xunit2_bottom 2.5e-17
Cw9 vg p1bot 0.06f
Cw10 xunit0_top xunit0_bottom 4e-15
.ends imacal_switches
