filter OTA supply current, on and powered down

.include $ROOT/benches/fixtures/filter_ota_supply.inc

* POWER-DOWN
* The operating points run with ib on. The transient starts with ib off (vib_on altered to 0): the powered-down
* current is the mean from 90 us to 100 us. ib then rises from 100 us with a time constant of 1 us; the
* restarted cell's current and the follower's offset are taken from 190 us to 200 us.
vib_on ib_control ib_rise dc 1
vib_rise ib_rise 0 exp(0 1 100u 1u 300u 1u)

* FOLLOWER
* At VCM, where the integrators' inputs sit, and at the ends of the follower's range.
vin inp 0 1.5
xdut cell_avdd 0 inp out out ib imacal_filter_ota
cload out 0 1p

* Time as a node, for the record's check.
vmarkstop mark_stop 0 200u
rmarkstop mark_stop 0 1meg

* The kit's MOS need reltol and abstol eased and the step held to 100 ns as ib turns on; 10 pA of abstol is a
* fiftieth of the smallest powered-down current. The operating point at ss_cold in the slow mode needs gmin
* below its default.
.options method=gear reltol=1e-4 abstol=1e-11 gmin=1e-15

.control
save vcell#branch vib_sense#branch mark_stop out
op
let idd = i(vcell)*1e6
let idd_vcm = idd
let ib_value = i(vib_sense)*1e6
echo "idd_ua = $&idd"
echo "ib_ua = $&ib_value"
alter vin dc=0.43
op
let idd = i(vcell)*1e6
echo "idd_0v43_ua = $&idd"
alter vin dc=2.57
op
let idd = i(vcell)*1e6
echo "idd_2v57_ua = $&idd"
alter vin dc=1.5

* POWERED DOWN AND RESTARTED
alter vib_on dc=0
tran 100n 200u 0 100n
let tlast = time[length(time)-1]
let tstop = v(mark_stop)[0]
meas tran off_mean avg i(vcell) from=90u to=100u
meas tran restart_mean avg i(vcell) from=190u to=200u
meas tran restart_out avg v(out) from=190u to=200u
let off = off_mean*1e9
let restart = restart_mean*1e6
let restart_offset = (restart_out - 1.5)*1e3
let restart_change = abs(restart - op1.idd_vcm)/op1.idd_vcm*100
if tlast > tstop - 1n
  echo "off_na = $&off"
  echo "restart_idd_ua = $&restart"
  echo "restart_offset_mv = $&restart_offset"
  echo "restart_change_pct = $&restart_change"
else
  echo "the transient stopped at $&tlast s"
end
.endc
.end
