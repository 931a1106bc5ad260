* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp refp 0 2.7
vrefn refn 0 0.3
vcm cmsource 0 1.5
rrefp refp vrefp 20
rrefn refn vrefn 20
rcm cmsource vcm 20
crefp vrefp 0 100n
crefn vrefn 0 100n
ccm vcm 0 100n

* CLOCK, RESET AND MODE
vreset resetsource 0 pwl(0 0 150n 0 150.3n {dvdd})
vspeed speedsource 0 {speed*dvdd}
vprogram0 program0source 0 {(program - 2*floor(program/2))*dvdd}
vprogram1 program1source 0 {floor(program/2)*dvdd}
xresetbuf rst_n resetsource dvdd 0 sg13g2_buf_2
xspeedbuf speedin speedsource dvdd 0 sg13g2_buf_2

* LOGIC IN ICARUS
* The bench clock is a digital source, so its edges cost the analog solver no time steps.
vclockcontrol clockcontrol 0 0
aclock clockcontrol clk_d clock_source
.model clock_source d_osc(cntl_array=[-1 1] freq_array=[20.48e6 20.48e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
aadc [rst_n speedin program1source program0source] [rst_d speed_d program1_d program0_d] bridge_in
* d_cosim maps vectors most significant bit first.
alogic [clk_d rst_d speed_d program1_d program0_d] [take_d ph1_d ph2_d speedq_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d] logic
adac [ph1_d ph2_d speedq_d t0_d t1_d t2_d t3_d t4_d t5_d t6_d t7_d] [ph1_a ph2_a speedq_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a] bridge_out
* One threshold, since a node passing through X gives Icarus a second clock edge.
.model bridge_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/imacal_cosim.vvp"] delay=100p

* KIT BUFFERS AT DVDD
xdrvph1 ph1 ph1_a dvdd 0 sg13g2_buf_2
xdrvph2 ph2 ph2_a dvdd 0 sg13g2_buf_2
xdrvspeed speed speedq_a dvdd 0 sg13g2_buf_2
xdrv0 t0 t0_a dvdd 0 sg13g2_buf_2
xdrv1 t1 t1_a dvdd 0 sg13g2_buf_2
xdrv2 t2 t2_a dvdd 0 sg13g2_buf_2
xdrv3 t3 t3_a dvdd 0 sg13g2_buf_2
xdrv4 t4 t4_a dvdd 0 sg13g2_buf_2
xdrv5 t5 t5_a dvdd 0 sg13g2_buf_2
xdrv6 t6 t6_a dvdd 0 sg13g2_buf_2
xdrv7 t7 t7_a dvdd 0 sg13g2_buf_2

* CIRCUIT AND PIN LOAD
xcore avdd 0 dvdd vrefp vrefn vcm ph1 ph2 t0 t1 t2 t3 t4 t5 t6 t7 speed out imacal_core
rload out loadmid 10k
vloadmid loadmid 0 1.65
cload out 0 100p

.include $ROOT/spice/imacal_core.sp
.ic v(xcore.vo)=1.5 v(xcore.vg)=1.5 v(out)=1.5
* Switch nodes float while every switch is open, so the operating point needs a shunt.
* XSPICE would tighten trtol to 1, which triples the time steps of these long runs.
.options method=gear rshunt=1e10 xtrtol=7
