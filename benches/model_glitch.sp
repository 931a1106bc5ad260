model_glitch: the switch array and OTA held at each code's level for a frame, and one frame of a one-level step

* SUPPLY AND REFERENCES
* Each array has its own boards below: ten arrays on one board would droop its references.
vavdd avdd 0 {vdd}
vrefp refp 0 2.7
vrefn refn 0 0.3
vcm cmsource 0 1.5
.include $ROOT/benches/fixtures/references.inc
vspeed speed_source 0 {vdd}
rspeed speed_source speed_h 10k

* PHASES AND BITS
* AVDD-level bench sources, fast frames as model_step: the run starts in slot 5 of frame 0 with PH2 on
* and ends with frame 1, which holds each array's code; the step array gets one more unit at its start.
.param frame=390.625n edge=0.2n start={3*frame/8}
vph1 ph1src 0 pulse(0 {vdd} 195.31n 0.2n 0.2n 97.46n 390.625n)
vph2 ph2src 0 pulse({vdd} 0 146.48n 0.2n 0.2n 195.11n 390.625n)
rph1 ph1src ph1 100
rph2 ph2src ph2 100
vhigh hi 0 {vdd}
vlow lo 0 0
vstep stepbit 0 pwl(0 0 {start-edge} 0 {start} {vdd})

