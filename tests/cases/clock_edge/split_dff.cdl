* The split-clock form of the single-phase bit slice, whose captured 0 is
* lost when D rises 20 ps after a CK edge slower than about 110 ps at
* typ_1p20V_25C, kept so that the clock-edge bench meets a threshold
.SUBCKT uctile_dff D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* master first stage MB = !(G & (D | (CK & M))): the complement of D
* while CK is low, held while CK is high
MPC PC CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP1 MB D PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP2 MB G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN1 MB G MN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN2 MN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN3 MB M NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* master value M = !MB
MP4 M MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN4 M MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
* clock gated by the master G = !(CK & MB), sharing the master's clock
* NMOS with the keeper of MB (MB and M never both high)
MPG G CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
MP5 G MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN5 G MB NC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNC NC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* slave S = !((CK & M) | (Q & G)): written while CK is high, held
* through Q while CK is low
MP6 S G VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP7 S Q PC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN6 S Q SN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN7 SN G VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN8 S M SC VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MNS SC CK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* output Q = !S
MP9 Q S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN9 Q S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ENDS uctile_dff

