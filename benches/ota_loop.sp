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
* The switch array itself, held in phase 2: CF and the eight units between VO and VG through its own
* transmission gates, with its drawn capacitance when it is extracted. The shifted phases are held at
* AVDD levels and every bit at zero.
vrefp vrefp 0 2.7
vrefn vrefn 0 0.3
vph1 ph1_h 0 0
vph2 ph2_h 0 {vdd}
vbits bits 0 0
xswitches avdd 0 vrefp vrefn vcm vgn vo ph1_h ph2_h bits bits bits bits bits bits bits bits imacal_switches

* WIRES BETWEEN BLOCKS
.include $ROOT/spice/imacal_core.sp
xwirevg vgn 0 cparasitic c={wire_vg}
xwirevo vo 0 cparasitic c={wire_vo}

* The array's held logic makes the operating point hard at ff_cold; nodesets start it in phase 2.
.nodeset v(xswitches.p1)=0 v(xswitches.p2)={vdd} v(xswitches.p1top)=0 v(xswitches.p2top)={vdd}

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
