* ===========================================================================
* bias.spice  Constant-gm reference, start-up and CMFB preset detector
* ===========================================================================
.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd vss

* constant-gm core
* Weak-inversion beta multiplier, I = n Ut ln(4) / R, about 10 uA with
* 9 kohm at 27 C (the kit's n is near 2), falling to about 0.8 of that at -40 C.
XM1  vbn  vbn  vss  vss  sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM2a x    vbn  rs   vss  sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u   ; four times XM1
XM2b x    vbn  rs   vss  sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM2c x    vbn  rs   vss  sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM2d x    vbn  rs   vss  sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XRs  rs   vss  vss  rppd w=1u l=34u                                                  ; 9 kohm
XM3  x    x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM4  vbn  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u

* start-up
* A long weak pull-up holds su high while no current flows, so XMs3 pulls
* the PMOS gate down; once XMs2 conducts, su falls and XMs3 is off.
XMs1 su   vss  vdd  vdd  sg13_lv_pmos w=0.5u l=10u ad=0.09p as=0.09p pd=1.36u ps=1.36u
XMs2 su   vbn  vss  vss  sg13_lv_nmos w=2u l=1u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XMs3 x    su   vss  vss  sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* OTA bias outputs, 10 uA each
XMo1 ib1  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo2 ib2  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo3 ib3  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo4 ib4  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo5 ib5  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo6 ib6  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo7 ib7  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMo8 ib8  x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u

* summing-node level
* An NMOS diode at 30 uA keeps vcmi near 0.3 V with about 1 kohm source
* resistance, and it sinks the charge that the summing nodes return.
XMc1 vcmi x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMc2 vcmi x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMc3 vcmi x    vdd  vdd  sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMd  vcmi vcmi vss  vss  sg13_lv_nmos w=60u l=1u ng=6 ad=10.8p as=10.8p pd=122u ps=122u
XCd  vcmi vss  cap_cmim w=36u l=36u                                                  ; 2 pF

* start-up detector
* 2 uA from the reference charges 1.4 pF, so pre falls about 0.35 us after
* the bias current has come up.
XMt1 det  x    vdd  vdd  sg13_lv_pmos w=2u l=1u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XCt  det  vss  cap_cmim w=30u l=30u                                                  ; 1.4 pF
Xi1  det1 det  vdd  vss  sg13g2_inv_1
Xi2  preb det1 vdd  vss  sg13g2_inv_2
Xi3  pre  preb vdd  vss  sg13g2_inv_4

* wire loads
Xcw1 vbn  vss  cparasitic c=5f
Xcw2 x    vss  cparasitic c=20f
Xcw3 vcmi vss  cparasitic c=50f
Xcw4 pre  vss  cparasitic c=100f
Xcw5 preb vss  cparasitic c=100f
.ends bias
