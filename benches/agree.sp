agree: the nine DAC levels held in turn on the transistors, slow mode

.include $ROOT/benches/fixtures/supplies.inc

* LOGIC STIMULUS
* Slow frames of forty 48.83 ns slots: PH1 in slots 1 to 18, PH2 in slots 20 to 39. The bits come from
* agree_codes.inc, which the bench writes for each of its runs: one code a frame, changing in slot 0, the
* stop time, and the DCT's start at the ideal level of the run's lead-in code.
* The slow mode gives the buffer a whole PH2 to settle into its pin load, so the pin read in the last slot
* is settled. In the fast mode it still lags VO by a few millivolts there.
vph1 ph1_a 0 pulse(0 {dvdd} 48.83n 0.5n 0.5n 878.41n 1953.125n)
vph2 ph2_a 0 pulse(0 {dvdd} 976.56n 0.5n 0.5n 976.06n 1953.125n)
vspeed speedq_a 0 0
.include agree_codes.inc
.include $ROOT/benches/fixtures/drivers_bridge.inc

* CIRCUIT AND PIN LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out loadmid 10k
vloadmid loadmid 0 1.65
cload out 0 100p
.include $ROOT/spice/imacal_core.sp

* Switch nodes float while every switch is open, so the operating point needs a shunt. At 1e10 Ohm the shunts
* at VG and the bottom plates leak about 1.7 fC a slow frame and lift every level by 0.9 mV; at 1e12 VO lies
* within 0.3 mV of the model's at every corner (doc/notes/operating-point-shunt-leak.md).
* The usual reltol of 1e-3 moves no level by more than 0.06 mV at any corner from a run at 1e-4, in 0.4 of the time.
* KLU at reltol 1e-4 stopped at 24 us with "timestep too small" at xcore.xswitches.p2bot.
.options klu method=gear rshunt=1e12
.tran 1n {stop} 0 10n
.save v(out) v(xcore.vo) v(xcore.vg) v(stoptime)

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata agree_record.txt v(out) v(xcore.vo) v(xcore.vg) v(stoptime)
.endc
.end
