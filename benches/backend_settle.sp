Bamvik backend residue settling, stages 2 to 8 in one converter chain
* ===========================================================================
* backend_settle.sp  Settled residue error of stages 2 to 8
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* One chain runs from the converter input: stage 1, stage 2, stage 3, a
* floor stage (stage 4) and stage 8 with the flash. Every judged stage has
* its real previous stage, and its real next stage with that stage's
* sub-ADC. Stage 8 stands in for stage 5 as the floor stage's next stage.
* Its input side is a floor stage's, so stage 4 sees the load of stages 4
* to 7, and stage 8 sees a floor stage ahead of it and the flash after it,
* as in the converter. Stage 8 therefore runs on the odd phases and its
* flash decides on p2e. Stage 4 also stands for stages 5 to 7, whose
* residues are smaller than its own.

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* The input steps through +level, +level, -level, -level at full scale, so
* every residue follows one of the same sign and one of the opposite sign,
* and each stage down the chain still swings close to full scale. Each step
* falls in the middle of stage 1's hold, so every sample is taken on a flat
* input.
* The bias releases the OTA preset about 0.34 us after the ramp. At the
* cold corner every hold-end common mode moves under 1 mV a period from 20
* periods on, the stage-2 output the last (design notes, section 2.14). The
* post judges the last two patterns and fails when they differ by more than
* that.
.param period=65.1n
.param ramp=50n
.param tclock={ramp}
.param periods=22
.param tstop={tclock + (periods + 0.25)*period}
.param level=0.4
.param pattern=4
.param change={tclock + 3*period/4}
.param swap={pattern*period/2}
.param breaks=120

* As in the converter benches: KLU at a 1e-3 tolerance, and a 10 Gohm and
* 0.1 fF shunt on every node to carry the solver through the ramp.
.option method=gear reltol=1e-3 klu rshunt=1e10 cshunt=1e-16

