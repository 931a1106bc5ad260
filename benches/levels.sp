levels: whole circuit, five static words from -0.9 to +0.9 of full scale

.param program=1
.include $ROOT/benches/fixtures/supplies.inc
.include $ROOT/benches/fixtures/logic.inc
.include $ROOT/benches/fixtures/fixed_mode.inc
.include $ROOT/benches/fixtures/drivers_kit.inc
.include $ROOT/benches/fixtures/core.inc
.ic v(xcore.vo)=1.5 v(xcore.vg)=1.5 v(out)=1.5

* RUN
* The first frame after reset is a slow one in either mode, then five words of 16 frames each.
.param frame={390.625n * (1 + 4*(1 - speed))}
.param stop={160n + 1953.125n + 81*frame}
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
