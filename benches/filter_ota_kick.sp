filter OTA kick settling as an SC integrator or as a follower

.include $ROOT/benches/fixtures/filter_ota_supply.inc
vib_control ib_control 0 1

* TIMING
* The DC path opens at 50 ns, the kick capacitor leaves VCM at t0 - 5 ns and joins out at t0. The edge is
* the end of PH2 after the kick: 183 ns fast, 950 ns slow.
.param t0=200n
.param tedge={t0 + (speed > 0.5 ? 183n : 950n)}
.param tstop={t0 + (speed > 0.5 ? 3u : 12u)}
.param tmax={speed > 0.5 ? 0.5n : 2n}

* CONFIGURATION
* config = 0, integrator: CI from out to inn, the input caps and the wire on inn, inp at VCM; a DC path
* through a level shift holds out at the level until 50 ns, then CI holds it.
* config = 1, follower: out wired to inn, inp at the level.
.param follower={config > 0.5 ? 1 : 0}
xdut cell_avdd 0 inp inn out ib imacal_filter_ota
vinp inp 0 {follower ? level : 1.5}
cintegrate out inn {follower ? 1e-18 : 10p}
cinput inn vcm {follower ? 1e-18 : 1.5p}
cwire inn 0 {follower ? 1e-18 : 0.2p}
rfollow out inn {follower ? 1m : 1e15}
vlevel out outshift {follower ? 0 : level - 1.5}
sdc outshift inn dc_control 0 switch_closed
vdc dc_control 0 pwl(0 1 50n 1 50.1n 0)

* KICK
* A capacitor held at VCM joins out through about 1 kOhm.
ckick kick vcm {follower ? 1.5p : 1p}
sreset kick vcm reset_control 0 switch_closed
vreset reset_control 0 pwl(0 1 {t0 - 5n} 1 {t0 - 4.9n} 0)
skick out kick kick_control 0 switch_kick
vkick kick_control 0 pwl(0 0 {t0} 0 {t0 + 0.1n} 1)
.model switch_closed sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
.model switch_kick sw(vt=0.5 vh=0.1 ron=1k roff=1e15)

* Times as nodes, for the figures.
vmarkedge mark_edge 0 {tedge}
vmarkstart mark_start 0 {t0}
vmarkstop mark_stop 0 {tstop}
rmarkedge mark_edge 0 1meg
rmarkstart mark_start 0 1meg
rmarkstop mark_stop 0 1meg

* The operating point at ss_cold in the slow mode needs gmin below its default.
.options method=gear reltol=1e-5 abstol=1e-12 chgtol=1e-16 gmin=1e-15
.tran 0.1n {tstop} 0 {tmax}

.include $ROOT/benches/fixtures/filter_ota_kick_figures.inc
.end
