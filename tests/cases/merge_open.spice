* core, extracted by Magic
.subckt core vsto vss a b
X0 b a a b sg13_lv_pmos ad=6.84p pd=36.38u as=12.24p ps=72.68u w=36u l=0.5u pre_layout=0
