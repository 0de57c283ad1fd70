Bamvik backend residue settling, stages 2 to 8 with their next stages
* ===========================================================================
* backend_settle.sp  Residue error of stages 2 to 8 at hold end
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* Four chains share one clock, bias and ladder: stage 2 into stage 3, stage 3
* into a floor stage, a floor stage into a floor stage, and stage 8 into its
* flash. Stages 4 to 7 are the same MDAC with the same next stage, so the
* floor chain stands for all four. Every next stage runs its own sub-ADC and
* DAC, and its output carries a floor stage's sampling capacitors.

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* Each stage input alternates between +-levelfull every period and changes
* in the middle of that stage's hold, so every sample is taken on a flat
* input. Judged conversions `small` and the one after it take +levelsmall
* and -levelsmall, which exercise D = 0.
.param period=65.1n
.param ramp=5n
.param tclock=10n
.param release={tclock + 1.5*period}
.param preamble=6
.param conversions=6
* small must keep preamble + small even, so that the pair starts on a positive level
.param small=2
.param tstop={tclock + (preamble + conversions + 0.5)*period}
.param levelfull=0.39
.param levelsmall=0.05
.param swing={levelfull - levelsmall}
.param evenchange={tclock + period/4}
.param oddchange={tclock + 3*period/4}
.param tsmall={preamble + small}

* A 10 Gohm shunt on every node carries the operating point through the
* unpowered kit cells. The 1e-3 tolerance takes a third of the time of 1e-4.
.option method=gear reltol=1e-3 klu rshunt=1e10

* ---------------------------------------------------------------------------
* bench sources
* ---------------------------------------------------------------------------
* The sources ramp in 5 ns and the bench holds the OTA preset for the first
* periods in place of the start-up detector: a 50 ns ramp cost more CPU time
* than all the judged periods. Each pin has 1 pF of package capacitance
* between its trace and bond wire.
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
Vpre   pre   0 PWL(0 0 {ramp} {vdd} {release} {vdd} {release+0.2n} 0)
Vpreb  preb  0 PWL(0 0 {release} 0 {release+0.2n} {vdd})

* stage inputs around the backend common mode
* Each side is the common mode, half the alternating level, and half of a
* step that turns two full levels into small ones.
Vic    ic    0 PWL(0 0 {ramp} 0.55)
Vfe    evenfull  ic PULSE({-levelfull/2} {levelfull/2} {evenchange} 1n 1n {period-1n} {2*period})
Vse    evenp     evenfull PWL(0 0 {evenchange + tsmall*period} 0 {evenchange + tsmall*period + 1n} {-swing/2}
+ {evenchange + (tsmall+1)*period} {-swing/2} {evenchange + (tsmall+1)*period + 1n} {swing/2}
+ {evenchange + (tsmall+2)*period} {swing/2} {evenchange + (tsmall+2)*period + 1n} 0)
Vfo    oddfull   ic PULSE({-levelfull/2} {levelfull/2} {oddchange} 1n 1n {period-1n} {2*period})
Vso    oddp      oddfull PWL(0 0 {oddchange + tsmall*period} 0 {oddchange + tsmall*period + 1n} {-swing/2}
+ {oddchange + (tsmall+1)*period} {-swing/2} {oddchange + (tsmall+1)*period + 1n} {swing/2}
+ {oddchange + (tsmall+2)*period} {swing/2} {oddchange + (tsmall+2)*period + 1n} 0)
Ene    evenn     ic evenp ic -1
Eno    oddn      ic oddp ic -1
R2p    evenp i2p  100
R2n    evenn i2n  100
R3p    oddp  i3p  100
R3n    oddn  i3n  100
R4p    evenp i4p  100
R4n    evenn i4n  100
R8p    evenp i8p  100
R8n    evenn i8n  100

* ---------------------------------------------------------------------------
* shared blocks
* ---------------------------------------------------------------------------
Xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi biaspre biaspreb vdd 0 bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder
Rib1  ib1 0 30k

* ---------------------------------------------------------------------------
* stage 2 into stage 3
* ---------------------------------------------------------------------------
Xs2   i2p i2n o2p o2n vrefp vrefn vcmi t3 ib2 pre preb p2 p2b p2e p1 p1b
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 mdac2
Xa2   i2p i2n t4 t2 p2e p1 0 0 0 hi2 lo2
+ dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 subadc
Xl2   o2p o2n l2p l2n vrefp vrefn vcmi t3 ib3 pre preb p1 p1b p1e p2 p2b
+ dpl2 dpbl2 dnl2 dnbl2 dzl2 dzbl2 vdd 0 mdac3
Xb2   o2p o2n t4 t2 p1e p2 0 0 0 hil2 lol2
+ dpl2 dpbl2 dnl2 dnbl2 dzl2 dzbl2 vdd 0 subadc

