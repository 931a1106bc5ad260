.subckt imacal_filter_ota avdd avss inp inn out ib
* The mode comes through ib (one bias unit slow, three fast); ib = 0 powers the cell down.

* BIAS REFERENCES
* PMOS unit w=5u l=2u carries a fifth of ib. NMOS unit is a self-cascoded pair at vcn: w=2u l=4u below, w=4u l=1u above.
xmref ib ib avdd avdd sg13_hv_pmos w=25u l=2u ng=5 ; diode for ib, five units
xmpn vcn ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 ; unit into the NMOS diode
xmnd1 vcn vcn xcn avss sg13_hv_nmos w=4u l=1u ng=1 ; NMOS diode, upper half
xmnd2 xcn vcn avss avss sg13_hv_nmos w=2u l=4u ng=1 ; NMOS diode, lower half, near triode

* CLASS-AB BIASES
xmpa vabn ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 ; unit
xmna2 vabn vabn xn avss sg13_hv_nmos w=4u l=1u ng=2 ; replica of xmn20 at two thirds of its current
xmna1 xn xn avss avss sg13_hv_nmos w=2.5u l=0.5u ng=1 ; replica of xmno, one of its eight fingers
xmnb1 vabp vcn xab avss sg13_hv_nmos w=4u l=1u ng=1 ; unit, upper
xmnb2 xab vcn avss avss sg13_hv_nmos w=2u l=4u ng=1 ; unit, lower
xmpa2 vabp vabp xp avdd sg13_hv_pmos w=12u l=1u ng=2 ; replica of xmp19 at two thirds of its current
xmpa1 xp xp avdd avdd sg13_hv_pmos w=8u l=0.5u ng=1 ; replica of xmpo, one of its eight fingers

* SWITCH LEVEL
* About 1.2 V below AVDD in the fast mode (2.1 V at tt), a little higher in the slow mode. Above it the PMOS
* pair would lose its tail's headroom; below it the PMOS pair carries the tail, the cheaper side at VCM.
xmpr vref vref avdd avdd sg13_hv_pmos w=1u l=5u ng=1 ; strong inversion sets the drop
xmnr1 vref vcn xr avss sg13_hv_nmos w=2u l=1u ng=1 ; half unit, upper
xmnr2 xr vcn avss avss sg13_hv_nmos w=1u l=4u ng=1 ; half unit, lower

* INPUT PAIRS AND CURRENT SWITCH
* One tail feeds both pairs. Above vref xmps steers it into the NMOS pair through xmsd and xmso,
* so one pair at a time carries the whole tail at the ends of the input range, and gm stays near constant.
xmpt tailp ib avdd avdd sg13_hv_pmos w=20u l=2u ng=4 ; tail, four units
xmp1 fbl inn tailp tailp sg13_hv_pmos w=56u l=1.4u ng=4 ; weak inversion for gm, bulk at the tail for headroom
xmp2 fbr inp tailp tailp sg13_hv_pmos w=56u l=1.4u ng=4 ; matched to xmp1
xmps nsteer vref tailp tailp sg13_hv_pmos w=56u l=1.4u ng=4 ; current switch, same as one input device
xmsd nsteer nsteer avss avss sg13_hv_nmos w=8u l=2u ng=2 ; diode for the steered tail
xmso tailn nsteer avss avss sg13_hv_nmos w=8u l=2u ng=2 ; NMOS pair tail, one to one
xmn1 ftl inn tailn avss sg13_hv_nmos w=28u l=2.8u ng=2 ; gm near that of the PMOS pair
xmn2 ftr inp tailn avss sg13_hv_nmos w=28u l=2.8u ng=2 ; matched to xmn1

