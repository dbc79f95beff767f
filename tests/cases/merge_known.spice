* core, extracted by Magic
.subckt core vsto vss a b
X0 b a a b sg13_lv_pmos ad=6.84p pd=36.38u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
X1 a a b b sg13_lv_pmos ad=12.24p pd=72.68u as=6.84p ps=36.38u w=36u l=0.5u pre_layout=0
X2 b a a b sg13_lv_pmos ad=6.84p pd=36.38u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
X3 vss a b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X4 vss a b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 vsto a cap_cmim l=37.08u w=37.08u
Cw0 a vss 1.5e-15
.ends core