* ---------------------------------------------------------------------------
* stage 3 into a floor stage
* ---------------------------------------------------------------------------
Xs3   i3p i3n o3p o3n vrefp vrefn vcmi t3 ib4 pre preb p1 p1b p1e p2 p2b
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 mdac3
Xa3   i3p i3n t4 t2 p1e p2 0 0 0 hi3 lo3
+ dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 subadc
Xl3   o3p o3n l3p l3n vrefp vrefn vcmi t3 ib5 pre preb p2 p2b p2e p1 p1b
+ dpl3 dpbl3 dnl3 dnbl3 dzl3 dzbl3 vdd 0 mdac_floor
Xb3   o3p o3n t4 t2 p2e p1 0 0 0 hil3 lol3
+ dpl3 dpbl3 dnl3 dnbl3 dzl3 dzbl3 vdd 0 subadc

* ---------------------------------------------------------------------------
* floor stage (stage 4) into a floor stage
* ---------------------------------------------------------------------------
Xs4   i4p i4n o4p o4n vrefp vrefn vcmi t3 ib6 pre preb p2 p2b p2e p1 p1b
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 mdac_floor
Xa4   i4p i4n t4 t2 p2e p1 0 0 0 hi4 lo4
+ dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 subadc
Xl4   o4p o4n l4p l4n vrefp vrefn vcmi t3 ib7 pre preb p1 p1b p1e p2 p2b
+ dpl4 dpbl4 dnl4 dnbl4 dzl4 dzbl4 vdd 0 mdac_floor
Xb4   o4p o4n t4 t2 p1e p2 0 0 0 hil4 lol4
+ dpl4 dpbl4 dnl4 dnbl4 dzl4 dzbl4 vdd 0 subadc

* ---------------------------------------------------------------------------
* stage 8 into the flash
* ---------------------------------------------------------------------------
Xs8   i8p i8n o8p o8n vrefp vrefn vcmi t3 ib8 pre preb p2 p2b p2e p1 p1b
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd 0 mdac8
Xa8   i8p i8n t4 t2 p2e p1 0 0 0 hi8 lo8
+ dp8 dpb8 dn8 dnb8 dz8 dzb8 vdd 0 subadc
Xfl   o8p o8n t3 t3 t5 t1 p1e f0 f1 f2 vdd 0 flash

* ---------------------------------------------------------------------------
* next stages' own loads and wires
* ---------------------------------------------------------------------------
XCl2p l2p 0 cap_cmim w=11.2u l=11.2u
XCl2n l2n 0 cap_cmim w=11.2u l=11.2u
XCl3p l3p 0 cap_cmim w=11.2u l=11.2u
XCl3n l3n 0 cap_cmim w=11.2u l=11.2u
XCl4p l4p 0 cap_cmim w=11.2u l=11.2u
XCl4n l4n 0 cap_cmim w=11.2u l=11.2u
Xcw2p o2p 0 cparasitic c=20f
Xcw2n o2n 0 cparasitic c=20f
Xcw3p o3p 0 cparasitic c=20f
Xcw3n o3n 0 cparasitic c=20f
Xcw4p o4p 0 cparasitic c=20f
Xcw4n o4n 0 cparasitic c=20f
Xcw8p o8p 0 cparasitic c=20f
Xcw8n o8n 0 cparasitic c=20f

.csparam tstop={tstop}
.csparam evenchange={evenchange}
.csparam oddchange={oddchange}
.csparam period={period}
.csparam preamble={preamble}
.csparam conversions={conversions}
.csparam small={small}
.csparam levelfull={levelfull}
.csparam levelsmall={levelsmall}
.csparam supply={vdd}
.save v(p1e) v(p2e) v(vrefp) v(vrefn)
+ v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o8p) v(o8n)
+ v(dp2) v(dn2) v(dz2) v(dp3) v(dn3) v(dz3) v(dp4) v(dn4) v(dz4) v(dp8) v(dn8) v(dz8)
+ v(xs2.bsp) v(xs2.bfp) v(xs2.bsn) v(xs2.bfn) v(xs3.bsp) v(xs3.bfp) v(xs3.bsn) v(xs3.bfn)
+ v(xs4.bsp) v(xs4.bfp) v(xs4.bsn) v(xs4.bfn) v(xs8.xst.bsp) v(xs8.xst.bfp) v(xs8.xst.bsn) v(xs8.xst.bfn)
.control
tran 0.2n $&tstop
echo "even_change_s = $&evenchange"
echo "odd_change_s = $&oddchange"
echo "read_period_s = $&period"
echo "preamble_periods = $&preamble"
echo "conversions = $&conversions"
echo "small_conversion = $&small"
echo "level_full_v = $&levelfull"
echo "level_small_v = $&levelsmall"
echo "supply_v = $&supply"
wrdata settle.txt v(p1e) v(p2e) v(vrefp) v(vrefn)
+ v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o8p) v(o8n)
+ v(dp2) v(dn2) v(dz2) v(dp3) v(dn3) v(dz3) v(dp4) v(dn4) v(dz4) v(dp8) v(dn8) v(dz8)
+ v(xs2.bsp) v(xs2.bfp) v(xs2.bsn) v(xs2.bfn) v(xs3.bsp) v(xs3.bfp) v(xs3.bsn) v(xs3.bfn)
+ v(xs4.bsp) v(xs4.bfp) v(xs4.bsn) v(xs4.bfn) v(xs8.xst.bsp) v(xs8.xst.bfp) v(xs8.xst.bsn) v(xs8.xst.bfn)
.endc
.end
