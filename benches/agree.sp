agree: the nine DAC levels held in turn on the transistors, slow mode

.include $ROOT/benches/fixtures/supplies.inc

* LOGIC STIMULUS
* Slow frames of forty 48.83 ns slots: PH1 in slots 1 to 18, PH2 in slots 20 to 39. The bits come from
* agree_codes.inc, which the bench writes: one code a frame, changing in slot 0.
* The slow mode gives the buffer a whole PH2 to settle into its pin load, so the pin read in the last slot
* is settled. In the fast mode it still lags VO by a few millivolts there.
vph1 ph1src 0 pulse(0 {dvdd} 48.83n 0.2n 0.2n 878.71n 1953.125n)
vph2 ph2src 0 pulse(0 {dvdd} 976.56n 0.2n 0.2n 976.36n 1953.125n)
vspeed speedsrc 0 0
.include agree_codes.inc
xdrvph1 ph1 ph1src dvdd 0 sg13g2_buf_2
xdrvph2 ph2 ph2src dvdd 0 sg13g2_buf_2
xdrvspeed speed speedsrc dvdd 0 sg13g2_buf_2
xdrv0 t0 bitsrc0 dvdd 0 sg13g2_buf_2
xdrv1 t1 bitsrc1 dvdd 0 sg13g2_buf_2
xdrv2 t2 bitsrc2 dvdd 0 sg13g2_buf_2
xdrv3 t3 bitsrc3 dvdd 0 sg13g2_buf_2
xdrv4 t4 bitsrc4 dvdd 0 sg13g2_buf_2
xdrv5 t5 bitsrc5 dvdd 0 sg13g2_buf_2
xdrv6 t6 bitsrc6 dvdd 0 sg13g2_buf_2
xdrv7 t7 bitsrc7 dvdd 0 sg13g2_buf_2

* CIRCUIT AND PIN LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out loadmid 10k
vloadmid loadmid 0 1.65
cload out 0 100p
.include $ROOT/spice/imacal_core.sp

* The DCT starts at the first code's ideal level, and the bench writes the stop time.
.ic v(xcore.vo)=0.3 v(xcore.vg)=1.5 v(out)=0.3
* Switch nodes float while every switch is open, so the operating point needs a shunt.
.options method=gear reltol=1e-4 rshunt=1e10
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
