* WIRES BETWEEN BLOCKS
* No cell draws these while the core itself is not drawn, so their estimates live here, where LVS never
* reads them. Metal3 and Metal4 at about 0.1 fF/um, a shielded line at 0.2 fF/um. ota_loop reads the VG
* and VO values too.
.param wire_vg = 20f ; array to OTA, 100 um shielded
.param wire_vo = 40f ; array, OTA and buffer input, 400 um
.param wire_shifted = 15f ; each shifted line, level shifter to array, 150 um
.param wire_speed = 50f ; SPEED_H to bias, OTA and buffer, 500 um
.param wire_ib_ota = 20f ; bias to OTA, 200 um
.param wire_ib_buf = 30f ; bias to buffer, 300 um
.param wire_vcm = 30f ; VCM from its pad to array and OTA, 300 um
.param wire_out = 50f ; buffer output to the pad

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

* WIRE ESTIMATES
xwirevg vg avss cparasitic c={wire_vg}
xwirevo vo avss cparasitic c={wire_vo}
xwireph1 ph1_h avss cparasitic c={wire_shifted}
xwireph2 ph2_h avss cparasitic c={wire_shifted}
xwireb0 b0 avss cparasitic c={wire_shifted}
xwireb1 b1 avss cparasitic c={wire_shifted}
xwireb2 b2 avss cparasitic c={wire_shifted}
xwireb3 b3 avss cparasitic c={wire_shifted}
xwireb4 b4 avss cparasitic c={wire_shifted}
xwireb5 b5 avss cparasitic c={wire_shifted}
xwireb6 b6 avss cparasitic c={wire_shifted}
xwireb7 b7 avss cparasitic c={wire_shifted}
xwirespeed speed_h avss cparasitic c={wire_speed}
xwireibota ib_ota avss cparasitic c={wire_ib_ota}
xwireibbuf ib_buf avss cparasitic c={wire_ib_buf}
xwirevcm vcm avss cparasitic c={wire_vcm}
xwireout out avss cparasitic c={wire_out}
.ends imacal_core
