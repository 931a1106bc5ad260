filter ripple: vf with the mux and the buffer's input as load, VO held at a level

* SUPPLY, VCM, BIAS AND PHASES
.param hold=1
.include $ROOT/benches/fixtures/filter_supplies.inc
.include $ROOT/benches/fixtures/filter_bias.inc
.include $ROOT/benches/fixtures/filter_phases.inc

* INPUT
vsource vo_source 0 {level}
.include $ROOT/benches/fixtures/filter_source.inc

* FILTER
xfilter avdd 0 vcm vo vf ph1 ph2 filter_h ib_filter imacal_filter

* MUX
* Two transmission gates at the buffer's input, FILTER = 1: vf's gate on, VO's off. A stand-in until the mux
* cell lands, with the plan's sizes.
xmuxfiltern input avdd vf 0 sg13_hv_nmos w=2u l=0.45u
xmuxfilterp input 0 vf avdd sg13_hv_pmos w=4u l=0.45u
xmuxdacn input 0 vo 0 sg13_hv_nmos w=2u l=0.45u
xmuxdacp input avdd vo avdd sg13_hv_pmos w=4u l=0.45u

* BUFFER AND PIN LOAD
* The buffer has a bias block of its own, so that the filter's stand-in sink can share none of it.
xbiasbuffer avdd 0 speed_h ib_ota_buffer ib_buffer imacal_bias
xmotabuffer ib_ota_buffer ib_ota_buffer avdd avdd sg13_hv_pmos w=40u l=4u ng=4
xbuffer avdd 0 input out out ib_buffer speed_h imacal_buffer
vloadmid loadmid 0 1.65
rload out loadmid 10k
cload out 0 100p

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

* RECORD
* The post script reads the last 8 frames of 16.
vframe frameperiod 0 {frame}
vslot slotperiod 0 {slot}
.param stop={16*frame + slot}
.csparam stop={stop}
vstoptime stoptime 0 {stop}
.save v(vf) v(input) v(out) v(frameperiod) v(slotperiod) v(stoptime)
* Switch nodes float while every switch is open, so the operating point needs a shunt. The frame starts in the
* gap, every phase low; the amplifiers' operating point needs gmin below its default, as in their own benches.
.nodeset v(xfilter.xnetwork.p1)=0 v(xfilter.xnetwork.p2)=0 v(xfilter.xnetwork.p1top)=0 v(xfilter.xnetwork.p2top)=0
.options method=gear reltol=1e-5 rshunt=1e10 gmin=1e-15

.control
tran 0.2n $&stop
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata filter_ripple.txt v(vf) v(input) v(out) v(frameperiod) v(slotperiod) v(stoptime)
.endc
.end
