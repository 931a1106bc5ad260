tone: whole circuit, fast mode, 2 kHz at -1 dBFS, one segment of the tone record

* The tone bench runs this deck once for each segment, side by side. The segment's first frame and
* the DCT state before it come from the bit-true loop: the wrapper loads the logic's state after reset,
* and the segment's .ic line sets VO, VG and the pin.
.param speed=1
.param program=2
.include $ROOT/benches/fixtures/supplies.inc
.include $ROOT/benches/fixtures/logic.inc
.include $ROOT/benches/fixtures/fixed_mode.inc
.include $ROOT/benches/fixtures/drivers_bridge.inc
.include $ROOT/benches/fixtures/core.inc

* RUN
* The segment's lines give the stop time: the first frame after reset is a slow one,
* then its lead-in and kept frames follow.
vstoptime stoptime 0 {stop}
.tran 6.1035n {stop} 0 48.828n
.save v(out) v(take) v(xcore.ph1_h) v(xcore.ph2_h) v(xcore.vo) v(xcore.vg) v(avdd) v(dvdd) i(vavdd) v(stoptime)
.save v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6) v(xcore.b7)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata whole_record.txt v(out) v(take) v(xcore.ph1_h) v(xcore.ph2_h) v(xcore.vo) v(xcore.vg) v(avdd) v(dvdd) i(vavdd) v(stoptime) v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6) v(xcore.b7)
.endc
.end
