filter sampling: each sampled node's error at its sampling edge, VO held at a level

* SUPPLY, VCM, BIAS AND PHASES
* The deck runs 16 frames with VO held at level, then holds PH2 of frame 16 for 3 us.
.param hold={16*frame + ph2start + 100n}
.param stop={hold + 3u}
.csparam stop={stop}
.csparam frame={frame}
.include $ROOT/benches/fixtures/filter_supplies.inc
.include $ROOT/benches/fixtures/filter_bias.inc
.include $ROOT/benches/fixtures/filter_phases.inc

* INPUT
vsource vo_source 0 {level}
.include $ROOT/benches/fixtures/filter_source.inc

* FILTER
xfilter avdd 0 vcm vo vf ph1 ph2 filter_h ib_filter imacal_filter

* OPERATING POINT
* Every node starts at its settled value for the level: va1, vb1, vf and vcopy follow VO, va2 sits at VCM. Until
* 2 ns, in the gap, an ideal switch from each integrator's output to its virtual ground, through the level's
* offset, closes its loop at DC; the floating plates start as phase 2 leaves them.
vdcopen dcopen 0 pwl(0 1 2n 1 2.1n 0)
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15
sdca1 xfilter.va1 dca1 dcopen 0 dcpath
vdca1 dca1 xfilter.vga1 {level - 1.5}
sdcb1 xfilter.vb1 dcb1 dcopen 0 dcpath
vdcb1 dcb1 xfilter.vgb1 {level - 1.5}
sdca2 xfilter.va2 xfilter.vga2 dcopen 0 dcpath
sdcb2 vf dcb2 dcopen 0 dcpath
vdcb2 dcb2 xfilter.vgb2 {level - 1.5}
.ic v(xfilter.xnetwork.tin)=1.5 v(xfilter.xnetwork.tb1)={level} v(xfilter.xnetwork.ta1)={level}
+ v(xfilter.xnetwork.ta2)=1.5 v(xfilter.xnetwork.tf)={level}
+ v(xfilter.xnetwork.sa1)=1.5 v(xfilter.xnetwork.sb1d)=1.5 v(xfilter.xnetwork.sb1)=1.5 v(xfilter.xnetwork.sa2n)=1.5
+ v(xfilter.xnetwork.sa2)=1.5 v(xfilter.xnetwork.sb2)=1.5

vhalf half 0 {vdd/2}
.save v(xfilter.va1) v(xfilter.vb1) v(xfilter.va2) v(xfilter.vcopy) v(vcm) v(xfilter.xnetwork.p2bot) v(half)
* Switch nodes float while every switch is open, so the operating point needs a shunt. The frame starts in the
* gap, every phase low; the amplifiers' operating point needs gmin below its default, as in their own benches.
.nodeset v(xfilter.xnetwork.p1)=0 v(xfilter.xnetwork.p2)=0 v(xfilter.xnetwork.p1top)=0 v(xfilter.xnetwork.p2top)=0
.options method=gear reltol=1e-5 rshunt=1e10 gmin=1e-15

.control
tran 0.2n $&stop

* SAMPLING EDGE
* Every branch takes its node's charge when its bottom-plate switch opens at the end of PH2. In frame 16 PH2 is
* held, so its edge is taken one frame after frame 15's.
let edge = v(xfilter.xnetwork.p2bot) - v(half)
meas tran tlast when edge=0 fall=last
let tedge = tlast + $&frame
let tfinal = $&stop - 1n

* ERROR AT THE EDGE
* Each branch takes a charge on the node's voltage from VCM, whose 100 nF recovers from the frames' mean current
* during the hold, so each node is read from VCM. During the hold every node also drifts on a straight line
* (the 1e10 Ohm shunt that every node needs, and the junctions' leakage: 0.06 mV/us at ss_cold), so the final
* value at the edge is that line, fitted from 1 us to 3 us into the hold, carried back to the edge. Each measure
* has its own name, so that a failed one can't leave an old value behind.
let tline = tfinal - 2u
meas tran vcm_edge find v(vcm) at=tedge
meas tran vcm_line find v(vcm) at=tline
meas tran vcm_final find v(vcm) at=tfinal
meas tran va1_edge find v(xfilter.va1) at=tedge
meas tran va1_line find v(xfilter.va1) at=tline
meas tran va1_final find v(xfilter.va1) at=tfinal
meas tran vb1_edge find v(xfilter.vb1) at=tedge
meas tran vb1_line find v(xfilter.vb1) at=tline
meas tran vb1_final find v(xfilter.vb1) at=tfinal
meas tran va2_edge find v(xfilter.va2) at=tedge
meas tran va2_line find v(xfilter.va2) at=tline
meas tran va2_final find v(xfilter.va2) at=tfinal
meas tran vcopy_edge find v(xfilter.vcopy) at=tedge
meas tran vcopy_line find v(xfilter.vcopy) at=tline
meas tran vcopy_final find v(xfilter.vcopy) at=tfinal
let back = (tfinal - tedge)/(tfinal - tline)
let va1_settled = va1_final - vcm_final - back*(va1_final - vcm_final - va1_line + vcm_line)
let vb1_settled = vb1_final - vcm_final - back*(vb1_final - vcm_final - vb1_line + vcm_line)
let va2_settled = va2_final - vcm_final - back*(va2_final - vcm_final - va2_line + vcm_line)
let vcopy_settled = vcopy_final - vcm_final - back*(vcopy_final - vcm_final - vcopy_line + vcm_line)
let va1_error = (va1_edge - vcm_edge - va1_settled)*1e3
let vb1_error = (vb1_edge - vcm_edge - vb1_settled)*1e3
let va2_error = (va2_edge - vcm_edge - va2_settled)*1e3
let vcopy_error = (vcopy_edge - vcm_edge - vcopy_settled)*1e3
let worst = abs(va1_error)
if abs(vb1_error) > worst
  let worst = abs(vb1_error)
end
if abs(va2_error) > worst
  let worst = abs(va2_error)
end
if abs(vcopy_error) > worst
  let worst = abs(vcopy_error)
end

* FIGURES
* A transient that stopped early prints none.
let tend = time[length(time)-1]
if tend > tfinal
  echo "va1_error_mv = $&va1_error"
  echo "vb1_error_mv = $&vb1_error"
  echo "va2_error_mv = $&va2_error"
  echo "vcopy_error_mv = $&vcopy_error"
  echo "error_mv = $&worst"
else
  echo "the transient stopped at $&tend s"
end
.endc
.end
