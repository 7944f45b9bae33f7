* Behavioural C-element with the ports of th22_1, for the tests of the
* hysteresis, hold and glitch decks. zn is its keeper node and Z the linear
* inverse of zn, so that a node excursion is also the output's. The test
* sets the parameters:
*   stub_cnode   capacitance of zn
*   stub_rkeep   keeper, a resistor to the rail nearer zn
*   stub_rleak   leak from zn to stub_target times VPWR
*   stub_flip_from, stub_flip_to   window in which Z is inverted
*   stub_stuck   1 holds Z at half of VPWR throughout
.subckt th22_1 A B VGND VNB VPB VPWR Z
Cnode zn VGND {stub_cnode}
Bset zn VGND I = (v(A,VGND) > 0.5*v(VPWR,VGND) && v(B,VGND) > 0.5*v(VPWR,VGND)) ? v(zn,VGND)/100 : 0
Breset VPWR zn I = (v(A,VGND) < 0.5*v(VPWR,VGND) && v(B,VGND) < 0.5*v(VPWR,VGND)) ? v(VPWR,zn)/100 : 0
Bkeep zn VGND I = v(zn,VGND) < 0.5*v(VPWR,VGND) ? v(zn,VGND)/stub_rkeep : -v(VPWR,zn)/stub_rkeep
Btarget target VGND V = stub_target*v(VPWR,VGND)
Rleak zn target {stub_rleak}
Bout Z VGND V = stub_stuck ? 0.5*v(VPWR,VGND) : ((time > stub_flip_from && time < stub_flip_to) ? v(zn,VGND) : v(VPWR,zn))
.ends
