model_noise: noise at VO of the OTA in its phase-2 loop, each mode over its own band

* SUPPLY AND VCM
vsup avdd 0 {vdd}
vcm cmsource 0 dc 1.5 ac 1
xcmboard cmsource vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc

* MODE
* The control section sets the mode.
vspeed speed_source 0 0
rspeed speed_source speed_h 10k

* PHASE-2 NETWORK
* CF and the eight units straight from VO to VG, with no switch: a fully-on switch can read negative
* thermal noise, and in band a switch's noise reaches VO only through Cu/(CF + 8 Cu). The array's own
* parasitic at VG, from the array deck, stands beside them as a bench capacitor.
xcf vo vg cap_cmim w=73.03u l=73.03u
xunit0 vo vg cap_cmim w=12.91u l=12.91u
xunit1 vo vg cap_cmim w=12.91u l=12.91u
xunit2 vo vg cap_cmim w=12.91u l=12.91u
xunit3 vo vg cap_cmim w=12.91u l=12.91u
xunit4 vo vg cap_cmim w=12.91u l=12.91u
xunit5 vo vg cap_cmim w=12.91u l=12.91u
xunit6 vo vg cap_cmim w=12.91u l=12.91u
xunit7 vo vg cap_cmim w=12.91u l=12.91u
carray vg 0 {array_parasitic}

* OTA, BIAS AND LOAD
xbias avdd 0 speed_h ib_ota ib_buf imacal_bias
xota avdd 0 vcm vg vo ib_ota speed_h imacal_ota
xbuf avdd 0 vo out out ib_buf speed_h imacal_buffer
vmid mid 0 1.65
rload out mid 10k
cload out 0 100p

* DC PATH
* In phase 2 VG has no DC path. 1 GOhm across the capacitors sets the operating point; it is made
* noiseless, since its current noise would reach VO through 10 pF and stand for no part of the chip.
rdc vo vg 1g noisy=0

* KLU breaks .noise.
.options sparse method=gear reltol=1e-4

.control
set numdgt=12
op
let high = v(avdd)
set high = "$&high"

* SLOW MODE
noise v(vo) vcm dec 20 10 2k
let ota_noise_slow_v = onoise_total
print ota_noise_slow_v
setplot noise1
let floor = vecmin(onoise_spectrum)
print floor

* FAST MODE
alter vspeed dc = $high
noise v(vo) vcm dec 20 10 10k
let ota_noise_fast_v = onoise_total
print ota_noise_fast_v
.endc
.end
