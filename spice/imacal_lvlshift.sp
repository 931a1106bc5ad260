.subckt imacal_lvlshift dvdd avdd avss in out outb

* input inverter on dvdd
xinvp inb in dvdd dvdd sg13_hv_pmos w=1.0u l=0.45u ; inb rises in about 1 ns at dvdd 1.08 V (1.16 ns drawn, ss_cold)
xinvn inb in avss avss sg13_hv_nmos w=0.5u l=0.45u ; minimum analog length

* cross-coupled stage on avdd
xpulln1 node in avss avss sg13_hv_nmos w=4u l=0.45u ng=2 ; 1.08 V gate must beat the latch PMOS at 3.6 V, slow N against fast P
xpulln2 nodeb inb avss avss sg13_hv_nmos w=4u l=0.45u ng=2 ; mirror of xpulln1
xlatch1 node nodeb avdd avdd sg13_hv_pmos w=0.3u l=1.0u ; weak and long so the NMOS wins by a factor of ten
xlatch2 nodeb node avdd avdd sg13_hv_pmos w=0.3u l=1.0u ; mirror of xlatch1

* keepers
* With DVDD absent both pull-downs are off. The PMOS pair alone then left node and nodeb floating together,
* and the outputs sat near mid-rail, which the switch array's phase gating read as both phases half on.
xkeep1 node nodeb avss avss sg13_hv_nmos w=0.3u l=2.0u ; makes the latch regenerate, as weak as xlatch1
xkeep2 nodeb node avss avss sg13_hv_nmos w=0.3u l=2.0u ; mirror of xkeep1

* output inverters on avdd
xoutp out node avdd avdd sg13_hv_pmos w=2u l=0.45u ; drives about 50 fF of gate load in 1 ns
xoutn out node avss avss sg13_hv_nmos w=1u l=0.45u ; half of xoutp for equal edges
xoutbp outb nodeb avdd avdd sg13_hv_pmos w=2u l=0.45u ; same as xoutp
xoutbn outb nodeb avss avss sg13_hv_nmos w=1u l=0.45u ; same as xoutn
.ends imacal_lvlshift
