* ===========================================================================
* bootstrap_switch.spice  Bootstrapped NMOS input sampling switch
* ===========================================================================
* ck high: gate held at vin + vdd (both switches on)
* ck low:  gate at vss, boost capacitor recharged to vdd
.subckt bootstrap_switch vin outs outf ck ckb vdd vss

* sampling switches
* 16 um at L = 0.13 um gives about 90 ohm at Vgs = 0.9 V, so the 0.5 pF
* of each capacitor tracks with a time constant under 50 ps.
XMs outs gate vin vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=1.44p as=1.76p pd=19.6u ps=23.6u
XMf outf gate vin vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=1.44p as=1.76p pd=19.6u ps=23.6u

* boost capacitor
* 0.5 pF against about 80 fF on the gate keeps 86 % of vdd across the gate.
XCb top bot cap_cmim w=18u l=18u

* recharge while off
XMc top gate vdd top sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.4u ps=4.4u
XMb bot ckb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.4u ps=4.4u

* gate pull-down, cascoded
* The cascode at vdd keeps the lower device within the supply while the
* gate sits at vin + vdd. XMk ties mid to vdd while the switch is on;
* left floating, mid sank to 0.5 V cold and XMo1 saw 1.5 V drain-source.
XMo1 gate vdd mid vss sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.4u ps=4.4u
XMo2 mid ckb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.4u ps=2.4u ; slow enough that mid follows the gate down at turn-off
XMk  mid ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.09p as=0.09p pd=1.36u ps=1.36u

* boost path while on
XMt gate pg top top sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.4u ps=8.4u
XMi bot gate vin vss sg13_lv_nmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.4u ps=8.4u
XMpu pg ck vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.4u ps=2.4u
XMpd pg ck bot vss sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.4u ps=2.4u

* wire loads
Xcw1 gate vss cparasitic c=10f
Xcw2 top vss cparasitic c=5f
Xcw3 bot vss cparasitic c=5f
Xcw4 outs vss cparasitic c=10f
Xcw5 outf vss cparasitic c=10f
.ends bootstrap_switch
