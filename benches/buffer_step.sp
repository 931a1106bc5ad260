buffer input-pair handover step, unity gain into 10 kOhm || 100 pF

* SUPPLY AND MODE
vdd avdd 0 {vdd}
vspeed speed_source 0 {speed*vdd}
rspeed speed_source speed_h 10k

* BIAS
* The OTA's current is left on its own sink pin, loaded by a diode like the OTA's input.
xbias avdd 0 speed_h ib_ota ib imacal_bias
xmota_diode ib_ota ib_ota avdd avdd sg13_hv_pmos w=40u l=4u ng=4

* INPUT FROM THE OTA
vin input_source 0 1.5
xrin input_source inp 0 rppd w=2u l=7.4u ; about 1 kOhm, the OTA's output

* LOAD
rload out load_return 10k
vreturn return_source 0 1.65
rreturn return_source load_return 20
creturn load_return 0 100n
cload out 0 100p

xdut avdd 0 inp out out ib speed_h imacal_buffer

.control
dc vin 0.3 2.7 2m
let error = v(out) - v(inp)

* HANDOVER STEP
* The offset curve out - inp from 0.4 to 2.6 V (points 50 to 1150) loses its least-squares line;
* step_mv is the largest change of the rest across any 200 mV window (100 points), which holds
* one pair's turn-on or turn-off whole. span_mv is the peak-to-peak of the rest over the range.
let level = v(inp)[50,1150]
let rest = error[50,1150]
let slope = (mean(level*rest) - mean(level)*mean(rest))/(mean(level*level) - mean(level)^2)
let residual = rest - mean(rest) - slope*(level - mean(level))
let window_change = residual[100,1100] - residual[0,1000]
let step = vecmax(abs(window_change))*1e3
let span = (vecmax(residual) - vecmin(residual))*1e3
echo "step_mv = $&step"
echo "span_mv = $&span"

* OFFSET AND SWING
let offset = error[600]*1e3
let error_low = error[0]*1e3
let error_high = error[1200]*1e3
let level_mid = v(inp)[600]
echo "offset_mv = $&offset"
echo "error_0v3_mv = $&error_low"
echo "error_2v7_mv = $&error_high"
echo "check_level_v = $&level_mid"
.endc
.end
