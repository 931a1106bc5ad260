buffer step response, overshoot and ringing at unity gain into 10 kOhm || 100 pF

* SUPPLY AND MODE
* vmeter carries the buffer's own AVDD current, its ib included.
vdd avdd 0 {vdd}
vmeter avdd avdd_buffer 0
vspeed speed_source 0 {speed*vdd}
rspeed speed_source speed_h 10k

* BIAS
* The OTA's current is left on its own sink pin, loaded by a diode like the OTA's input.
xbias avdd 0 speed_h ib_ota ib imacal_bias
xmota_diode ib_ota ib_ota avdd avdd sg13_hv_pmos w=40u l=4u ng=4

* INPUT FROM THE OTA
* Levels 1.5, 1.8, 1.5, 0.3, 2.7 and 0.3 V with 5 ns edges, the first step at 2 us. A full-scale step slews
* for up to 4.5 us in the slow mode at ss_cold, so the steps are 8 us apart there and 4 us in the fast mode.
.param step_period = {8u - 4u*speed}
.param edge = 5n
vin input_source 0 pwl(0 1.5 {2u} 1.5 {2u+edge} 1.8 {2u+step_period} 1.8 {2u+step_period+edge} 1.5
+ {2u+2*step_period} 1.5 {2u+2*step_period+edge} 0.3 {2u+3*step_period} 0.3 {2u+3*step_period+edge} 2.7
+ {2u+4*step_period} 2.7 {2u+4*step_period+edge} 0.3)
xrin input_source inp 0 rppd w=2u l=7.4u ; about 1 kOhm, the OTA's output
vstep_period period_mark 0 {step_period}
rstep_period period_mark 0 1meg

* LOAD
rload out load_return 10k
vreturn return_source 0 1.65
rreturn return_source load_return 20
creturn load_return 0 100n
cload out 0 100p

xdut avdd_buffer 0 inp out out ib speed_h imacal_buffer

.options method=gear reltol=1e-4
.save v(out) i(vmeter) v(period_mark)

.control
set num_threads=1
op
let tstop = 2u + 5*v(period_mark)
set stop_time = $&tstop
tran 1n $stop_time 0 2n
let step_period = v(period_mark)[0]
let tstop = 2u + 5*step_period

* RECORD CHECK
* A run stopped early leaves a short record, and pp over a window past its end reads zero.
let tend = time[length(time)-1]
let complete = 0
if tend > tstop - 1n
  let complete = 1
end
let supply = i(vmeter)
compose levels values 1.5 1.8 1.5 0.3 2.7 0.3

* QUIESCENT POINT
* ngspice keeps the old value of a failed measure, so each result starts from a value that no success gives.
let measured = 0
let idd = -1
meas tran idd avg supply from=1u to=2u
if idd > 0
  let measured = measured + 1
end
let start = -1
meas tran start avg v(out) from=1u to=2u
if start > 0
  let measured = measured + 1
end

* EACH STEP
* The ringing window opens 1 us after the pin first comes within 1% of the step from its settled value,
* and closes 1 us later. A full-scale step slews for several microseconds in the slow mode, so the window
* follows the pin's arrival rather than the input edge. The levels are the pin's own, offset included.
let overshoot_worst = 0
let overshoot_worst_pct = 0
let ring_worst = 0
let idd_worst = 0
let index = 0
while index < 5
  let tstep = 2u + index*step_period
  let tnext = tstep + step_period
  let level_from = levels[index]
  let level_to = levels[index+1]
  let tail_from = tnext - 0.5u
  let final = -1
  meas tran final avg v(out) from=tail_from to=tnext
  if final > 0
    let measured = measured + 1
  end
  let step_size = abs(final - start)
  let target = start + 0.99*(final - start)
  let arrival = -1
  if level_to > level_from
    meas tran arrival when v(out)=target rise=1 from=tstep to=tnext
  else
    meas tran arrival when v(out)=target fall=1 from=tstep to=tnext
  end
  if arrival > tstep
    let measured = measured + 1
  end
  let ring_from = arrival + 1u
  let ring_to = arrival + 2u
  if ring_to < tnext
    let measured = measured + 1
  end
  let extreme = -1
  if level_to > level_from
    meas tran extreme max v(out) from=tstep to=tnext
  else
    meas tran extreme min v(out) from=tstep to=tnext
  end
  if extreme > 0
    let measured = measured + 1
  end
  let ring = -1
  meas tran ring pp v(out) from=ring_from to=ring_to
  if ring >= 0
    let measured = measured + 1
  end
  let idd_window = -1
  meas tran idd_window avg supply from=ring_from to=ring_to
  if idd_window > 0
    let measured = measured + 1
  end
  let overshoot = abs(extreme - final)
  let overshoot_pct = 100*overshoot/step_size
  if overshoot > overshoot_worst
    let overshoot_worst = overshoot
  end
  if overshoot_pct > overshoot_worst_pct
    let overshoot_worst_pct = overshoot_pct
  end
  if ring > ring_worst
    let ring_worst = ring
  end
  if idd_window > idd_worst
    let idd_worst = idd_window
  end
  let start = final
  let index = index + 1
end

* FIGURES
* Six checks a step and two at the quiescent point; nothing is printed unless every one succeeded.
if complete * measured = 32
  let overshoot_mv = overshoot_worst*1e3
  let ring_mv = ring_worst*1e3
  let idd_ua = idd*1e6
  let idd_ring_ua = idd_worst*1e6
  echo "overshoot_mv = $&overshoot_mv"
  echo "overshoot_pct = $&overshoot_worst_pct"
  echo "ring_mv = $&ring_mv"
  echo "idd_ua = $&idd_ua"
  echo "idd_ring_ua = $&idd_ring_ua"
else
  echo "buffer_ring: $&measured of 32 measures succeeded, record complete $&complete; no figures"
end
.endc
.end
