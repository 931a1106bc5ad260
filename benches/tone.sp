tone: whole circuit, fast mode, 2 kHz at -1 dBFS, one tone period after settling

.param speed=1
.param program=2
.include $ROOT/benches/imacal_whole.inc

* 64 frames to settle, then one tone period of 1280 frames written for the post script
.param frame=390.625n
.tran 6.1035n {160n + 1344*frame} {160n + 64*frame}
.save v(out)

.control
run
linearize
wrdata tone_out.txt v(out)
.endc
.end