* FOLDED SUMMING
* Self-cascoded: each stack shares one gate, so the cell needs no cascode bias.
xmp5 ftl na avdd avdd sg13_hv_pmos w=8u l=2u ng=2 ; top mirror, lower
xmp6 ftr na avdd avdd sg13_hv_pmos w=8u l=2u ng=2 ; top mirror, lower
xmp7 na na ftl avdd sg13_hv_pmos w=16u l=1u ng=2 ; top mirror, upper, diode
xmp8 pg na ftr avdd sg13_hv_pmos w=16u l=1u ng=2 ; top mirror, upper
xmn9 fbl vcn avss avss sg13_hv_nmos w=10u l=4u ng=5 ; bottom sink, five units
xmn10 fbr vcn avss avss sg13_hv_nmos w=10u l=4u ng=5 ; bottom sink, five units
xmn11 nb vcn fbl avss sg13_hv_nmos w=12u l=1u ng=3 ; cascode, three units for the three it carries
xmn12 ng vcn fbr avss sg13_hv_nmos w=12u l=1u ng=3 ; cascode, three units for the three it carries

* FLOATING CURRENT SOURCE AND CLASS-AB CONTROL
xmp13 nb vabp na avdd sg13_hv_pmos w=18u l=1u ng=3 ; same as xmp19
xmn14 na vabn nb avss sg13_hv_nmos w=6u l=1u ng=3 ; same as xmn20
xmp19 ng vabp pg avdd sg13_hv_pmos w=18u l=1u ng=3 ; class-AB control
xmn20 pg vabn ng avss sg13_hv_nmos w=6u l=1u ng=3 ; class-AB control

* POWER-DOWN
* With ib = 0 every gate of the class-AB loop floats, and a false state with both output devices on can draw a
* milliampere. en follows ib: the unit xmen beats the long stack xmoff1 to xmoff4 while ib flows, and the stack
* pulls en low once it stops. The clamps then hold both output devices and the class-AB biases off. The stack's
* gates are on AVDD, not on the ib node, whose weak diode a large gate would couple en's fall into.
xmen en ib avdd avdd sg13_hv_pmos w=5u l=2u ng=1 ; unit, holds en high while ib flows
xmoff1 en avdd xoff1 avss sg13_hv_nmos w=0.3u l=210u ng=1 ; weak pull-down, one of four in series
xmoff2 xoff1 avdd xoff2 avss sg13_hv_nmos w=0.3u l=210u ng=1 ; in series
xmoff3 xoff2 avdd xoff3 avss sg13_hv_nmos w=0.3u l=210u ng=1 ; in series
xmoff4 xoff3 avdd avss avss sg13_hv_nmos w=0.3u l=210u ng=1 ; in series, about 0.1 uA in all while ib flows
xmi1p enb en avdd avdd sg13_hv_pmos w=0.5u l=5u ng=1 ; inverter, long to limit its current while en passes
xmi1n enb en avss avss sg13_hv_nmos w=0.5u l=10u ng=1 ; inverter, long to limit its current while en passes
xmi2p enh enb avdd avdd sg13_hv_pmos w=0.5u l=5u ng=1 ; inverter, restores en to the rail
xmi2n enh enb avss avss sg13_hv_nmos w=0.5u l=10u ng=1 ; inverter
xmcpg pg enh avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 ; clamp, output PMOS off
xmcab vabp enh avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 ; clamp, xmp19 and xmp13 off
xmcng ng enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 ; clamp, output NMOS off
xmcan vabn enb avss avss sg13_hv_nmos w=1u l=0.5u ng=1 ; clamp, xmn20 and xmn14 off

* OUTPUT STAGE
xmpo out pg avdd avdd sg13_hv_pmos w=64u l=0.5u ng=8 ; eight times xmpa1
xmno out ng avss avss sg13_hv_nmos w=20u l=0.5u ng=8 ; eight times xmna1

* MILLER COMPENSATION
xrzp pg zp avss rppd w=1u l=34u b=0 ; about 9 kOhm
xccp zp out cap_cmim w=18.25u l=18.25u ; 0.5 pF
xrzn ng zn avss rppd w=1u l=34u b=0 ; about 9 kOhm
xccn zn out cap_cmim w=18.25u l=18.25u ; 0.5 pF
.ends imacal_filter_ota
