# Records of the whole-circuit decks

The post scripts read one raw record per deck and check the codes at the switches against the bit-true
loop before they print a figure. A deck writes its record without `linearize`, so that a transient that
stopped early shows as a record short of its stop time rather than as one padded with zeros.

## What a deck writes

```
vstoptime stoptime 0 {stop}
.save v(out) v(take) v(xcore.ph1_h) v(avdd) v(dvdd) v(stoptime)
.save v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6) v(xcore.b7)
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata RECORD v(out) v(take) v(xcore.ph1_h) v(avdd) v(dvdd) v(stoptime) v(xcore.b0) ... v(xcore.b7)
.endc
```

| column | meaning |
|---|---|
| v(take) | DIN_TAKE through a dac_bridge (0 to DVDD); its rising edges after reset start the frames |
| v(xcore.b0) to v(xcore.b7) | THERM after the level shifters; bit i drives unit i |
| v(xcore.ph1_h) | PH1 after its level shifter; the bits are sampled in the middle of its pulse |
| v(avdd), v(dvdd) | thresholds at 0.2, 0.5 and 0.8 of the own supply; a bit between 0.2 and 0.8 fails the record |
| v(out) | the pin |
| v(stoptime) | the transient's stop time, a constant source |

`numdgt=12` keeps neighbouring time points apart in the text; the reader refuses a time that does not rise.

## Frames and stop time

Frame 0 starts at the third rising clock edge after RST_N rises at 150 ns (six slots) and runs slow
(40 slots) in both modes, because SPEED is synchronised from reset. A record that must hold N whole
frames stops at `imacal.segment.stop_time(N, speed)`; the present `160n + N*frame` holds N - 5 whole fast
frames, or N - 1 slow ones.

## Figures

| deck | call | figures |
|---|---|---|
| midscale | `benches/whole_post.py midscale`: `imacal.codes.transfer_errors` of the pin against the ideal DCT output, then `window_mean` over frames 4 to 7 | error_mv, idd_ua, code_errors, frames |
| levels | `benches/levels_words.py`: `imacal.levels.prepare`, one ngspice run a word, then `imacal.levels.evaluate`, which takes `imacal.codes.window_means` of the pin and the ideal DCT output over frames 4 to 11 of each word | error_mv (worst word), raw_error_mv, code_errors, frames |
| tone | `benches/tone_segments.py`: `imacal.tone.prepare`, one ngspice run a segment, then `imacal.tone.evaluate` | sndr_db, code_errors, frames |

Every whole-circuit command runs a deck once more with `reltol=5e-4 xtrtol=7` when its record is short of the
stop time (imacal/runner.py). The raw error of a levels window against the word's own level is the window's
pin less 1.5 V + 1.2 V x word / 32768. Each levels word runs in its own folder `wordK/`, whose `word.inc` is
made as a tone segment's is, for the static program of word K, with `+level=K` among the plusargs.

Each tone segment runs in its own folder `segmentJ/` and writes `whole_record.txt` there. A segment whose
transient stops early keeps the whole frames of that record, and the rest of its kept frames run in
`segmentJ/rest/` as a segment of their own, with its own lead-in (`imacal.segment.split`). Its `segment.inc`
holds `.param first_frame lead_in kept stop`, the `.model logic` line whose sim_args carry the state of
its first frame as plusargs, and the `.ic` of VO, VG and the pin from the ideal DAC before that frame.
