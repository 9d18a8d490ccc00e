* pair, extracted by Magic
.subckt pair vdd vss a b y
X0 y a t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X1 t a y vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 y a t vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.38u w=2u l=0.13u pre_layout=0
X3 vss b t vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X4 vss b t vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X5 y vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 y t 1.2e-16
Cw1 a vss 3.4e-16
.ends pair
