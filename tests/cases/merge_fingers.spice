* pair, extracted by Magic
.subckt pair d1 d2 g s b
X0 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X1 s g d1 b sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X2 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X3 d2 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X4 d2 g s b sg13_lv_nmos ad=0.855p pd=4.88u as=1.53p ps=9.68u w=4.5u l=0.3u pre_layout=0
X5 d1 b cap_cmim l=13.5u w=13.5u
Cw0 d1 g 1.5e-15
X6 b b b b sg13_lv_nmos ad=1.7p pd=10.68u as=0 ps=0 w=5u l=0.3u pre_layout=0
X7 b b b b sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=5u l=0.3u pre_layout=0
Rfloat0 net_1 0 1e15
.ends pair
