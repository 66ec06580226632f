* Two extracted cells, for the sum of the CK wiring capacitance
.subckt uctile_other CK Y VDD VSS
C0 CK VSS 5f
.ends uctile_other
.subckt uctile_dff D CK Q VDD VSS
X0 Q S VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 Q S VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
C0 CK VSS 0.25f
C1 D CK 0.1f
C2 CK__1 VDD 1.5e-16
C3 Q VSS 0.4f
C4 CKX VSS 0.7f
R0 CK CK__1 12.5
.ends uctile_dff
