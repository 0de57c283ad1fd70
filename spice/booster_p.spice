* ----------------------------------------------------------------------------
* booster_p.spice  Gain booster for the PMOS cascodes
* ----------------------------------------------------------------------------
* inp takes the reference level, inn the PMOS source drain, out drives the cascode gate.
.subckt booster_p inp inn out vbn vcp vcn vdd vss

* Input pair and tail, 10 uA
* NMOS pair because the sensed node sits 0.17 V below vdd
XMT   tail vbn  vss  vss sg13_lv_nmos w=3.34u l=0.5u  ng=2 as=0.885p ad=0.885p ps=6.07u pd=6.07u
XM1   fl   inp  tail vss sg13_lv_nmos w=4u    l=0.2u  ng=2 as=1.06p  ad=1.06p  ps=7.06u pd=7.06u
XM2   fr   inn  tail vss sg13_lv_nmos w=4u    l=0.2u  ng=2 as=1.06p  ad=1.06p  ps=7.06u pd=7.06u

* Folding mirror, 10 uA a side
* Wide-swing mirror, gates taken from the cascode drain on the reference side.
* One finger and 0.2 um cascodes keep the folding nodes fast: at 10 um and
* 0.5 um their pole set the booster loop's phase margin near 23 deg.
XM3   fl   mid  vdd  vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM4   fr   mid  vdd  vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM5   mid  vcp  fl   vdd sg13_lv_pmos w=5u    l=0.2u  ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM6   out  vcp  fr   vdd sg13_lv_pmos w=5u    l=0.2u  ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u

* Cascoded NMOS loads, 5 uA
XM7   dl   vbn  vss  vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XM8   dr   vbn  vss  vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XM9   mid  vcn  dl   vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XM10  out  vcn  dr   vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u

* Wire loads
XW1   tail vss cparasitic c=1f
XW2   fl   vss cparasitic c=1f
XW3   fr   vss cparasitic c=1f
XW4   mid  vss cparasitic c=1f
XW5   out  vss cparasitic c=2f
.ends booster_p