* ARRAYS AT EACH CODE'S LEVEL, AND A STEP FROM 1.5 V
* Codes 0 to 8 held, and code 4 to 5, each with its own bias, OTA and buffer into the pin's load.
vmid mid 0 1.65
xrefpboard0v3 refp vrefp0v3 imacal_reference_board
xrefnboard0v3 refn vrefn0v3 imacal_reference_board
xcmboard0v3 cmsource vcm0v3 imacal_reference_board
xbias0v3 avdd 0 speed_h ib_ota0v3 ib_buf0v3 imacal_bias
xswitches0v3 avdd 0 vrefp0v3 vrefn0v3 vcm0v3 vg0v3 vo0v3 ph1 ph2 lo lo lo lo lo lo lo lo imacal_switches
xota0v3 avdd 0 vcm0v3 vg0v3 vo0v3 ib_ota0v3 speed_h imacal_ota
xbuffer0v3 avdd 0 vo0v3 out0v3 out0v3 ib_buf0v3 speed_h imacal_buffer
rload0v3 out0v3 mid 10k
cload0v3 out0v3 0 100p
xrefpboard0v6 refp vrefp0v6 imacal_reference_board
xrefnboard0v6 refn vrefn0v6 imacal_reference_board
xcmboard0v6 cmsource vcm0v6 imacal_reference_board
xbias0v6 avdd 0 speed_h ib_ota0v6 ib_buf0v6 imacal_bias
xswitches0v6 avdd 0 vrefp0v6 vrefn0v6 vcm0v6 vg0v6 vo0v6 ph1 ph2 hi lo lo lo lo lo lo lo imacal_switches
xota0v6 avdd 0 vcm0v6 vg0v6 vo0v6 ib_ota0v6 speed_h imacal_ota
xbuffer0v6 avdd 0 vo0v6 out0v6 out0v6 ib_buf0v6 speed_h imacal_buffer
rload0v6 out0v6 mid 10k
cload0v6 out0v6 0 100p
xrefpboard0v9 refp vrefp0v9 imacal_reference_board
xrefnboard0v9 refn vrefn0v9 imacal_reference_board
xcmboard0v9 cmsource vcm0v9 imacal_reference_board
xbias0v9 avdd 0 speed_h ib_ota0v9 ib_buf0v9 imacal_bias
xswitches0v9 avdd 0 vrefp0v9 vrefn0v9 vcm0v9 vg0v9 vo0v9 ph1 ph2 hi hi lo lo lo lo lo lo imacal_switches
xota0v9 avdd 0 vcm0v9 vg0v9 vo0v9 ib_ota0v9 speed_h imacal_ota
xbuffer0v9 avdd 0 vo0v9 out0v9 out0v9 ib_buf0v9 speed_h imacal_buffer
rload0v9 out0v9 mid 10k
cload0v9 out0v9 0 100p
xrefpboard1v2 refp vrefp1v2 imacal_reference_board
xrefnboard1v2 refn vrefn1v2 imacal_reference_board
xcmboard1v2 cmsource vcm1v2 imacal_reference_board
xbias1v2 avdd 0 speed_h ib_ota1v2 ib_buf1v2 imacal_bias
xswitches1v2 avdd 0 vrefp1v2 vrefn1v2 vcm1v2 vg1v2 vo1v2 ph1 ph2 hi hi hi lo lo lo lo lo imacal_switches
xota1v2 avdd 0 vcm1v2 vg1v2 vo1v2 ib_ota1v2 speed_h imacal_ota
xbuffer1v2 avdd 0 vo1v2 out1v2 out1v2 ib_buf1v2 speed_h imacal_buffer
rload1v2 out1v2 mid 10k
cload1v2 out1v2 0 100p
xrefpboard1v5 refp vrefp1v5 imacal_reference_board
xrefnboard1v5 refn vrefn1v5 imacal_reference_board
xcmboard1v5 cmsource vcm1v5 imacal_reference_board
xbias1v5 avdd 0 speed_h ib_ota1v5 ib_buf1v5 imacal_bias
xswitches1v5 avdd 0 vrefp1v5 vrefn1v5 vcm1v5 vg1v5 vo1v5 ph1 ph2 hi hi hi hi lo lo lo lo imacal_switches
xota1v5 avdd 0 vcm1v5 vg1v5 vo1v5 ib_ota1v5 speed_h imacal_ota
xbuffer1v5 avdd 0 vo1v5 out1v5 out1v5 ib_buf1v5 speed_h imacal_buffer
rload1v5 out1v5 mid 10k
cload1v5 out1v5 0 100p
xrefpboard1v8 refp vrefp1v8 imacal_reference_board
xrefnboard1v8 refn vrefn1v8 imacal_reference_board
xcmboard1v8 cmsource vcm1v8 imacal_reference_board
xbias1v8 avdd 0 speed_h ib_ota1v8 ib_buf1v8 imacal_bias
xswitches1v8 avdd 0 vrefp1v8 vrefn1v8 vcm1v8 vg1v8 vo1v8 ph1 ph2 hi hi hi hi hi lo lo lo imacal_switches
xota1v8 avdd 0 vcm1v8 vg1v8 vo1v8 ib_ota1v8 speed_h imacal_ota
xbuffer1v8 avdd 0 vo1v8 out1v8 out1v8 ib_buf1v8 speed_h imacal_buffer
rload1v8 out1v8 mid 10k
cload1v8 out1v8 0 100p
xrefpboard2v1 refp vrefp2v1 imacal_reference_board
xrefnboard2v1 refn vrefn2v1 imacal_reference_board
xcmboard2v1 cmsource vcm2v1 imacal_reference_board
xbias2v1 avdd 0 speed_h ib_ota2v1 ib_buf2v1 imacal_bias
xswitches2v1 avdd 0 vrefp2v1 vrefn2v1 vcm2v1 vg2v1 vo2v1 ph1 ph2 hi hi hi hi hi hi lo lo imacal_switches
xota2v1 avdd 0 vcm2v1 vg2v1 vo2v1 ib_ota2v1 speed_h imacal_ota
xbuffer2v1 avdd 0 vo2v1 out2v1 out2v1 ib_buf2v1 speed_h imacal_buffer
rload2v1 out2v1 mid 10k
cload2v1 out2v1 0 100p
xrefpboard2v4 refp vrefp2v4 imacal_reference_board
xrefnboard2v4 refn vrefn2v4 imacal_reference_board
xcmboard2v4 cmsource vcm2v4 imacal_reference_board
xbias2v4 avdd 0 speed_h ib_ota2v4 ib_buf2v4 imacal_bias
xswitches2v4 avdd 0 vrefp2v4 vrefn2v4 vcm2v4 vg2v4 vo2v4 ph1 ph2 hi hi hi hi hi hi hi lo imacal_switches
xota2v4 avdd 0 vcm2v4 vg2v4 vo2v4 ib_ota2v4 speed_h imacal_ota
xbuffer2v4 avdd 0 vo2v4 out2v4 out2v4 ib_buf2v4 speed_h imacal_buffer
rload2v4 out2v4 mid 10k
cload2v4 out2v4 0 100p
xrefpboard2v7 refp vrefp2v7 imacal_reference_board
xrefnboard2v7 refn vrefn2v7 imacal_reference_board
xcmboard2v7 cmsource vcm2v7 imacal_reference_board
xbias2v7 avdd 0 speed_h ib_ota2v7 ib_buf2v7 imacal_bias
xswitches2v7 avdd 0 vrefp2v7 vrefn2v7 vcm2v7 vg2v7 vo2v7 ph1 ph2 hi hi hi hi hi hi hi hi imacal_switches
xota2v7 avdd 0 vcm2v7 vg2v7 vo2v7 ib_ota2v7 speed_h imacal_ota
xbuffer2v7 avdd 0 vo2v7 out2v7 out2v7 ib_buf2v7 speed_h imacal_buffer
rload2v7 out2v7 mid 10k
cload2v7 out2v7 0 100p

