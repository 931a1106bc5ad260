levels: whole circuit, one static word from -0.9 to +0.9 of full scale, settled at its start

* The levels bench runs this deck once for each of the five words, side by side. The logic loads the
* bit-true state of the word's frame 64 after reset, and the word's .ic line sets VO, VG and the pin
* to the ideal DCT state there.
.param program=1
.include $ROOT/benches/fixtures/supplies.inc
.include $ROOT/benches/fixtures/logic.inc
.include $ROOT/benches/fixtures/fixed_mode.inc
.include $ROOT/benches/fixtures/drivers_bridge.inc
.include $ROOT/benches/fixtures/core.inc

* RUN
* The word's lines give the stop time: the first frame after reset is a slow one, then its
* lead-in and window frames follow.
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
