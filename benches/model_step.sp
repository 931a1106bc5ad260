model_step: fast-mode frames of no change and of the largest step, for injected charge and slew rate

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp 0 2.7
vrefn refn 0 0.3
vcm cmsource 0 1.5
xrefpboard refp vrefp imacal_reference_board
xrefnboard refn vrefn imacal_reference_board
xcmboard cmsource vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc

* LOGIC STIMULUS
* Fast frames of eight 48.83 ns slots: PH1 in slots 1 and 2, PH2 in slots 4 to 7. The run starts in slot 5
* of frame 0, with every switch of phase 2 closed, so that no plate floats at the operating point; frame k
* then starts at 146.48 ns + (k - 1) 390.625 ns.
* Codes by frame: 0 0 8. No unit changes in frame 1, and in frame 2 every unit goes from VREFN to VREFP.
.param frame=390.625n edge=0.2n start={3*frame/8}
vph1 ph1src 0 pulse(0 {dvdd} 195.31n 0.2n 0.2n 97.46n 390.625n)
vph2 ph2src 0 pulse({dvdd} 0 146.48n 0.2n 0.2n 195.11n 390.625n)
vbits bitssrc 0 pwl(0 0 {start+frame-edge} 0 {start+frame} {dvdd})
vspeed speedsrc 0 {dvdd}
* Each source reaches its level shifter through 500 Ohm, about a small kit buffer's output resistance.
rdrvph1 ph1src ph1 500
rdrvph2 ph2src ph2 500
rdrvspeed speedsrc speed 500
rdrv0 bitssrc t0 500
rdrv1 bitssrc t1 500
rdrv2 bitssrc t2 500
rdrv3 bitssrc t3 500
rdrv4 bitssrc t4 500
rdrv5 bitssrc t5 500
rdrv6 bitssrc t6 500
rdrv7 bitssrc t7 500

* CIRCUIT AND LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out mid 10k
vmid mid 0 1.65
cload out 0 100p

.include $ROOT/spice/imacal_core.sp
.ic v(xcore.vo)=0.3 v(xcore.vg)=1.5 v(out)=0.3
vstoptime stoptime 0 927.734375n
.save v(xcore.vo) v(xcore.vg) v(ph2src) v(xcore.xswitches.p2top) v(stoptime)
* chgtol=1e-15 takes 60 % more time points and moves the injected charge by 13 aC, the slew rate by 0.1 %.
.options klu method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 927.734375n 0 5n
wrdata step_record.txt v(xcore.vo) v(xcore.vg) v(ph2src) v(xcore.xswitches.p2top) v(stoptime)
.endc
.end
