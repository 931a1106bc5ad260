filter THD: a 2 kHz tone at -1 dBFS sampled as VO would be, fast mode

* SUPPLY, VCM, BIAS AND PHASES
.param hold=1
.include $ROOT/benches/fixtures/filter_supplies.inc
.include $ROOT/benches/fixtures/filter_bias.inc
.include $ROOT/benches/fixtures/filter_phases.inc

* INPUT
* 1.0695 V peak about VCM (-1 dBFS of 1.2 V), 1280 frames a period at fs = 2.56 MHz. VO takes frame n's value
* at the end of the tracking window of frame n - 1 (PH2 start + 20.15 ns), so that frame n holds
* u[n] = 1.5 + amplitude*sin(2*pi*n/1280); frame 0 holds 1.5 from the start.
.param amplitude=1.0695011 period_frames=1280 sample_time={ph2start + 20.15n}
bsource vo_source 0 v = time < 30n ? 1.5 : 1.5 + {amplitude}*sin(2*pi*(time - {sample_time} + {frame})/({period_frames}*{frame}))
.include $ROOT/benches/fixtures/filter_source.inc

* FILTER
xfilter avdd 0 vcm vo vf ph1 ph2 filter_h ib_filter imacal_filter

* OPERATING POINT
* The filter starts in the tone's steady state, the integrators' outputs as the charge equations give them at
* frame 0 (imacal/filter_model.py), so 128 frames take away what the amplifiers' offsets and gain leave.
* Until 2 ns, in the gap, an ideal switch from each integrator's output to its virtual ground, through the
* output's offset from VCM, closes its loop at DC; the floating plates start as phase 2 leaves them.
.param start_va1=1.359072 start_vb1=1.300008 start_va2=1.578918 start_vf=1.213158
vdcopen dcopen 0 pwl(0 1 2n 1 2.1n 0)
.model dcpath sw vt=0.5 vh=0.1 ron=1 roff=1e15
sdca1 xfilter.va1 dca1 dcopen 0 dcpath
vdca1 dca1 xfilter.vga1 {start_va1 - 1.5}
sdcb1 xfilter.vb1 dcb1 dcopen 0 dcpath
vdcb1 dcb1 xfilter.vgb1 {start_vb1 - 1.5}
sdca2 xfilter.va2 dca2 dcopen 0 dcpath
vdca2 dca2 xfilter.vga2 {start_va2 - 1.5}
sdcb2 vf dcb2 dcopen 0 dcpath
vdcb2 dcb2 xfilter.vgb2 {start_vf - 1.5}
.ic v(xfilter.xnetwork.tin)=1.5 v(xfilter.xnetwork.tb1)={start_vb1} v(xfilter.xnetwork.ta1)={start_va1}
+ v(xfilter.xnetwork.ta2)={start_va2} v(xfilter.xnetwork.tf)={start_vf}
+ v(xfilter.xnetwork.sa1)=1.5 v(xfilter.xnetwork.sb1d)=1.5 v(xfilter.xnetwork.sb1)=1.5 v(xfilter.xnetwork.sa2n)=1.5
+ v(xfilter.xnetwork.sa2)=1.5 v(xfilter.xnetwork.sb2)=1.5

* FRAME RECORD
* The post script reads vo and vf once a frame, in the middle of the gap that starts it, over the last period.
vframe frameperiod 0 {frame}
vslot slotperiod 0 {slot}
.param stop={(128 + period_frames)*frame + slot}
.csparam stop={stop}
vstoptime stoptime 0 {stop}
.save v(vo) v(vf) v(frameperiod) v(slotperiod) v(stoptime)
* Switch nodes float while every switch is open, so the operating point needs a shunt. The frame starts in the
* gap, every phase low; the amplifiers' operating point needs gmin below its default, as in their own benches.
.nodeset v(xfilter.xnetwork.p1)=0 v(xfilter.xnetwork.p2)=0 v(xfilter.xnetwork.p1top)=0 v(xfilter.xnetwork.p2top)=0
.options method=gear reltol=1e-4 rshunt=1e10 gmin=1e-15

.control
tran 1n $&stop
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata filter_thd.txt v(vo) v(vf) v(frameperiod) v(slotperiod) v(stoptime)
.endc
.end
