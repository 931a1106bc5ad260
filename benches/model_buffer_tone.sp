buffer transfer for the model: a tone at the pin load

* The caller sets speed, tone_hz, amplitude and steps (the fewest time points a period) after the includes.
.include $ROOT/benches/fixtures/buffer_alone.inc

* INPUT
vin input_source 0 sin(1.5 {amplitude} {tone_hz})

* SETTLE, THEN TWO WHOLE PERIODS
* Half a period settles the pin from its operating point at 1.5 V: the two periods then differ by
* about 1e-11 V. The record starts 1% of a period before the two periods that the caller reads.
.param period={1/tone_hz}
.param stop={2.5*period}
.csparam stop={stop}
.csparam start={0.49*period}
.csparam maximum_step={period/steps}
vstoptime stoptime 0 {stop}

.options method=gear reltol=1e-5
.save v(out) v(stoptime)

.control
tran $&maximum_step $&stop $&start $&maximum_step
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_buffer_tone.txt v(out) v(stoptime)
.endc
.end
