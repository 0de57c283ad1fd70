* ===========================================================================
* clock_generator.spice  Non-overlapping two-phase clock with early phases
* ===========================================================================
.subckt clock_generator clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* clock receiver
Xrx1 ckn clk vdd vss sg13g2_inv_2
Xrx2 ckp ckn vdd vss sg13g2_inv_2

* cross-coupled non-overlap gates
* Feedback is taken ahead of the main drivers, which are matched, so the
* non-overlap is the gate delay of the NOR and OR stages.
Xnor1 e1 ckn m2 vdd vss sg13g2_nor2_2
Xnor2 e2 ckp m1 vdd vss sg13g2_nor2_2

* phase drivers
* The main phase is the OR of the early phase and its delayed copy, so it
* rises with the early phase and falls about 0.3 ns after it.

* phase 1 early and main drivers
Xe1t p1e e1 vdd vss sg13g2_buf_8
Xe1c p1eb e1 vdd vss sg13g2_inv_8
Xd1 d1 e1 vdd vss sg13g2_buf_1
Xo1 m1 e1 d1 vdd vss sg13g2_or2_2
Xm1a m1b m1 vdd vss sg13g2_inv_4
Xm1t p1 m1b vdd vss sg13g2_inv_16
Xm1c p1b m1 vdd vss sg13g2_inv_16

* phase 2 early and main drivers
Xe2t p2e e2 vdd vss sg13g2_buf_8
Xe2c p2eb e2 vdd vss sg13g2_inv_8
Xd2 d2 e2 vdd vss sg13g2_buf_1
Xo2 m2 e2 d2 vdd vss sg13g2_or2_2
Xm2a m2b m2 vdd vss sg13g2_inv_4
Xm2t p2 m2b vdd vss sg13g2_inv_16
Xm2c p2b m2 vdd vss sg13g2_inv_16

* wire loads
Xcw1 d1 vss cparasitic c=5f
Xcw2 d2 vss cparasitic c=5f
Xcw3 e1 vss cparasitic c=10f
Xcw4 e2 vss cparasitic c=10f
Xcw5 m1 vss cparasitic c=5f
Xcw6 m2 vss cparasitic c=5f
.ends clock_generator
