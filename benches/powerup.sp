powerup: supplies in either order, gated phase overlap and reference current

* order 0 raises AVDD first with DVDD at 0 V for 100 us; order 1 raises DVDD first.
.param first=10u
.param second=110u
.param avdd_start={order < 0.5 ? 0 : 100u}
.param avdd_up={order < 0.5 ? first : second}
vavdd avdd 0 pwl(0 0 {avdd_start} 0 {avdd_up} {vdd})
vdvdd dvdd 0 pwl(0 0 {order < 0.5 ? 100u : 0} 0 {order < 0.5 ? second : first} {dvdd})

* REFERENCES
* In a system the references come from sources on AVDD, so they ramp with it through their pins' impedance.
vrefp refp 0 pwl(0 0 {avdd_start} 0 {avdd_up} 2.7)
vrefn refn 0 pwl(0 0 {avdd_start} 0 {avdd_up} 0.3)
vcm cmsource 0 pwl(0 0 {avdd_start} 0 {avdd_up} 1.5)
xrefpboard refp vrefppad imacal_reference_board
xrefnboard refn vrefn imacal_reference_board
xcmboard cmsource vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc
vsense vrefppad vrefp 0

* LOGIC HELD IN RESET
* Each logic output, low in reset, reaches its level shifter through 500 Ohm, about a small kit buffer's
* output resistance.
rdrvph1 0 ph1 500
rdrvph2 0 ph2 500
rdrvspeed 0 speed 500
rdrv0 0 t0 500
rdrv1 0 t1 500
rdrv2 0 t2 500
rdrv3 0 t3 500
rdrv4 0 t4 500
rdrv5 0 t5 500
rdrv6 0 t6 500
rdrv7 0 t7 500

* CIRCUIT AND PIN LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out loadmid 10k
vloadmid loadmid 0 1.65
cload out 0 100p
.include $ROOT/spice/imacal_core.sp

* Worst power-up state: both phase shifters and half of the bit shifters lean high.
.ic v(xcore.xshiftph1.nodeb)=0.5 v(xcore.xshiftph2.nodeb)=0.5
.ic v(xcore.xshift0.nodeb)=0.5 v(xcore.xshift1.nodeb)=0.5 v(xcore.xshift2.nodeb)=0.5 v(xcore.xshift3.nodeb)=0.5
.ic v(xcore.xshift4.node)=0.5 v(xcore.xshift5.node)=0.5 v(xcore.xshift6.node)=0.5 v(xcore.xshift7.node)=0.5
.options method=gear reltol=1e-4
* The switching events refine a 50 ns maximum step; 10 ns took four times as long for the same figures.
.tran 10n 200u 0 50n uic
.save v(avdd) v(xcore.ph1_h) v(xcore.ph2_h) v(xcore.xswitches.p1top) v(xcore.xswitches.p2top) i(vsense)

.control
run
* A transient that aborts leaves a short record, which linearize would pad with zeros.
let reached = time[length(time) - 1]
if reached lt 199.99u
  echo "powerup: the transient stopped at $&reached s, short of 200 us; no figure"
  quit 1
end
linearize
let up = v(avdd) gt 1.0
let both = up * (v(xcore.xswitches.p1top) gt v(avdd)/2) * (v(xcore.xswitches.p2top) gt v(avdd)/2)
let shifted = up * (v(xcore.ph1_h) gt v(avdd)/2) * (v(xcore.ph2_h) gt v(avdd)/2)
let step = time[1] - time[0]
let overlap_ns = mean(both) * length(both) * step * 1e9
let shifted_ns = mean(shifted) * length(shifted) * step * 1e9
let single = (time ge 20u) * (time lt 100u)
let iref_ua = 1e6 * mean(single * abs(i(vsense))) / mean(single)
echo "overlap_ns = $&overlap_ns"
echo "shifted_both_high_ns = $&shifted_ns"
echo "iref_ua = $&iref_ua"
.endc
.end
