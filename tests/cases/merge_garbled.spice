* pair, extracted by Magic
.subckt pair d1 g s b
X0 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X1 d1 g s sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
.ends pair
