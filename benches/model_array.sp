model_array: unit, feedback and parasitic capacitances of the switch array

* SUPPLY
vsup avdd 0 {vdd}

* REFERENCES
* Plain 20 Ohm source resistances without the board's decoupling, so that each source's current is the
* current into its port. At 10 kHz a 250 fF unit is 64 MOhm.
vrefp refp_source 0 dc 2.7 ac 0
vrefn refn_source 0 dc 0.3
vcm cm_source 0 dc 1.5
rrefp refp_source vrefp 20
rrefn refn_source vrefn 20
rcm cm_source vcm 20

* VG AND VO HELD
vvg vg_source 0 dc 1.5 ac 0
vvo vo_source 0 dc 1.5 ac 0
rvg vg_source vg 20
rvo vo_source vo 20

* PHASES AND BITS
* AVDD-level bench sources through 500 Ohm; the control section sets each state. Every state holds one
* phase on, since the plates float with both phases off.
vph1 ph1_source 0 {vdd}
vph2 ph2_source 0 0
vb0 b0_source 0 0
vb1 b1_source 0 0
vb2 b2_source 0 0
vb3 b3_source 0 0
vb4 b4_source 0 0
vb5 b5_source 0 0
vb6 b6_source 0 0
vb7 b7_source 0 0
rph1 ph1_source ph1 500
rph2 ph2_source ph2 500
rb0 b0_source b0 500
rb1 b1_source b1 500
rb2 b2_source b2 500
rb3 b3_source b3 500
rb4 b4_source b4 500
rb5 b5_source b5 500
rb6 b6_source b6 500
rb7 b7_source b7 500

xarray avdd 0 vrefp vrefn vcm vg vo ph1 ph2 b0 b1 b2 b3 b4 b5 b6 b7 imacal_switches

* Sparse fails the operating point of the array (NaN on every node); KLU solves it.
.options klu method=gear reltol=1e-6

.control
set numdgt=12
op
let high = v(avdd)
set high = "$&high"

* UNITS
* PH1 with one bit set at a time and 1 V on VREFP: the unit's bottom plate returns its current through
* VCM, so the reading is the capacitor between the plates alone. Each reading is taken against the
* state with no bit set. A top plate's wire beside VCM's would read as unit capacitance too, so the
* drawn array keeps VCM's track away from the top-plate tracks.
alter vrefp acmag = 1
ac lin 1 10k 10k
let base = imag(i(vcm)/v(vrefp))/(2*pi*1e4)
set base = "$&base"
foreach unit 0 1 2 3 4 5 6 7
  alter vb$unit dc = $high
  ac lin 1 10k 10k
  let cu$unit = imag(i(vcm)/v(vrefp))/(2*pi*1e4) - $base
  print cu$unit
  alter vb$unit dc = 0
end
alter vrefp acmag = 0

* FEEDBACK CAPACITOR
* PH1, 1 V on VO, VG held: the current into the VG source. The units' plates sit on the references
* and VCM, so only CF joins VO to VG.
alter vvo acmag = 1
ac lin 1 10k 10k
let cf_f = imag(i(vvg)/(v(vo)-v(vg)))/(2*pi*1e4)
print cf_f
alter vvo acmag = 0

* PHASE 2
* 1 V on VG, VO held: what VG sees in all is the coupling to VO plus the parasitic to AC ground.
alter vph1 dc = 0
alter vph2 dc = $high
alter vvg acmag = 1
ac lin 1 10k 10k
let cvg_total_f = imag(-i(vvg)/v(vg))/(2*pi*1e4)
let cvg_vo_f = imag(i(vvo)/(v(vg)-v(vo)))/(2*pi*1e4)
print cvg_total_f
print cvg_vo_f
.endc
.end
