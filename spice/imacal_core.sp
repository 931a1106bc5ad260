.subckt imacal_core avdd avss dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out

* LEVEL SHIFTERS
xshiftph1 dvdd avdd avss ph1 ph1_h ph1_hb imacal_lvlshift
xshiftph2 dvdd avdd avss ph2 ph2_h ph2_hb imacal_lvlshift
xshiftspeed dvdd avdd avss speed speed_h speed_hb imacal_lvlshift
xshift0 dvdd avdd avss t0 b0 b0b imacal_lvlshift
xshift1 dvdd avdd avss t1 b1 b1b imacal_lvlshift
xshift2 dvdd avdd avss t2 b2 b2b imacal_lvlshift
xshift3 dvdd avdd avss t3 b3 b3b imacal_lvlshift
xshift4 dvdd avdd avss t4 b4 b4b imacal_lvlshift
xshift5 dvdd avdd avss t5 b5 b5b imacal_lvlshift
xshift6 dvdd avdd avss t6 b6 b6b imacal_lvlshift
xshift7 dvdd avdd avss t7 b7 b7b imacal_lvlshift

* BIAS
xbias avdd avss speed_h ib_ota ib_buf imacal_bias

* DCT DAC
xswitches avdd avss vrefp vrefn vcm vg vo ph1_h ph2_h b0 b1 b2 b3 b4 b5 b6 b7 imacal_switches
xota avdd avss vcm vg vo ib_ota speed_h imacal_ota

* OUTPUT BUFFER
xbuffer avdd avss vo out out ib_buf speed_h imacal_buffer
xwireout out avss cparasitic c=50f ; estimated wire to the pad
.ends imacal_core
