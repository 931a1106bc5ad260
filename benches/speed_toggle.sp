speed_toggle: whole circuit at the midscale word, SPEED from fast to slow and back mid-frame

.param program=0
.include $ROOT/benches/fixtures/supplies.inc
.include $ROOT/benches/fixtures/logic.inc
.include $ROOT/benches/fixtures/drivers_bridge.inc
.include $ROOT/benches/fixtures/core.inc
.ic v(xcore.vo)=1.5 v(xcore.vg)=1.5 v(out)=1.5

* MODE
* Frame 0 runs slow from slot 6 to 46, then fast frames. SPEED falls in the middle of slot 89 (frame 6),
* so frames 7 to 10 run slow from slot 94, and rises in the middle of slot 235, so frame 11 on runs
* fast from slot 254. Both edges take 2 ns.
.param slot=48.828125n
vspeed speedsource 0 pwl(0 {dvdd} {89.5*slot} {dvdd} {89.5*slot + 2n} 0 {235.5*slot} 0 {235.5*slot + 2n} {dvdd})

* EDGE MARKS
* Breakpoints 2 ns and 0.5 ns before every rising clock edge, since the frame length changes
* (fixed_mode.inc marks only the active edges of one mode).
vedgemark edgemark 0 pulse(0 1 {slot - 2n} 1.5n 1.5n {slot - 1.5n} {2*slot})
redgemark edgemark 0 1meg

* RUN
* Twelve fast frames follow the return to the fast mode.
.param stop={351*slot}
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
