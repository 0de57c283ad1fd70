* ===========================================================================
* ideal_ota_stage1.spice  Ideal 80 dB amplifier for the gain-method test
* ===========================================================================
* Stands in for ota_stage1 in a test copy of the gain bench only. A 1 mS
* transconductance into 10 Mohm to vocm on each side gives exactly 80 dB
* differential gain, and the MDAC's capacitors give it a finite bandwidth.
.subckt ota_stage1 vinp vinn voutp voutn vocm ibias pre preb cks cksb ckh ckhb vdd vss
Bgmp vss voutp I='0.5m * (v(vinp) - v(vinn))'
Bgmn vss voutn I='-0.5m * (v(vinp) - v(vinn))'
Routp voutp vocm 10Meg
Routn voutn vocm 10Meg
Rbias ibias vss 30k
.ends ota_stage1
