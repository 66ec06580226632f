* uctile_dff_tg: transmission-gate flip-flop, the latch study's alternative
* This is not a product cell. It is the transmission-gate form that
* study/latch_forms.tcl sets beside cells/uctile_dff.cdl, with the same
* device sizes where the two forms have the same devices.
.subckt uctile_dff_tg D CKP CKN Q VDD VSS
* input inverter
XMN1 DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP1 DN D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master gate, transparent while CKP is low
XMNT1 DN CKN M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPT1 DN CKP M VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN2 MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP2 MB M VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master feedback, holding while CKP is high
XMNF1C M CKP F1N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNF1D F1N MB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPF1C M CKN F1P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPF1D F1P MB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave gate, transparent while CKP is high
XMNT2 MB CKP S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPT2 MB CKN S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN3 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 SB S VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave feedback, holding while CKP is low
XMNF2C S CKN F2N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNF2D F2N SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPF2C S CKP F2P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPF2D F2P SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* output inverter
XMN4 Q SB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP4 Q SB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends uctile_dff_tg
