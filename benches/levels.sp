levels: whole circuit, five static words from -0.9 to +0.9 of full scale

.param program=1
.include $ROOT/benches/imacal_whole.inc

* Each word is held for 64 frames: 40 to settle, then 24 whole frames averaged with a Hann window.
.param frame={390.625n * (1 + 4*(1 - speed))}
vframe framelength 0 {frame}
.tran 6.1035n {160n + 320*frame}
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
let measured = 0
let index = 0
while index < 5
  let start = 160n + (64 * index + 40) * frame
  let stop = start + 24 * frame
  unlet level error
  let hann = (time ge start) * (time lt stop) * (1 - cos(2 * pi * (time - start) / (stop - start)))
  let level = mean(hann * v(out)) / mean(hann)
  let ideal = 1.5 + 1.2 * words[index] / 32768
  let error = (level - ideal) * 1000
  let word = words[index]
  echo "word $&word: level $&level V, error $&error mV"
  let measured = measured + (error eq error)
  if abs(error) gt worst
    let worst = abs(error)
  end
  let index = index + 1
end
* A word that could not be measured leaves no figure, so the row fails.
if measured eq 5
  echo "error_mv = $&worst"
else
  echo "levels: only $&measured of 5 words measured"
end
.endc
.end
