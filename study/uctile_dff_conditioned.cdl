* uctile_dff_conditioned: single-phase flip-flop with a data-conditioned clock
* A form of the latch study, derived here; not a product cell. The gated
* clock G = !(CK & MB & (D | Q)) falls only while CK is high and the slave
* must take a 0 or the master must be shut against a 1, so no node moves
* with CK while D equals Q. G falls only after D rises, so a D that rises
* while CK is high races G to the master.
.SUBCKT uctile_dff_conditioned D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* gated clock G
MPG1 G CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPG2 G MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPG3 GP D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MPG4 G Q GP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG1 G MB GN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNG2 GN D NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNG3 GN Q NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNC NC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* master MB: the complement of D while CK is low, held while CK is high
MPC PC CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MPK PC M VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP1 MB D PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP2 MP M VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP3 MB G MP VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN1 MB D MN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN2 MN G VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3 MB M NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* master value M
MP4 M MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN4 M MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* slave S: the complement of M while CK is high, held through Q while CK is low
MP5 S G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP6 S Q PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN5 S M SC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNS SC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MN6 S Q SN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN7 SN G VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* output Q
MP8 Q S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN8 Q S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS uctile_dff_conditioned
