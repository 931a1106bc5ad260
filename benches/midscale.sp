midscale: whole circuit at the midscale word, pin error and AVDD current

.param program=0
.include $ROOT/benches/imacal_whole.inc

* 16 frames to settle, then 24 whole frames averaged
.param frame={390.625n * (1 + 4*(1 - speed))}
vwindowstart windowstart 0 {160n + 16*frame}
vwindowstop windowstop 0 {160n + 40*frame}
.tran 6.1035n {160n + 40*frame}
.save v(out) i(vavdd) v(windowstart) v(windowstop)

.control
run
linearize
let start = v(windowstart)[0]
let stop = v(windowstop)[0]
let inside = (time ge start) * (time lt stop)
let hann = inside * (1 - cos(2 * pi * (time - start) / (stop - start)))
let level = mean(hann * v(out)) / mean(hann)
let error_mv = (level - 1.5) * 1000
let idd_ua = -1e6 * mean(inside * i(vavdd)) / mean(inside)
echo "error_mv = $&error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
