settle: fast-mode charge transfer, all eight units from VREFN to VREFP

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vhalf half 0 {dvdd/2}
vrefp refp 0 2.7
vrefn refn 0 0.3
vcm cmsource 0 1.5
xrefpboard refp vrefp imacal_reference_board
xrefnboard refn vrefn imacal_reference_board
xcmboard cmsource vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc

* LOGIC STIMULUS
* Fast frames of eight 48.83 ns slots: PH1 in slots 1 and 2, PH2 in slots 4 to 7.
* Every unit holds VREFN for three frames, then VREFP from the fourth frame on.
vph1 ph1src 0 pulse(0 {dvdd} 48.83n 0.2n 0.2n 97.46n 390.625n)
vph2 ph2src 0 pulse(0 {dvdd} 195.31n 0.2n 0.2n 195.11n 390.625n)
vbits bitsrc 0 pwl(0 0 1171.675n 0 1171.875n {dvdd})
vspeed speedsrc 0 {dvdd}
* Each source reaches its level shifter through 500 Ohm, about a small kit buffer's output resistance.
rdrvph1 ph1src ph1 500
rdrvph2 ph2src ph2 500
rdrvspeed speedsrc speed 500
rdrv0 bitsrc t0 500
rdrv1 bitsrc t1 500
rdrv2 bitsrc t2 500
rdrv3 bitsrc t3 500
rdrv4 bitsrc t4 500
rdrv5 bitsrc t5 500
rdrv6 bitsrc t6 500
rdrv7 bitsrc t7 500

* CIRCUIT AND LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out mid 10k
vmid mid 0 1.65
cload out 0 100p

.include $ROOT/spice/imacal_core.sp
.ic v(xcore.vo)=0.3 v(xcore.vg)=1.5 v(out)=0.3
.save v(xcore.vo) v(xcore.vg) v(out) v(ph2) v(half) i(vavdd) v(stoptime)
vstoptime stoptime 0 1562n
* Switch nodes float while every switch is open, so the operating point needs a shunt.
.options method=gear reltol=1e-4 rshunt=1e10

.control
tran 0.2n 1562n
let edge = v(ph2) - v(half)
meas tran tedge when edge=0 rise=4
meas tran vfinal find v(xcore.vo) at=1561n
let error = abs(v(xcore.vo) - vfinal)
meas tran tlast when error=1.2m cross=last from=1369n to=1561n
let settle_ns = (tlast - tedge) * 1e9
echo "settle_ns = $&settle_ns"
let dvo = deriv(v(xcore.vo))
meas tran slewmax max dvo from=1369n to=1561n
let slew_v_us = slewmax / 1e6
echo "slew_v_us = $&slew_v_us"
meas tran vstart find v(xcore.vo) at=1171n
let step_v = vfinal - vstart
echo "step_v = $&step_v"

* RECORD FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata settle_record.txt v(xcore.vo) v(xcore.vg) v(out) v(ph2) v(stoptime)
.endc
.end
