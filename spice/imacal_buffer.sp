.subckt imacal_buffer avdd avss inp inn out ib speed_h
* speed_h is not used inside: the bias block scales ib with the mode.

* BIAS REFERENCES
* Unit current is ib (10 uA slow, 30 uA fast at tt): PMOS unit w=40u l=4u, NMOS unit w=32u l=4u, wide for headroom at 5.7 times the current (ff_hot, fast).
xmpb0 ib ib avdd avdd sg13_hv_pmos w=40u l=4u ng=4 ; diode for ib, unit
xmpb1 vbn ib avdd avdd sg13_hv_pmos w=40u l=4u ng=4 ; unit into the NMOS diode
xmnb0 vbn vbn avss avss sg13_hv_nmos w=32u l=4u ng=8 ; NMOS diode, unit

* CASCODE BIASES
* A cascode replica on a triode device keeps the mirrors just in saturation (low-voltage cascode).
xmpb2 vcn ib avdd avdd sg13_hv_pmos w=20u l=4u ng=2 ; half unit
xmnc1 vcn vcn xcn avss sg13_hv_nmos w=6u l=1u ng=1 ; cascode replica, denser than the cascodes
xmnc2 xcn vcn avss avss sg13_hv_nmos w=4u l=4u ng=1 ; triode, near the sink's saturation voltage
xmnb2 vcp vbn avss avss sg13_hv_nmos w=16u l=4u ng=4 ; half unit
xmpc1 vcp vcp xcp avdd sg13_hv_pmos w=30u l=1u ng=1 ; cascode replica, denser than the cascodes
xmpc2 xcp vcp avdd avdd sg13_hv_pmos w=12u l=4u ng=1 ; triode, near the mirror's saturation voltage

* CLASS-AB BIASES
xmpb3 vabn ib avdd avdd sg13_hv_pmos w=40u l=4u ng=4 ; unit
xmna2 vabn vabn xn avss sg13_hv_nmos w=8u l=1u ng=2 ; replica of xmn20 at twice its current
xmna1 xn xn avss avss sg13_hv_nmos w=6u l=0.5u ng=1 ; replica of xmno, one of its seven fingers
xmnb3 vabp vbn avss avss sg13_hv_nmos w=32u l=4u ng=8 ; unit
xmpa2 vabp vabp xp avdd sg13_hv_pmos w=20u l=1u ng=2 ; replica of xmp19 at twice its current
xmpa1 xp xp avdd avdd sg13_hv_pmos w=15u l=0.5u ng=1 ; replica of xmpo, one of its seven fingers

* PMOS INPUT PAIR
* Each input device is two equal halves for the common-centroid layout; 400 um2 a device.
xmpt tailp ib avdd avdd sg13_hv_pmos w=50u l=4u ng=5 ; tail, 1.25 units so that gm of the pairs match
xmp3a fbr inp tailp tailp sg13_hv_pmos w=80u l=2.5u ng=8 ; half of 160u/2.5u
xmp3b fbr inp tailp tailp sg13_hv_pmos w=80u l=2.5u ng=8 ; half of 160u/2.5u
xmp4a fbl inn tailp tailp sg13_hv_pmos w=80u l=2.5u ng=8 ; half of 160u/2.5u
xmp4b fbl inn tailp tailp sg13_hv_pmos w=80u l=2.5u ng=8 ; half of 160u/2.5u

* NMOS INPUT PAIR
* 1000 um2 a device, two halves each.
xmnt tailn vbn avss avss sg13_hv_nmos w=32u l=4u ng=8 ; tail, unit
xmn1a ftr inp tailn avss sg13_hv_nmos w=100u l=5u ng=10 ; half of 200u/5u
xmn1b ftr inp tailn avss sg13_hv_nmos w=100u l=5u ng=10 ; half of 200u/5u
xmn2a ftl inn tailn avss sg13_hv_nmos w=100u l=5u ng=10 ; half of 200u/5u
xmn2b ftl inn tailn avss sg13_hv_nmos w=100u l=5u ng=10 ; half of 200u/5u

* FOLDED-CASCODE SUMMING
xmp5 ftl na avdd avdd sg13_hv_pmos w=192u l=8u ng=16 ; top mirror, long for matching
xmp6 ftr na avdd avdd sg13_hv_pmos w=192u l=8u ng=16 ; top mirror, long for matching
xmp7 na vcp ftl avdd sg13_hv_pmos w=60u l=1u ng=6 ; cascode
xmp8 pg vcp ftr avdd sg13_hv_pmos w=60u l=1u ng=6 ; cascode
xmn9 fbl vbn avss avss sg13_hv_nmos w=96u l=8u ng=12 ; bottom sink, 1.5 units, long for matching
xmn10 fbr vbn avss avss sg13_hv_nmos w=96u l=8u ng=12 ; bottom sink, 1.5 units, long for matching
xmn11 nb vcn fbl avss sg13_hv_nmos w=30u l=1u ng=3 ; cascode
xmn12 ng vcn fbr avss sg13_hv_nmos w=30u l=1u ng=3 ; cascode

* FLOATING CURRENT SOURCE AND CLASS-AB CONTROL
xmp13 nb vabp na avdd sg13_hv_pmos w=10u l=1u ng=1 ; same as xmp19
xmn14 na vabn nb avss sg13_hv_nmos w=4u l=1u ng=1 ; same as xmn20
xmp19 ng vabp pg avdd sg13_hv_pmos w=10u l=1u ng=1 ; class-AB control
xmn20 pg vabn ng avss sg13_hv_nmos w=4u l=1u ng=1 ; class-AB control

* OUTPUT STAGE
xmpo out pg avdd avdd sg13_hv_pmos w=105u l=0.5u ng=7 ; seven times xmpa1
xmno out ng avss avss sg13_hv_nmos w=42u l=0.5u ng=7 ; seven times xmna1

* MILLER COMPENSATION
* The caps return to the folding nodes (cascoded Miller), which removes the right-half-plane zero
* and lets the output pole stand higher. Bottom plates on out, whose 100 pF load swamps their parasitic.
xccp ftr out cap_cmim w=72u l=72u ; 7.8 pF, 10.2 pF with the gate path below
xccn fbr out cap_cmim w=72u l=72u ; 7.8 pF, 10.2 pF with the gate path below

* GATE DAMPING
* The cascoded Miller caps close a local loop (out, folding node, cascode, output gate, out). Alone it
* crosses near 30 MHz with about 11 degrees of margin, and rings or oscillates while slewing. A direct
* Miller path from each output gate to out, resistive near that crossover, damps it.
xrzp pg zp avss rppd w=1u l=78u ; 20 kOhm
xcmp zp out cap_cmim w=40u l=40u ; 2.4 pF, bottom plate on out
xrzn ng zn avss rppd w=1u l=78u ; 20 kOhm
xcmn zn out cap_cmim w=40u l=40u ; 2.4 pF, bottom plate on out
.ends
