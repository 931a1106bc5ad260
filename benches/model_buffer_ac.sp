buffer dynamics for the model: AC response at levels through the swing, and a full-scale step

* The caller sets speed after the includes.
.include $ROOT/benches/fixtures/buffer_alone.inc

* INPUT
* DC level for the AC runs; the pulse is the transient's full-scale step up and back down.
vin input_source 0 dc 1.5 ac 1 pulse(0.3 2.7 100n 1n 1n 1.9u 4u)
vstoptime stoptime 0 4u

.options method=gear reltol=1e-5
.save v(out) v(inp) v(stoptime)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* AC AT 17 LEVELS
* From VO to the pin, 100 kHz to 300 MHz; one block of rows a level, in the order of the loop.
set appendwrite
foreach level 0.30 0.45 0.60 0.75 0.90 1.05 1.20 1.35 1.50 1.65 1.80 1.95 2.10 2.25 2.40 2.55 2.70
  alter vin dc = $level
  ac dec 20 100k 300meg
  let gain_real = real(v(out)/v(inp))
  let gain_imag = imag(v(out)/v(inp))
  wrdata model_buffer_ac.txt gain_real gain_imag
  destroy
end

* FULL-SCALE STEP
unset appendwrite
* Up from 0.3 V at 100 ns and down from 2.7 V at 2 us.
tran 0.5n 4u 0 1n
wrdata model_buffer_step.txt v(out) v(inp) v(stoptime)
.endc
.end
