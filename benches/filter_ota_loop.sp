filter OTA loop gain as an SC integrator or as a follower

.include $ROOT/benches/fixtures/filter_ota_supply.inc
vib_control ib_control 0 1

* CONFIGURATION
* config = 0, integrator: CI from out to inn, the input caps and the wire on inn, inp at VCM.
* config = 1, follower: out wired to inn, inp at the level.
* Either way the kick capacitor has joined out through its switch.
.param follower={config > 0.5 ? 1 : 0}
xdut cell_avdd 0 inp inn out ib imacal_filter_ota
vinp inp 0 {follower ? level : 1.5}
cintegrate out vgn {follower ? 1e-18 : 10p}
cinput vgn vcm {follower ? 1e-18 : 1.5p}
cwire vgn 0 {follower ? 1e-18 : 0.2p}
rfollow out vgn {follower ? 1m : 1e15}
rkick out kick 1k
ckick kick vcm {follower ? 1.5p : 1p}

* LOOP BREAK
* Tian's probe at inn. An ideal 1e12 H coil holds out at the level through a level shift; it acts
* only below 0.1 Hz.
vlevel out outshift {follower ? 0 : level - 1.5}
ldc outshift vgn 1e12
vprobe vgn inn dc 0 ac 0
iprobe 0 vgn dc 0 ac 0

* The operating point at ss_cold in the slow mode needs gmin below its default.
.options gmin=1e-15

* The configuration as a node, for the figures.
vmark mark 0 {follower}
rmark mark 0 1meg

.control
save vgn vprobe#branch mark
op
let follower = v(mark)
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
* The open-loop gain is the loop gain at 10 Hz over the feedback factor, 10/11.7 as an integrator.
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
meas ac gain_10hz find loop_db at=10
let pm = 180+phase_at_ugf
let ugf_m = ugf/1e6
let beta_db = (1 - op1.follower)*20*log10(10/11.7)
let gain = gain_10hz - beta_db
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_m"
echo "dc_gain_db = $&gain"
.endc
.end