* ---------------------------------------------------------------------------
* bench sources
* ---------------------------------------------------------------------------
* Each pin has 1 pF of package capacitance between its trace and bond wire.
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
* A source that drives nothing puts a break point every 0.25 ns through the
* ramp and the first clock edges, where comparator latches resolve while the
* supply rises and longer steps stop with 'timestep too small' at sup1 (cold).
* Later steps may grow to 2 ns in the flat parts of each hold.
Vbrk   brk   0 PULSE(0 0.1 0 0.25n 0.25n 0.25n 1n {breaks})
Rbrk   brk   0 1k
Vck    ck    0 PULSE(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
Vic    ic    0 PWL(0 0 {ramp} 0.6)

* Each input side is the common-mode ramp plus its half of the level. The
* level starts at zero and repeats from its first change.
Vip    ip    ic PWL(0 0 {change} 0 {change+1n} {level/2} {change+swap} {level/2} {change+swap+1n} {-level/2}
+ {change+2*swap} {-level/2} {change+2*swap+1n} {level/2}) r={change+1n}
Rip    ip    vinp 50
Vin    in    ic PWL(0 0 {change} 0 {change+1n} {-level/2} {change+swap} {-level/2} {change+swap+1n} {level/2}
+ {change+2*swap} {level/2} {change+2*swap+1n} {-level/2}) r={change+1n}
Rin    in    vinn 50

* ---------------------------------------------------------------------------
* clock, bias, references and decoupling, as in the converter
* ---------------------------------------------------------------------------
Xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd 0 bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder
XCd1  vdd  0    cap_cmim w=30u l=30u
XCd2  vdd  0    cap_cmim w=30u l=30u
XCd3  vdd  0    cap_cmim w=30u l=30u
XCd4  vdd  0    cap_cmim w=30u l=30u
XCd6  vdds 0    cap_cmim w=30u l=30u
XCd7  vdds 0    cap_cmim w=30u l=30u
XCd8  vdds 0    cap_cmim w=30u l=30u
XCd9  vdds 0    cap_cmim w=30u l=30u
XRd   vdd  vdds 0 rppd w=20u l=0.5u
Rib5  ib5  0    30k
Rib6  ib6  0    30k
Rib7  ib7  0    30k

* ---------------------------------------------------------------------------
* stage 1
* ---------------------------------------------------------------------------
Xbsp  vinp csp cfp p1 p1b vdd 0 bootstrap_switch
Xbsn  vinn csn cfn p1 p1b vdd 0 bootstrap_switch
Xs1   csp cfp csn cfn o1p o1n vrefp vrefn vcmi t3 ib1 pre preb p1 p1b p1e p1eb p2 p2b
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 mdac1_core
Xa1   vinp vinn t5 t3 p1e p2 0 0 0 hi1 lo1
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 subadc

* ---------------------------------------------------------------------------
* stages 2, 3 and 4
* ---------------------------------------------------------------------------
Xs2   o1p o1n o2p o2n vrefp vrefn vcmi t3 ib2 pre preb p2 p2b p2e p1 p1b
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 mdac2
Xa2   o1p o1n t4 t2 p2e p1 0 0 0 hi2 lo2
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 subadc
Xs3   o2p o2n o3p o3n vrefp vrefn vcmi t3 ib3 pre preb p1 p1b p1e p2 p2b
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 mdac3
Xa3   o2p o2n t4 t2 p1e p2 0 0 0 hi3 lo3
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 subadc
Xs4   o3p o3n o4p o4n vrefp vrefn vcmi t3 ib4 pre preb p2 p2b p2e p1 p1b
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 mdac_floor
Xa4   o3p o3n t4 t2 p2e p1 0 0 0 hi4 lo4
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 subadc

* ---------------------------------------------------------------------------
* stage 8 and the flash, on the odd phases
* ---------------------------------------------------------------------------
Xs8   o4p o4n o8p o8n vrefp vrefn vcmi t3 ib8 pre preb p1 p1b p1e p2 p2b
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd 0 mdac8
Xa8   o4p o4n t4 t2 p1e p2 0 0 0 hi8 lo8
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd 0 subadc
Xfl   o8p o8n t3 t3 t5 t1 p2e f0 f1 f2 vdd 0 flash

* ---------------------------------------------------------------------------
* wire loads
* ---------------------------------------------------------------------------
Xcw0  p1   0 cparasitic c=200f
Xcw1  p1b  0 cparasitic c=200f
Xcw2  p2   0 cparasitic c=200f
Xcw3  p2b  0 cparasitic c=200f
Xcw4  p1e  0 cparasitic c=100f
Xcw5  p1eb 0 cparasitic c=100f
Xcw6  p2e  0 cparasitic c=100f
Xcw7  p2eb 0 cparasitic c=100f
Xco1p o1p  0 cparasitic c=20f
Xco1n o1n  0 cparasitic c=20f
Xco2p o2p  0 cparasitic c=20f
Xco2n o2n  0 cparasitic c=20f
Xco3p o3p  0 cparasitic c=20f
Xco3n o3n  0 cparasitic c=20f
Xco4p o4p  0 cparasitic c=20f
Xco4n o4n  0 cparasitic c=20f
Xco8p o8p  0 cparasitic c=20f
Xco8n o8n  0 cparasitic c=20f

.csparam tstop={tstop}
.csparam ramp={ramp}
.csparam period={period}
.csparam periods={periods}
.csparam pattern={pattern}
.csparam change={change}
.csparam level={level}
.csparam supply={vdd}
.save v(p1e) v(p2e) v(vrefp) v(vrefn) v(pre)
+ v(o2p) v(o2n) v(dp2) v(dn2) v(dz2) v(xs2.bsp) v(xs2.bfp) v(xs2.bsn) v(xs2.bfn)
+ v(o3p) v(o3n) v(dp3) v(dn3) v(dz3) v(xs3.bsp) v(xs3.bfp) v(xs3.bsn) v(xs3.bfn)
+ v(o4p) v(o4n) v(dp4) v(dn4) v(dz4) v(xs4.bsp) v(xs4.bfp) v(xs4.bsn) v(xs4.bfn)
+ v(o8p) v(o8n) v(dp8) v(dn8) v(dz8) v(xs8.xst.bsp) v(xs8.xst.bfp) v(xs8.xst.bsn) v(xs8.xst.bfn)
.control
tran 0.5n $&tstop 0 2n
rusage all
echo "ramp_end_s = $&ramp"
echo "read_period_s = $&period"
echo "periods = $&periods"
echo "pattern_periods = $&pattern"
echo "input_change_s = $&change"
echo "input_level_v = $&level"
echo "supply_v = $&supply"
wrdata settle.txt v(p1e) v(p2e) v(vrefp) v(vrefn) v(pre)
+ v(o2p) v(o2n) v(dp2) v(dn2) v(dz2) v(xs2.bsp) v(xs2.bfp) v(xs2.bsn) v(xs2.bfn)
+ v(o3p) v(o3n) v(dp3) v(dn3) v(dz3) v(xs3.bsp) v(xs3.bfp) v(xs3.bsn) v(xs3.bfn)
+ v(o4p) v(o4n) v(dp4) v(dn4) v(dz4) v(xs4.bsp) v(xs4.bfp) v(xs4.bsn) v(xs4.bfn)
+ v(o8p) v(o8n) v(dp8) v(dn8) v(dz8) v(xs8.xst.bsp) v(xs8.xst.bfp) v(xs8.xst.bsn) v(xs8.xst.bfn)
.endc
.end
