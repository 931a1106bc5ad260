* four fingers of two devices, one finger turned round, a capacitor and a resistor
.subckt pair avdd avss inp out
Cw0 avdd out 1.5e-14
X0 out inp tail avss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 tail inp out avss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 out inp tail avss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=1u pre_layout=0
X3 out bias avdd avdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=2u pre_layout=0
X4 out avss avss rppd l=10u w=1u b=0
.ends pair
