OTA loop gain in the phase-2 charge-transfer loop

* SUPPLY AND REFERENCES
vsup avdd 0 {vdd}
vspeed speedx 0 {speed*vdd}
rspeed speedx speed_h 10k
vcm vcmx 0 1.5
xcmboard vcmx vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc

* BIAS AND OTA
xbias avdd 0 speed_h ib_ota ib_buf imacal_bias
xota avdd 0 vcm vg vo ib_ota speed_h imacal_ota

* FEEDBACK NETWORK OF PHASE 2
* CF and eight units between VO and VG; each unit reaches VO and VG through a transmission gate held on.
xcf vgn vo cap_cmim w=73u l=73u
xu0 top0 bot0 cap_cmim w=12.9u l=12.9u
xtn0 vo avdd top0 0 sg13_hv_nmos w=2u l=0.45u
xtp0 vo 0 top0 avdd sg13_hv_pmos w=4u l=0.45u
xbn0 vgn avdd bot0 0 sg13_hv_nmos w=2u l=0.45u
xbp0 vgn 0 bot0 avdd sg13_hv_pmos w=4u l=0.45u
xu1 top1 bot1 cap_cmim w=12.9u l=12.9u
xtn1 vo avdd top1 0 sg13_hv_nmos w=2u l=0.45u
xtp1 vo 0 top1 avdd sg13_hv_pmos w=4u l=0.45u
xbn1 vgn avdd bot1 0 sg13_hv_nmos w=2u l=0.45u
xbp1 vgn 0 bot1 avdd sg13_hv_pmos w=4u l=0.45u
xu2 top2 bot2 cap_cmim w=12.9u l=12.9u
xtn2 vo avdd top2 0 sg13_hv_nmos w=2u l=0.45u
xtp2 vo 0 top2 avdd sg13_hv_pmos w=4u l=0.45u
xbn2 vgn avdd bot2 0 sg13_hv_nmos w=2u l=0.45u
xbp2 vgn 0 bot2 avdd sg13_hv_pmos w=4u l=0.45u
xu3 top3 bot3 cap_cmim w=12.9u l=12.9u
xtn3 vo avdd top3 0 sg13_hv_nmos w=2u l=0.45u
xtp3 vo 0 top3 avdd sg13_hv_pmos w=4u l=0.45u
xbn3 vgn avdd bot3 0 sg13_hv_nmos w=2u l=0.45u
xbp3 vgn 0 bot3 avdd sg13_hv_pmos w=4u l=0.45u
xu4 top4 bot4 cap_cmim w=12.9u l=12.9u
xtn4 vo avdd top4 0 sg13_hv_nmos w=2u l=0.45u
xtp4 vo 0 top4 avdd sg13_hv_pmos w=4u l=0.45u
xbn4 vgn avdd bot4 0 sg13_hv_nmos w=2u l=0.45u
xbp4 vgn 0 bot4 avdd sg13_hv_pmos w=4u l=0.45u
xu5 top5 bot5 cap_cmim w=12.9u l=12.9u
xtn5 vo avdd top5 0 sg13_hv_nmos w=2u l=0.45u
xtp5 vo 0 top5 avdd sg13_hv_pmos w=4u l=0.45u
xbn5 vgn avdd bot5 0 sg13_hv_nmos w=2u l=0.45u
xbp5 vgn 0 bot5 avdd sg13_hv_pmos w=4u l=0.45u
xu6 top6 bot6 cap_cmim w=12.9u l=12.9u
xtn6 vo avdd top6 0 sg13_hv_nmos w=2u l=0.45u
xtp6 vo 0 top6 avdd sg13_hv_pmos w=4u l=0.45u
xbn6 vgn avdd bot6 0 sg13_hv_nmos w=2u l=0.45u
xbp6 vgn 0 bot6 avdd sg13_hv_pmos w=4u l=0.45u
xu7 top7 bot7 cap_cmim w=12.9u l=12.9u
xtn7 vo avdd top7 0 sg13_hv_nmos w=2u l=0.45u
xtp7 vo 0 top7 avdd sg13_hv_pmos w=4u l=0.45u
xbn7 vgn avdd bot7 0 sg13_hv_nmos w=2u l=0.45u
xbp7 vgn 0 bot7 avdd sg13_hv_pmos w=4u l=0.45u
xwvg vgn 0 cparasitic c=100f
xwvo vo 0 cparasitic c=100f

* NEXT STAGE
* The buffer follows VO into its pin load of 10 kohm to 1.65 V and 100 pF.
xbuf avdd 0 vo out out ib_buf speed_h imacal_buffer
vmid mid 0 1.65
rload out mid 10k
cload out 0 100p

* LOOP BREAK
* Tian's probe at the OTA's inverting input. VG has no DC path in phase 2, so an ideal 1e12 H
* coil sets its operating point; it acts only below 0.1 Hz.
ldc vo vgn 1e12
vprobe vgn vg dc 0 ac 0
iprobe 0 vgn dc 0 ac 0

.control
save vgn vprobe#branch
alter vprobe acmag=1
ac dec 40 1 1g
let vinj_v = v(vgn)
let vinj_i = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let iinj_v = v(vgn)
let iinj_i = i(vprobe)
let loop = -1/(1-1/(2*(ac1.vinj_i*iinj_v-ac1.vinj_v*iinj_i)+ac1.vinj_v+iinj_i))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* FIGURES
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
meas ac gain_10hz find loop_db at=10
let pm = 180+phase_at_ugf
let ugf_m = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_m"
echo "dc_gain_db = $&gain_10hz"
.endc
.end
