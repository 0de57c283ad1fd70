* ----------------------------------------------------------------------------
* booster_n.spice  Gain booster for the NMOS cascodes
* ----------------------------------------------------------------------------
* inp takes the reference level, inn the folding node, out drives the cascode gate.
.subckt booster_n inp inn out vbp vcp vcn vdd vss

* Input pair and tail, 10 uA
* PMOS pair because the folding node sits near 0.17 V
XMT   tail vbp  vdd  vdd sg13_lv_pmos w=10u   l=0.35u ng=2 as=2.65p  ad=2.65p  ps=16.1u pd=16.1u
XM1   fl   inp  tail vdd sg13_lv_pmos w=8u    l=0.2u  ng=2 as=2.12p  ad=2.12p  ps=13.1u pd=13.1u
XM2   fr   inn  tail vdd sg13_lv_pmos w=8u    l=0.2u  ng=2 as=2.12p  ad=2.12p  ps=13.1u pd=13.1u

* Folding mirror, 10 uA a side
* Wide-swing mirror, gates taken from the cascode drain on the reference side
XM3   fl   mid  vss  vss sg13_lv_nmos w=3.34u l=0.5u  ng=2 as=0.885p ad=0.885p ps=6.07u pd=6.07u
XM4   fr   mid  vss  vss sg13_lv_nmos w=3.34u l=0.5u  ng=2 as=0.885p ad=0.885p ps=6.07u pd=6.07u
XM5   mid  vcn  fl   vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XM6   out  vcn  fr   vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u

* Cascoded PMOS loads, 5 uA
XM7   ul   vbp  vdd  vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM8   ur   vbp  vdd  vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM9   mid  vcp  ul   vdd sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XM10  out  vcp  ur   vdd sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u

* Wire loads
XW1   tail vss cparasitic c=1f
XW2   fl   vss cparasitic c=1f
XW3   fr   vss cparasitic c=1f
XW4   mid  vss cparasitic c=1f
XW5   out  vss cparasitic c=2f
.ends booster_n
