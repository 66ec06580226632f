* D rising 20 ps after a 140 ps CK edge (20 to 80 %) that captures a 0
.include @HEADER@
.include @NETLIST@
Vvdd vdd 0 1.2
Vvss vss 0 0
* CK stores a 1 from 200 ps, then rises through 0.6 V at 2000 ps, taking
* 233.333 ps from 0 to 1.2 V
Vck ck 0 pwl(0 0 192p 0 208p 1.2 1192p 1.2 1208p 0 1883.333p 0 2116.667p 1.2 4000p 1.2)
* D falls through 0.6 V at 1500 ps and rises through it at 2020 ps
Vd d 0 pwl(0 1.2 1490p 1.2 1510p 0 2010p 0 2030p 1.2)
Xdut d ck q vdd vss uctile_dff
Cload q 0 5f
.control
tran 10p 4000p
meas tran q_high max v(q) from=3000p to=4000p
.endc
.end
