midscale: whole circuit at the midscale word, pin error and AVDD current

.param program=0
.include $ROOT/benches/fixtures/supplies.inc
.include $ROOT/benches/fixtures/logic.inc
.include $ROOT/benches/fixtures/fixed_mode.inc
.include $ROOT/benches/fixtures/drivers_bridge.inc
.include $ROOT/benches/fixtures/core.inc
.ic v(xcore.vo)=1.5 v(xcore.vg)=1.5 v(out)=1.5

* RUN
* The first frame after reset is a slow one in either mode; frames 4 to 7 are averaged.
.param frame={390.625n * (1 + 4*(1 - speed))}
.param stop={160n + 1953.125n + 8*frame}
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
