.subckt imacal_bias avdd avss speed_h ib_ota ib_buf

* BETA MULTIPLIER
* NMOS unit w=2u l=4u carries 2.5 uA at tt; xmn2 is four times xmn1.
xmp1 nb pb avdd avdd sg13_hv_pmos w=16u l=4u ng=2 ; long L for supply rejection
xmp2 pb pb avdd avdd sg13_hv_pmos w=16u l=4u ng=2 ; matched to xmp1
xmn1 nb nb avss avss sg13_hv_nmos w=8u l=4u ng=4 ; four units, 10 uA at tt
xmn2 pb nb nr avss sg13_hv_nmos w=32u l=4u ng=16 ; sixteen units, K = 4
xr nr avss avss rppd w=2u l=112u b=0 ; sets 10 uA at tt

* START-UP
* xms1 trickles well under 1 uA into st; once the core runs xms2 holds st low and xms3 is off.
xms1 st avss avdd avdd sg13_hv_pmos w=0.5u l=20u ; weak pull-up
xms2 st nb avss avss sg13_hv_nmos w=2u l=1u ; outruns xms1 once the core conducts
xms3 pb st nb avss sg13_hv_nmos w=1u l=1u ; pulls pb down and feeds nb at power-up

* SPEED SWITCHING
* The fast legs are switched at their gates, so the outputs keep their full headroom.
xinvp speed_l speed_h avdd avdd sg13_hv_pmos w=1u l=0.45u ; logic
xinvn speed_l speed_h avss avss sg13_hv_nmos w=0.5u l=0.45u ; logic
xpass nb speed_h nf avss sg13_hv_nmos w=1u l=0.45u ; connects the fast legs
xpull nf speed_l avss avss sg13_hv_nmos w=1u l=0.45u ; parks the fast legs off

* OUTPUT SINKS
xmo1 ib_ota nb avss avss sg13_hv_nmos w=4u l=4u ng=2 ; two units, 5 uA slow
xmo2 ib_ota nf avss avss sg13_hv_nmos w=14u l=4u ng=7 ; seven units, 23 uA fast in all
xmb1 ib_buf nb avss avss sg13_hv_nmos w=8u l=4u ng=4 ; four units, 10 uA slow
xmb2 ib_buf nf avss avss sg13_hv_nmos w=16u l=4u ng=8 ; eight units, 30 uA fast in all
.ends imacal_bias
