buffer THD, 2.4 Vpp at 1 kHz into 10 kOhm || 100 pF, slow mode

* SUPPLY AND MODE
vdd avdd 0 {vdd}
vspeed speed_source 0 0
rspeed speed_source speed_h 10k

* BIAS
* The OTA's current is left on its own sink pin, loaded by a diode like the OTA's input.
xbias avdd 0 speed_h ib_ota ib imacal_bias
xmota_diode ib_ota ib_ota avdd avdd sg13_hv_pmos w=40u l=4u ng=4

* INPUT FROM THE OTA
* 1.5 V + 1.2 V sine at 1 kHz through about 1 kOhm, the OTA's output impedance.
vin input_source 0 sin(1.5 1.2 1k)
xrin input_source inp 0 rppd w=2u l=7.4u

* LOAD
rload out load_return 10k
vreturn return_source 0 1.65
rreturn return_source load_return 20
creturn load_return 0 100n
cload out 0 100p

xdut avdd 0 inp out out ib speed_h imacal_buffer

.options method=gear reltol=1e-5
vstoptime stoptime 0 3.9995m
.save v(out) v(stoptime)

.control
* SETTLE, THEN TWO WHOLE PERIODS
* The post script takes 4000 points of two whole periods ending at the stop time from the raw record,
* which starts 10 us early so that its first point lies before that grid.
tran 0.5u 3.9995m 1.99m 0.5u
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata thd_out.txt v(out) v(stoptime)
.endc
.end
