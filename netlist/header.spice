.subckt header vsto vrail gate
* L = 0.15 um halves the off-current of a minimum-length device for 12% more on-resistance.
* Junction areas follow the kit's formula for an even finger count.
XMH vrail gate vsto vsto sg13_lv_pmos w=36u l=0.15u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u $ 110 Ohm at ss 0 C 0.95 V, 33 nA off at ff 70 C 1.2 V
.ends
