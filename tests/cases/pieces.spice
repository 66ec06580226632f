* case_pieces, test case in the form that signoff extract writes with parasitics rc
.subckt case_pieces Y A VDD VSS
X0 Y__label0xt0 A__label1xt0 VSS__label2xt1 VSS__label2xt0 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X1 Y__label0xt1 A__label1xt0 VDD__label3xt1 VDD__label3xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X2 YB A__label1xt0 Y_n VSS__label2xt0 sg13_lv_nmos ad=0.9p pd=9u as=0.9p ps=9u w=0.74u l=0.13u pre_layout=0
Rw0 Y Y__label0xt1 6.08097
Rw1 Y Y__label0xt0 8.8337
Cw0 A__label1xt0 Y__label0xt0 3.618e-17
.ends case_pieces
