buffer loop gain at unity gain into 10 kOhm || 100 pF

* SUPPLY AND MODE
vdd avdd 0 {vdd}
vspeed speed_source 0 {speed*vdd}
rspeed speed_source speed_h 10k

* BIAS
* The OTA's current is left on its own sink pin, loaded by a diode like the OTA's input.
xbias avdd 0 speed_h ib_ota ib imacal_bias
xmota_diode ib_ota ib_ota avdd avdd sg13_hv_pmos w=40u l=4u ng=4

* INPUT FROM THE OTA
* 1 kOhm of source impedance stands for the OTA output.
vin input_source 0 dc 1.5 ac 0
xrin input_source inp 0 rppd w=2u l=7.4u

* LOAD
rload out load_return 10k
vreturn return_source 0 1.65
rreturn return_source load_return 20
creturn load_return 0 100n
cload out 0 100p

xdut avdd 0 inp inn out ib speed_h imacal_buffer

* LOOP BREAK
* Middlebrook double injection at the feedback wire from out to inn.
vloop inn out dc 0 ac 1
iloop 0 out dc 0 ac 0

.control
set wr_singlescale

* VOLTAGE INJECTION
ac dec 40 10 1g
let voltage_return = ac1.v(out)
let voltage_forward = ac1.v(inn)

* CURRENT INJECTION
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 10 1g
let voltage_gain = -ac1.v(out)/ac1.v(inn)
let current_gain = -(1+i(vloop))/i(vloop)
let loop_gain = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_phase when loop_db=0
meas ac gain_1k find loop_db at=1e3
let pm = 180+phase_at_ugf
let ugf_value = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_value"
echo "loop_gain_1k_db = $&gain_1k"

* INPUT CAPACITANCE
* Closed loop, driven at inp; C = Im(I/V)/w at 10 kHz, where the loop bootstraps a conducting pair.
alter iloop acmag=0
alter vin acmag=1
alter vin dc=0.5
ac lin 1 10k 10k
let cin = imag(-i(vin)/v(inp))/(2*pi*1e4)*1e12
echo "cin_pf_0v5 = $&cin"
alter vin dc=1.5
ac lin 1 10k 10k
let cin = imag(-i(vin)/v(inp))/(2*pi*1e4)*1e12
echo "cin_pf_1v5 = $&cin"
alter vin dc=2.5
ac lin 1 10k 10k
let cin = imag(-i(vin)/v(inp))/(2*pi*1e4)*1e12
echo "cin_pf_2v5 = $&cin"
.endc
.end
