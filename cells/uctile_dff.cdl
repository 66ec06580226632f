* uctile_dff: static single-phase master-slave flip-flop on one clock, CK
* CK drives four 0.15 um devices (MPC, MPG, MNC, MNS). The master drives
* the gated clock G = !(CK & MB), which falls while CK is high and the
* master holds a 0, so the master is shut against D and the slave takes
* the master's value. The clock NMOS of the master and of the slave are
* kept apart, so no write fights a keeper (reports/latch_forms.md).
.SUBCKT uctile_dff D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* master MB = !(G & (D | (CK & M)))
MPC PC CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP1 MB D PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP2 MB G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN1 MB G MN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN2 MN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3 MB M NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* master value M
MP4 M MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN4 M MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* gated clock G = !(CK & MB)
MPG G CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP5 G MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN5 G MB NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNC NC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* slave S = !((CK & M) | (Q & G))
MP6 S G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP7 S Q PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN6 S Q SN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN7 SN G VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN8 S M SC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNS SC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* output Q
MP9 Q S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN9 Q S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS uctile_dff
