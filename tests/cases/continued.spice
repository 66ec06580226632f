* case_continued, test case with continuation lines and other number forms
.option noinit
.param unused=1
.subckt case_continued Z A VDD VSS
X0 Z A VSS VSS sg13_lv_nmos
+ ad=251.6e-15 pd=0.00216m
* comment inside a card
+ as=1.406E-13 ps=1120n w=740n l=0.13u nf=2
X1 Z A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=130n
M2 VDD A Z VDD SG13_LV_PMOS ad=.05p pd=0.6u as=0.4p ps=2.9u w=1.12u l=0.13u ng=4 m=2
Cw0 A Z 0.5f
Rw0 Z Z__piece 1.5k
Rw1 A A__piece 2meg
.ends case_continued
.end
