filter loop: each amplifier's loop gain with the filter's network held in one phase

* SUPPLY, VCM AND BIAS
.include $ROOT/benches/fixtures/filter_supplies.inc
.include $ROOT/benches/fixtures/filter_bias.inc

* NETWORK HELD IN ONE PHASE
* The deck sets phase (1 or 2) and level, the DC level of every amplifier output that follows VO (va1, vb1, vf
* and vcopy); va2 sits at VCM. The filter's own bias and network, its amplifiers outside it with the probes.
vph1 ph1 0 {phase < 1.5 ? vdd : 0}
vph2 ph2 0 {phase > 1.5 ? vdd : 0}
vfilter filter_h 0 {vdd}
vsource vo 0 {level}
.include $ROOT/spice/imacal_filter.sp
xbiasfilter avdd 0 ib_filter iba1 ibb1 iba2 ibb2 ibf imacal_filter_bias
xnetwork avdd 0 vcm vo ph1 ph2 filter_h vga1n va1 vgb1n vb1 vga2n va2 vgb2n vf vgfn imacal_filter_network

* AMPLIFIERS
xampa1 avdd 0 vcm vga1 va1 iba1 imacal_filter_ota
xampb1 avdd 0 vcm vgb1 vb1 ibb1 imacal_filter_ota
xampa2 avdd 0 vcm vga2 va2 iba2 imacal_filter_ota
xampb2 avdd 0 vcm vgb2 vf ibb2 imacal_filter_ota
xfollower avdd 0 vf vgf vgfn ibf imacal_filter_ota

* DC PATHS
* A virtual ground has no DC path through its capacitors, so an ideal 1e12 H coil from each integrator's output,
* through the level's offset, sets its operating point; it acts only below 0.1 Hz.
ldca1 va1 dca1 1e12
vdca1 dca1 vga1n {level - 1.5}
ldcb1 vb1 dcb1 1e12
vdcb1 dcb1 vgb1n {level - 1.5}
ldca2 va2 vga2n 1e12
ldcb2 vf dcb2 1e12
vdcb2 dcb2 vgb2n {level - 1.5}

* LOOP BREAKS
* Tian's probe at each amplifier's inverting input, on the network's side. The follower's output and its
* inverting input are one net, vcopy, which the probe splits into vgfn (the network's side) and vgf.
vprobea1 vga1n vga1 dc 0 ac 0
iprobea1 0 vga1n dc 0 ac 0
vprobeb1 vgb1n vgb1 dc 0 ac 0
iprobeb1 0 vgb1n dc 0 ac 0
vprobea2 vga2n vga2 dc 0 ac 0
iprobea2 0 vga2n dc 0 ac 0
vprobeb2 vgb2n vgb2 dc 0 ac 0
iprobeb2 0 vgb2n dc 0 ac 0
vprobef vgfn vgf dc 0 ac 0
iprobef 0 vgfn dc 0 ac 0

* The held logic makes the operating point hard; nodesets start it in its phase.
.nodeset v(xnetwork.p1)={phase < 1.5 ? vdd : 0} v(xnetwork.p2)={phase > 1.5 ? vdd : 0}
+ v(xnetwork.p1top)={phase < 1.5 ? vdd : 0} v(xnetwork.p2top)={phase > 1.5 ? vdd : 0}

.control
* FIGURES
* pm_deg is printed for every amplifier, so that each is judged.
foreach amplifier a1 b1 a2 b2 f
  set node = vg{$amplifier}n
  save $node vprobe{$amplifier}#branch
  alter vprobe{$amplifier} acmag=1
  alter iprobe{$amplifier} acmag=0
  ac dec 40 1 1g
  set voltage_run = $curplot
  let vinj_v = v($node)
  let vinj_i = i(vprobe{$amplifier})
  alter vprobe{$amplifier} acmag=0
  alter iprobe{$amplifier} acmag=1
  ac dec 40 1 1g
  let iinj_v = v($node)
  let iinj_i = i(vprobe{$amplifier})
  alter iprobe{$amplifier} acmag=0
  let loop = -1/(1-1/(2*({$voltage_run}.vinj_i*iinj_v-{$voltage_run}.vinj_v*iinj_i)+{$voltage_run}.vinj_v+iinj_i))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf when loop_db=0
  meas ac phase_at_ugf find loop_deg when loop_db=0
  meas ac gain_10hz find loop_db at=10
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo "{$amplifier}_pm_deg = $&pm"
  echo "{$amplifier}_ugf_mhz = $&ugf_mhz"
  echo "{$amplifier}_dc_gain_db = $&gain_10hz"
  echo "pm_deg = $&pm"
end
.endc
.end
