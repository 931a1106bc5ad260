.subckt imacal_ota avdd avss inp inn out ib speed_h

* CURRENT MIRRORS
* PMOS unit w=18u l=1.5u carries half of ib; ratio ib : tail : output = 2 : 5 : 17.
* speed_h is not used here: the mode is set by the bias through ib.
xmref ib ib avdd avdd sg13_hv_pmos w=36u l=1.5u ng=2 ; diode for ib, two units
xmtail tail ib avdd avdd sg13_hv_pmos w=90u l=1.5u ng=5 ; five units, 56 uA fast at tt
xmload out ib avdd avdd sg13_hv_pmos w=306u l=1.5u ng=17 ; seventeen units, Vdsat under 0.3 V at ss_cold

* INPUT PAIR
* Bulk at the tail to keep headroom at VCM 1.5 V and AVDD 3.0 V.
xmin1 d1 inn tail tail sg13_hv_pmos w=48u l=2u ng=4 ; 96 um2 for sigma(Vos) and gm/Id near 10 at ss_cold for slew
xmin2 x inp tail tail sg13_hv_pmos w=48u l=2u ng=4 ; matched to xmin1

* FIRST-STAGE LOAD
xmm1 d1 d1 avss avss sg13_hv_nmos w=32u l=8u ng=2 ; long L keeps its share of the offset near 0.45 mV
xmm2 x d1 avss avss sg13_hv_nmos w=32u l=8u ng=2 ; matched to xmm1

* OUTPUT STAGE
xmout out x avss avss sg13_hv_nmos w=100u l=1u ng=10 ; gm near 1.3 mS at ss_cold, saturated down to 0.3 V

* MILLER COMPENSATION
* The nulling resistor is several times 1/gm of xmout, so its zero sits in the left half plane
* just above the loop's unity-gain frequency. A larger one flattens the loop gain near 0 dB.
xrz x cz avss rppd w=1u l=16u b=0 ; about 4.2 kohm
xcc cz out cap_cmim w=33u l=33u ; 1.63 pF
.ends imacal_ota
