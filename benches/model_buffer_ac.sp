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

* AC AT 33 LEVELS
* From VO to the pin, 100 kHz to 300 MHz; one block of rows a level, in the order of the loop.
set appendwrite
foreach level 0.300 0.375 0.450 0.525 0.600 0.675 0.750 0.825 0.900 0.975 1.050 1.125 1.200 1.275 1.350 1.425 1.500 1.575 1.650 1.725 1.800 1.875 1.950 2.025 2.100 2.175 2.250 2.325 2.400 2.475 2.550 2.625 2.700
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
