Bias start-up from a supply ramp with its real clients

* SUPPLY AND REFERENCES
* AVDD and SPEED_H ramp together from zero in 10 us.
vsup avdd 0 pwl(0 0 10u {vdd})
vspeed speedx 0 pwl(0 0 10u {speed*vdd})
rspeed speedx speed_h 10k
vcm vcmx 0 1.5
xcmboard vcmx vcm imacal_reference_board
.include $ROOT/benches/fixtures/references.inc
vmid mid 0 1.65

* BIAS
vbias avdd avdd_bias 0
xbias avdd_bias 0 speed_h ib_ota_pin ib_buf_pin imacal_bias

* CLIENTS
* Each client's reference diode reaches its pin through a zero-volt probe.
vprobe_ota ib_ota ib_ota_pin 0
vprobe_buf ib_buf ib_buf_pin 0
xota avdd 0 vcm vo vo ib_ota speed_h imacal_ota
xbuf avdd 0 vo out out ib_buf speed_h imacal_buffer
rload out mid 10k
cload out 0 100p

.options method=gear reltol=1e-4
.control
save vprobe_ota#branch vprobe_buf#branch vbias#branch
tran 20n 100u uic

* SETTLED VALUES
meas tran iota_end avg vprobe_ota#branch from=95u to=100u
meas tran ibuf_end avg vprobe_buf#branch from=95u to=100u
meas tran ibias_end avg vbias#branch from=95u to=100u
let ib_ota_ua = iota_end*1e6
let ib_buf_ua = ibuf_end*1e6
let bias_ua = ibias_end*1e6

* LAST EXIT FROM THE 5 PERCENT BAND
let outside = abs(vprobe_ota#branch/iota_end-1) gt 0.05
let last_out = vecmax(time*outside)
let time_us = (last_out-10u)*1e6
if time_us < 0
  let time_us = 0
end
let settled_at_us = last_out*1e6
echo "time_us = $&time_us"
echo "settled_at_us = $&settled_at_us"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