xrefpboardstep refp vrefpstep imacal_reference_board
xrefnboardstep refn vrefnstep imacal_reference_board
xcmboardstep cmsource vcmstep imacal_reference_board
xbiasstep avdd 0 speed_h ib_otastep ib_bufstep imacal_bias
xswitchesstep avdd 0 vrefpstep vrefnstep vcmstep vgstep vostep ph1 ph2 hi hi hi hi stepbit lo lo lo imacal_switches
xotastep avdd 0 vcmstep vgstep vostep ib_otastep speed_h imacal_ota
xbufferstep avdd 0 vostep outstep outstep ib_bufstep speed_h imacal_buffer
rloadstep outstep mid 10k
cloadstep outstep 0 100p

.ic v(vostep)=1.5 v(vgstep)=1.5 v(outstep)=1.5 v(vo0v3)=0.3 v(vg0v3)=1.5 v(out0v3)=0.3 v(vo0v6)=0.6 v(vg0v6)=1.5 v(out0v6)=0.6 v(vo0v9)=0.9 v(vg0v9)=1.5 v(out0v9)=0.9 v(vo1v2)=1.2 v(vg1v2)=1.5 v(out1v2)=1.2 v(vo1v5)=1.5 v(vg1v5)=1.5 v(out1v5)=1.5 v(vo1v8)=1.8 v(vg1v8)=1.5 v(out1v8)=1.8 v(vo2v1)=2.1 v(vg2v1)=1.5 v(out2v1)=2.1 v(vo2v4)=2.4 v(vg2v4)=1.5 v(out2v4)=2.4 v(vo2v7)=2.7 v(vg2v7)=1.5 v(out2v7)=2.7
vstoptime stoptime 0 546.875n
.save v(vo0v3) v(vg0v3) v(vo0v6) v(vg0v6) v(vo0v9) v(vg0v9) v(vo1v2) v(vg1v2) v(vo1v5) v(vg1v5) v(vo1v8) v(vg1v8) v(vo2v1) v(vg2v1) v(vo2v4) v(vg2v4) v(vo2v7) v(vg2v7) v(vostep) v(stoptime)
.options klu method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 546.875n 0 5n
wrdata glitch_record.txt v(vo0v3) v(vg0v3) v(vo0v6) v(vg0v6) v(vo0v9) v(vg0v9) v(vo1v2) v(vg1v2) v(vo1v5) v(vg1v5) v(vo1v8) v(vg1v8) v(vo2v1) v(vg2v1) v(vo2v4) v(vg2v4) v(vo2v7) v(vg2v7) v(vostep) v(stoptime)
.endc
.end
