model_ota_dc: OTA input against output at DC, its input capacitance, and the bias current of each mode

* SUPPLY AND MODE
* The control section sets the mode.
vsup avdd 0 {vdd}
vspeed speed_source 0 0
rspeed speed_source speed_h 10k
vcm cm_source 0 1.5
xcmboard cm_source vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc

* DC LOOP
* 1 GOhm from VO and 1 GOhm from the drive to VG close the loop at DC, so VO = 2 (VCM + g) - drive.
* The drive ramps slowly enough that VG lags its DC value by about 0.1 uV; the AC reading sits at 1.5 V.
vdrive drive 0 dc 1.5 ac 0 pwl(0 2.95 200m 0.05)
rdrive drive vg 1g
rfeedback vo vg 1g
xbias avdd 0 speed_h ib_ota ib_buf imacal_bias
xota avdd 0 vcm vg vo ib_ota speed_h imacal_ota

* OTA LOAD
xbuf avdd 0 vo out out ib_buf speed_h imacal_buffer
vmid mid 0 1.65
rload out mid 10k
cload out 0 100p

* BIAS CURRENT
* A second bias whose OTA sink draws from a bench source at the OTA's diode voltage.
xbiasprobe avdd 0 speed_h probe_ota probe_buf imacal_bias
vprobeota probe_source 0 {vdd - 0.9}
rprobeota probe_source probe_ota 1k
rprobebuf avdd probe_buf 10k

vstoptime stoptime 0 200m
.save v(vo) v(vg) v(vcm) v(drive) v(stoptime) v(avdd) i(vprobeota)
.options method=gear reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let high = v(avdd)
set high = "$&high"

* SLOW MODE
let ib_ota_slow_a = -i(vprobeota)
print ib_ota_slow_a
tran 200u 200m
wrdata ota_dc_slow.txt v(vo) v(vg) v(vcm) v(drive) v(stoptime)

* FAST MODE
alter vspeed dc = $high
op
let ib_ota_fast_a = -i(vprobeota)
print ib_ota_fast_a
tran 200u 200m
wrdata ota_dc_fast.txt v(vo) v(vg) v(vcm) v(drive) v(stoptime)

* INPUT CAPACITANCE
* Fast mode at VO near 1.5 V, 10 kHz on the drive. The OTA's input current is the sum of the two
* resistor currents.
alter vdrive acmag = 1
ac lin 1 10k 10k
let input_current = (v(drive)-v(vg))/1e9 + (v(vo)-v(vg))/1e9
let cin_ota_f = imag(input_current/v(vg))/(2*pi*1e4)
print cin_ota_f
.endc
.end
