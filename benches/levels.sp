levels: whole circuit, five static words from -0.9 to +0.9 of full scale

.param program=1
.include $ROOT/benches/imacal_whole.inc

* Each word is held for 80 frames: 48 to settle, then 32 whole frames averaged with a Hann window.
.param frame={390.625n * (1 + 4*(1 - speed))}
vframe framelength 0 {frame}
.tran 6.1035n {160n + 400*frame}
.save v(out) v(framelength)

.control
run
linearize
let frame = v(framelength)[0]
let words = vector(5)
let words[0] = -29491
let words[1] = -14746
let words[2] = 0
let words[3] = 14746
let words[4] = 29491
let worst = 0
let index = 0
while index < 5
  let start = 160n + (80 * index + 48) * frame
  let stop = start + 32 * frame
  let hann = (time ge start) * (time lt stop) * (1 - cos(2 * pi * (time - start) / (stop - start)))
  let level = mean(hann * v(out)) / mean(hann)
  let ideal = 1.5 + 1.2 * words[index] / 32768
  let error = (level - ideal) * 1000
  echo "word $&words[index]: level $&level V, error $&error mV"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let index = index + 1
end
echo "error_mv = $&worst"
.endc
.end
