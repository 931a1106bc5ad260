filter noise: the filter's amplifier as a follower at VCM, for the noise estimate

* SUPPLY, VCM AND BIAS
.include $ROOT/benches/fixtures/filter_supplies.inc
.include $ROOT/benches/fixtures/filter_bias.inc

* FOLLOWER
* Each amplifier of the filter closes a loop of about 8 MHz (filter_loop), near a follower's. The follower
* takes ib_filter itself, which the filter's 1:1 mirror gives each amplifier. KLU is left off: it breaks .noise.
* Its output noise is the amplifier's noise at its virtual ground; the network's own noise, the switched
* capacitors' kT/C, is counted by the post script from the charge equations.
vsource inp 0 dc 1.5 ac 1
xfollower avdd 0 inp out out ib_filter imacal_filter_ota
cload out 0 1.5p

* The band is fs/256: 2 kHz slow, 10 kHz fast.
.csparam band={speed > 0.5 ? 10k : 2k}

.control
* In band (1 Hz to fs/256) the noise reaches vf as a slow error; above it, to 10 GHz, as a new value each frame.
noise v(out) vsource dec 20 1 $&band
let band_uv = onoise_total*1e6
echo "amplifier_band_uv = $&band_uv"
noise v(out) vsource dec 20 $&band 10g
let wide_uv = onoise_total*1e6
echo "amplifier_wide_uv = $&wide_uv"
.endc
.end
