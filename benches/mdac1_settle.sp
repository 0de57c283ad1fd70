Bamvik stage-1 residue settling, worst-case input, stage 2 as load
* ===========================================================================
* mdac1_settle.sp  Stage-1 residue error 30 ns into hold
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* Judged conversion i samples level i. The levels alternate in sign, the
* sampled form of a 7.5 MHz input, so stage 2 carries the opposite residue
* into every hold. Level 4 is 1.25 times full scale and level 5 the opposite
* full scale, to judge the recovery from over range; levels 6 and 7 sit in
* the D = 0 band. Each level changes in the middle of the preceding hold, so
* every sample is taken on a flat input and the ideal residue does not
* depend on where in the early phase's edge the charge is fixed.
.param period=65.1n
.param ramp=50n
.param tclock={ramp}
.param preamble={tclock + 13*period}
.param conversions=9
.param tstop={preamble + conversions*period}
.param step={period}
.param first={preamble - period/4}
.param level0=0.39
.param level1=-0.39
.param level2=0.39
.param level3=-0.39
.param level4=0.5
.param level5=-0.4
.param level6=0.05
.param level7=-0.05
.param level8=0.39

* KLU halves the run time; the tolerance stays at 1e-4
* because the error read is a fraction of a millivolt.
.option method=gear reltol=1e-4 klu

* ---------------------------------------------------------------------------
* bench sources
* ---------------------------------------------------------------------------
* Each pin has 1 pF of package capacitance between its trace and bond wire,
* which also gives the inductor's node a capacitance for the solver.
Vsup   sup   0 PWL(0 0 {ramp} {vdd})
Rsup   sup   sup1 0.2
Lsup   sup1  vdd  1n
Csup   sup1  0    1p
Vrp    rp    0 PWL(0 0 {ramp} 0.8)
Rrp    rp    rp1  5
Lrp    rp1   vrefp 1n
Crp    rp1   0    1p
Vrn    rn    0 PWL(0 0 {ramp} 0.4)
Rrn    rn    rn1  5
Lrn    rn1   vrefn 1n
Crn    rn1   0    1p
Vck    ck    0 PULSE(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
* each input side is the common-mode ramp plus half of the differential level
Vic    ic    0 PWL(0 0 {ramp} 0.6)
Vip    ip    ic PWL(0 0
+ {first+0*step} 0 {first+0*step+2n} {level0/2}
+ {first+1*step} {level0/2} {first+1*step+2n} {level1/2}
+ {first+2*step} {level1/2} {first+2*step+2n} {level2/2}
+ {first+3*step} {level2/2} {first+3*step+2n} {level3/2}
+ {first+4*step} {level3/2} {first+4*step+2n} {level4/2}
+ {first+5*step} {level4/2} {first+5*step+2n} {level5/2}
+ {first+6*step} {level5/2} {first+6*step+2n} {level6/2}
+ {first+7*step} {level6/2} {first+7*step+2n} {level7/2}
+ {first+8*step} {level7/2} {first+8*step+2n} {level8/2})
Rip    ip    vinp 50
Vin    in    ic PWL(0 0
+ {first+0*step} 0 {first+0*step+2n} {-level0/2}
+ {first+1*step} {-level0/2} {first+1*step+2n} {-level1/2}
+ {first+2*step} {-level1/2} {first+2*step+2n} {-level2/2}
+ {first+3*step} {-level2/2} {first+3*step+2n} {-level3/2}
+ {first+4*step} {-level3/2} {first+4*step+2n} {-level4/2}
+ {first+5*step} {-level4/2} {first+5*step+2n} {-level5/2}
+ {first+6*step} {-level5/2} {first+6*step+2n} {-level6/2}
+ {first+7*step} {-level6/2} {first+7*step+2n} {-level7/2}
+ {first+8*step} {-level7/2} {first+8*step+2n} {-level8/2})
Rin    in    vinn 50

* ---------------------------------------------------------------------------
* stage 1, its sub-ADC, and stage 2 with its own load
* ---------------------------------------------------------------------------
Xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd 0 bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder
Xbsp  vinp csp cfp p1 p1b vdd 0 bootstrap_switch
Xbsn  vinn csn cfn p1 p1b vdd 0 bootstrap_switch
Xs1   csp cfp csn cfn o1p o1n vrefp vrefn vcmi t3 ib1 pre preb p1 p1b p1e p1eb p2 p2b
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 mdac1_core
Xa1   vinp vinn t5 t3 p1e p2 0 0 0 hi1 lo1
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 subadc
Xs2   o1p o1n o2p o2n vrefp vrefn vcmi t3 ib2 pre preb p2 p2b p2e p1 p1b
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 mdac2
Xa2   o1p o1n t4 t2 p2e p1 0 0 0 hi2 lo2
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 subadc
* stage 3's sampling capacitors, 250 fF a side
XC3p  o2p 0 cap_cmim w=12.7u l=12.7u
XC3n  o2n 0 cap_cmim w=12.7u l=12.7u
Rib   ib3 0 30k
Rib4  ib4 0 30k
Rib5  ib5 0 30k
Rib6  ib6 0 30k
Rib7  ib7 0 30k
Rib8  ib8 0 30k

.csparam tstop={tstop}
.csparam start={preamble}
.csparam period={period}
.csparam conversions={conversions}
.csparam supply={vdd}
.save v(vinp) v(vinn) v(o1p) v(o1n) v(p1e) v(p2) v(hi1) v(lo1) v(vrefp) v(vrefn)
.save v(csp) v(cfp) v(csn) v(cfn) v(dp1) v(dn1) v(dz1)
.control
tran 0.2n $&tstop
echo "preamble_s = $&start"
echo "read_period_s = $&period"
echo "conversions = $&conversions"
echo "supply_v = $&supply"
wrdata settle.txt v(vinp) v(vinn) v(o1p) v(o1n) v(p1e) v(p2) v(hi1) v(lo1) v(vrefp) v(vrefn) v(csp) v(cfp) v(csn) v(cfn) v(dp1) v(dn1) v(dz1)
.endc
.end
