model_glitch: the switch array and OTA held at five levels for a frame, and one frame of a one-level step

* SUPPLY AND REFERENCES
vavdd avdd 0 {vdd}
vrefp refp 0 2.7
vrefn refn 0 0.3
vcm cmsource 0 1.5
xrefpboard refp vrefp imacal_reference_board
xrefnboard refn vrefn imacal_reference_board
xcmboard cmsource vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc
vspeed speed_source 0 {vdd}
rspeed speed_source speed_h 10k

* PHASES AND BITS
* AVDD-level bench sources, fast frames as model_step: the run starts in slot 5 of frame 0 with PH2 on
* and ends with frame 1, which holds each array's code; the sixth array gets one more unit at its start.
.param frame=390.625n edge=0.2n start={3*frame/8}
vph1 ph1src 0 pulse(0 {vdd} 195.31n 0.2n 0.2n 97.46n 390.625n)
vph2 ph2src 0 pulse({vdd} 0 146.48n 0.2n 0.2n 195.11n 390.625n)
rph1 ph1src ph1 100
rph2 ph2src ph2 100
vhigh hi 0 {vdd}
vlow lo 0 0
vstep stepbit 0 pwl(0 0 {start-edge} 0 {start} {vdd})

* ARRAYS AT 0.6, 0.9, 1.5, 2.1 AND 2.4 V, AND A STEP FROM 1.5 V
* Codes 1, 2, 4, 6 and 7 held, and code 4 to 5, each with its own bias, OTA and buffer into the pin's load.
vmid mid 0 1.65
xbias0v6 avdd 0 speed_h ib_ota0v6 ib_buf0v6 imacal_bias
xswitches0v6 avdd 0 vrefp vrefn vcm vg0v6 vo0v6 ph1 ph2 hi lo lo lo lo lo lo lo imacal_switches
xota0v6 avdd 0 vcm vg0v6 vo0v6 ib_ota0v6 speed_h imacal_ota
xbuffer0v6 avdd 0 vo0v6 out0v6 out0v6 ib_buf0v6 speed_h imacal_buffer
rload0v6 out0v6 mid 10k
cload0v6 out0v6 0 100p
xbias0v9 avdd 0 speed_h ib_ota0v9 ib_buf0v9 imacal_bias
xswitches0v9 avdd 0 vrefp vrefn vcm vg0v9 vo0v9 ph1 ph2 hi hi lo lo lo lo lo lo imacal_switches
xota0v9 avdd 0 vcm vg0v9 vo0v9 ib_ota0v9 speed_h imacal_ota
xbuffer0v9 avdd 0 vo0v9 out0v9 out0v9 ib_buf0v9 speed_h imacal_buffer
rload0v9 out0v9 mid 10k
cload0v9 out0v9 0 100p
xbias1v5 avdd 0 speed_h ib_ota1v5 ib_buf1v5 imacal_bias
xswitches1v5 avdd 0 vrefp vrefn vcm vg1v5 vo1v5 ph1 ph2 hi hi hi hi lo lo lo lo imacal_switches
xota1v5 avdd 0 vcm vg1v5 vo1v5 ib_ota1v5 speed_h imacal_ota
xbuffer1v5 avdd 0 vo1v5 out1v5 out1v5 ib_buf1v5 speed_h imacal_buffer
rload1v5 out1v5 mid 10k
cload1v5 out1v5 0 100p
xbias2v1 avdd 0 speed_h ib_ota2v1 ib_buf2v1 imacal_bias
xswitches2v1 avdd 0 vrefp vrefn vcm vg2v1 vo2v1 ph1 ph2 hi hi hi hi hi hi lo lo imacal_switches
xota2v1 avdd 0 vcm vg2v1 vo2v1 ib_ota2v1 speed_h imacal_ota
xbuffer2v1 avdd 0 vo2v1 out2v1 out2v1 ib_buf2v1 speed_h imacal_buffer
rload2v1 out2v1 mid 10k
cload2v1 out2v1 0 100p
xbias2v4 avdd 0 speed_h ib_ota2v4 ib_buf2v4 imacal_bias
xswitches2v4 avdd 0 vrefp vrefn vcm vg2v4 vo2v4 ph1 ph2 hi hi hi hi hi hi hi lo imacal_switches
xota2v4 avdd 0 vcm vg2v4 vo2v4 ib_ota2v4 speed_h imacal_ota
xbuffer2v4 avdd 0 vo2v4 out2v4 out2v4 ib_buf2v4 speed_h imacal_buffer
rload2v4 out2v4 mid 10k
cload2v4 out2v4 0 100p

xbiasstep avdd 0 speed_h ib_otastep ib_bufstep imacal_bias
xswitchesstep avdd 0 vrefp vrefn vcm vgstep vostep ph1 ph2 hi hi hi hi stepbit lo lo lo imacal_switches
xotastep avdd 0 vcm vgstep vostep ib_otastep speed_h imacal_ota
xbufferstep avdd 0 vostep outstep outstep ib_bufstep speed_h imacal_buffer
rloadstep outstep mid 10k
cloadstep outstep 0 100p

.ic v(vostep)=1.5 v(vgstep)=1.5 v(outstep)=1.5 v(vo0v6)=0.6 v(vg0v6)=1.5 v(out0v6)=0.6 v(vo0v9)=0.9 v(vg0v9)=1.5 v(out0v9)=0.9 v(vo1v5)=1.5 v(vg1v5)=1.5 v(out1v5)=1.5 v(vo2v1)=2.1 v(vg2v1)=1.5 v(out2v1)=2.1 v(vo2v4)=2.4 v(vg2v4)=1.5 v(out2v4)=2.4
vstoptime stoptime 0 546.875n
.save v(vo0v6) v(vo0v9) v(vo1v5) v(vo2v1) v(vo2v4) v(vostep) v(stoptime)
.options klu method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 546.875n 0 5n
wrdata glitch_record.txt v(vo0v6) v(vo0v9) v(vo1v5) v(vo2v1) v(vo2v4) v(vostep) v(stoptime)
.endc
.end
