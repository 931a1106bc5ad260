buffer transfer for the model: DC sweep at the pin load, and noise at mid-scale

* The caller sets speed and the noise band, noise_from_hz to noise_to_hz, after the includes.
.include $ROOT/benches/fixtures/buffer_alone.inc

* INPUT
vin input_source 0 dc 1.5 ac 1

* .noise needs Sparse: KLU breaks it.
.options sparse reltol=1e-5
.csparam noise_from={noise_from_hz}
.csparam noise_to={noise_to_hz}

.control
* DC TRANSFER
* imacal/record.py reads records whose first column is named time, so the sweep takes that name.
dc vin 0.2 2.8 1m
let time = v(input_source)
setscale time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_buffer_dc.txt v(out) v(inp)

* NOISE AT MID-SCALE
* The mean density over the band, from the integrated output noise.
noise v(out) vin dec 50 $&noise_from $&noise_to
setplot noise2
let density = onoise_total/sqrt(noise_to - noise_from)
echo "noise_v_per_rthz = $&density"
.endc
.end
