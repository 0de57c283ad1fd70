* ===========================================================================
* adc_core.spice  Bamvik analog top level
* ===========================================================================
.subckt adc_core vinp vinn vrefp vrefn vcm clk force_en0 force_en1 force_en2 force_en3 force_en4 force_en5 force_en6 force_en7
+ force_code0 force_code1 force_code2 force_code3 force_code4 force_code5 force_code6 force_code7 force_code8 force_code9 force_code10 force_code11 force_code12 force_code13 force_code14 force_code15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk vdd vss

* clock, bias and references
Xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_generator
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd vss bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss reference_ladder
Xcko  code_clk p2 vdd vss sg13g2_buf_4

* stage 1: bootstrapped inputs and the drawn core
* Each sub-ADC decides where its stage's early sampling phase falls, after
* the summing nodes have opened and while the previous stage still holds.
Xbsp  vinp csp cfp p1 p1b vdd vss bootstrap_switch
Xbsn  vinn csn cfn p1 p1b vdd vss bootstrap_switch
Xs1   csp cfp csn cfn o1p o1n vrefp vrefn vcmi t3 ib1 pre preb p1 p1b p1e p1eb p2 p2b
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd vss mdac1_core
* Stage 1 thresholds sit on t5/t3 around the 0.6 V input common mode.
Xa1   vinp vinn t5 t3 p1e p2 force_en0 force_code1 force_code0 code1 code0
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd vss subadc

* stages 2 to 8
* Odd stages sample in p1 and hold in p2, even stages the reverse. Their
* thresholds sit on t4/t2 around the 0.55 V output common mode.
Xs2   o1p o1n o2p o2n vrefp vrefn vcmi t3 ib2 pre preb p2 p2b p2e p1 p1b
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd vss mdac2
Xa2   o1p o1n t4 t2 p2e p1 force_en1 force_code3 force_code2 code3 code2
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd vss subadc
Xs3   o2p o2n o3p o3n vrefp vrefn vcmi t3 ib3 pre preb p1 p1b p1e p2 p2b
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd vss mdac3
Xa3   o2p o2n t4 t2 p1e p2 force_en2 force_code5 force_code4 code5 code4
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd vss subadc
Xs4   o3p o3n o4p o4n vrefp vrefn vcmi t3 ib4 pre preb p2 p2b p2e p1 p1b
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd vss mdac_floor
Xa4   o3p o3n t4 t2 p2e p1 force_en3 force_code7 force_code6 code7 code6
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd vss subadc
Xs5   o4p o4n o5p o5n vrefp vrefn vcmi t3 ib5 pre preb p1 p1b p1e p2 p2b
+ dp5 dpb5 dn5 dnb5 dz5 dzb5 vdd vss mdac_floor
Xa5   o4p o4n t4 t2 p1e p2 force_en4 force_code9 force_code8 code9 code8
+ dp5 dpb5 dn5 dnb5 dz5 dzb5 vdd vss subadc
Xs6   o5p o5n o6p o6n vrefp vrefn vcmi t3 ib6 pre preb p2 p2b p2e p1 p1b
+ dp6 dpb6 dn6 dnb6 dz6 dzb6 vdd vss mdac_floor
Xa6   o5p o5n t4 t2 p2e p1 force_en5 force_code11 force_code10 code11 code10
+ dp6 dpb6 dn6 dnb6 dz6 dzb6 vdd vss subadc
Xs7   o6p o6n o7p o7n vrefp vrefn vcmi t3 ib7 pre preb p1 p1b p1e p2 p2b
+ dp7 dpb7 dn7 dnb7 dz7 dzb7 vdd vss mdac_floor
Xa7   o6p o6n t4 t2 p1e p2 force_en6 force_code13 force_code12 code13 code12
+ dp7 dpb7 dn7 dnb7 dz7 dzb7 vdd vss subadc
Xs8   o7p o7n o8p o8n vrefp vrefn vcmi t3 ib8 pre preb p2 p2b p2e p1 p1b
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd vss mdac8
Xa8   o7p o7n t4 t2 p2e p1 force_en7 force_code15 force_code14 code15 code14
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd vss subadc

* flash on the stage-8 residue, which holds in p1
Xfl   o8p o8n t3 t3 t5 t1 p1e code16 code17 code18 vdd vss flash

* on-chip decoupling
* The bond wire's 1 nH and these 11 pF resonate near 1.5 GHz; the 10 ohm in
* series with half of them damps it to a Q near 1, which keeps clock and
* comparator edges from ringing on vdd.
XCd1  vdd vss cap_cmim w=30u l=30u
XCd2  vdd vss cap_cmim w=30u l=30u
XCd3  vdd vss cap_cmim w=30u l=30u
XCd4  vdd vss cap_cmim w=30u l=30u
XCd6  vdds vss cap_cmim w=30u l=30u
XCd7  vdds vss cap_cmim w=30u l=30u
XCd8  vdds vss cap_cmim w=30u l=30u
XCd9  vdds vss cap_cmim w=30u l=30u
XRd   vdd vdds vss rppd w=20u l=0.5u
* vcm sets the input common mode at the driver; on chip it is only decoupled.
XCd5  vcm vss cap_cmim w=20u l=20u

* wire loads
Xcw0  p1 vss cparasitic c=200f
Xcw1  p1b vss cparasitic c=200f
Xcw2  p2 vss cparasitic c=200f
Xcw3  p2b vss cparasitic c=200f
Xcw4  p1e vss cparasitic c=100f
Xcw5  p1eb vss cparasitic c=100f
Xcw6  p2e vss cparasitic c=100f
Xcw7  p2eb vss cparasitic c=100f
Xcwo1p o1p vss cparasitic c=20f
Xcwo1n o1n vss cparasitic c=20f
Xcwo2p o2p vss cparasitic c=20f
Xcwo2n o2n vss cparasitic c=20f
Xcwo3p o3p vss cparasitic c=20f
Xcwo3n o3n vss cparasitic c=20f
Xcwo4p o4p vss cparasitic c=20f
Xcwo4n o4n vss cparasitic c=20f
Xcwo5p o5p vss cparasitic c=20f
Xcwo5n o5n vss cparasitic c=20f
Xcwo6p o6p vss cparasitic c=20f
Xcwo6n o6n vss cparasitic c=20f
Xcwo7p o7p vss cparasitic c=20f
Xcwo7n o7n vss cparasitic c=20f
Xcwo8p o8p vss cparasitic c=20f
Xcwo8n o8n vss cparasitic c=20f
.ends adc_core
