filter OTA input-referred noise as a follower at VCM

.include $ROOT/benches/fixtures/filter_ota_supply.inc
vib_control ib_control 0 1

* FOLLOWER AT VCM
* KLU is left off: it breaks .noise.
vin inp 0 dc 1.5 ac 1
xdut cell_avdd 0 inp out out ib imacal_filter_ota
cload out 0 1.5p

.control
noise v(out) vin dec 20 10 10meg
setplot noise1
* Twenty points a decade from 10 Hz: 1 kHz and 10 kHz are points 40 and 60.
let noise_1k = inoise_spectrum[40]*1e9
let noise_10k = inoise_spectrum[60]*1e9
let f_1k = frequency[40]
let f_10k = frequency[60]
echo "at $&f_1k Hz and $&f_10k Hz"
echo "noise_1k_nv = $&noise_1k"
echo "noise_10k_nv = $&noise_10k"
.endc
.end
