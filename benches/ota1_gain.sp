ota1_gain: stage-1 OTA DC gain in the MDAC during hold
* ----------------------------------------------------------------------------
* ota1_gain.sp  Stage-1 OTA gain from three small-residue holds
* ----------------------------------------------------------------------------
.include $ROOT/spice/subadc.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The bias block releases the CMFB preset about 0.35 us after its current
* comes up, and the judged holds follow a 10-period preamble. Conversions 0
* and 2 sample vin1 and conversion 1 vin2; the repeat and the agreement of
* the two pairs show whether the amplifier has reached its final state. The run
* ends 2 ns after the last clock edge, so that the last hold's end is seen.
.param period=65.1n
.param ramp=50n
.param tclock={ramp}
.param preamble={tclock + 10*period}
.param conversions=3
.param tstop={preamble + conversions*period + 2n}
.param first={preamble - period/4}
.param vin1=12.5m vin2=-12.5m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* Each pin has 1 pF of package capacitance between its trace and bond wire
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
Vss    vss   0    0

* ----------------------------------------------------------------------------
* Clock and input
* ----------------------------------------------------------------------------
Vck    ck    0 PULSE(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
Vic    ic    0 PWL(0 0 {ramp} 0.6)
Vip    ip    ic PWL(0 {vin1/2} {first+1*period} {vin1/2} {first+1*period+2n} {vin2/2}
+ {first+2*period} {vin2/2} {first+2*period+2n} {vin1/2})
Rip    ip    vinp 50
Vin    in    ic PWL(0 {-vin1/2} {first+1*period} {-vin1/2} {first+1*period+2n} {-vin2/2}
+ {first+2*period} {-vin2/2} {first+2*period+2n} {-vin1/2})
Rin    in    vinn 50

* ----------------------------------------------------------------------------
* Bias, references, clock phases and input switches
* ----------------------------------------------------------------------------
Xclk  clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_generator
Xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd vss bias
Xref  vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss reference_ladder
Xbsp  vinp csp cfp p1 p1b vdd vss bootstrap_switch
Xbsn  vinn csn cfn p1 p1b vdd vss bootstrap_switch
Rib2  ib2 vss 30k
Rib3  ib3 vss 30k
Rib4  ib4 vss 30k
Rib5  ib5 vss 30k
Rib6  ib6 vss 30k
Rib7  ib7 vss 30k
Rib8  ib8 vss 30k

* Stage-1 sub-ADC
* Both inputs lie inside the D = 0 band, so its comparators select D = 0.
Xa1   vinp vinn t5 t3 p1e p2 0 0 0 code1 code0
+ dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd vss subadc
Xcl1  code1 0 cparasitic c=5f
Xcl0  code0 0 cparasitic c=5f

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
Xdut csp cfp csn cfn voutp voutn vrefp vrefn vcmi t3 ib1 pre preb
+ p1 p1b p1e p1eb p2 p2b dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd vss mdac1_core

* Stage-2 Cs and Cf, their summing node held at vcmi in p2
XL2SP   voutp s2n cap_cmim w=12.86u l=12.86u
XL2FP   voutp s2n cap_cmim w=12.86u l=12.86u
XL2SN   voutn s2p cap_cmim w=12.86u l=12.86u
XL2FN   voutn s2p cap_cmim w=12.86u l=12.86u
XL2P    s2p   p2  vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XL2N    s2n   p2  vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* Stage-2 comparators
XLCP    voutp vss cap_cmim w=4.42u l=4.42u
XLCN    voutn vss cap_cmim w=4.42u l=4.42u

* ----------------------------------------------------------------------------
* Tolerances
* ----------------------------------------------------------------------------
* The summing-node error is a few microvolts, so the judged conversions and
* the period before them run at tight tolerances, and the preamble at the
* sign-off ones. The transient is started by run, not by tran in the control
* block: ngspice applies an option changed at a stop on resume only then.
* The step is capped at 0.1 ns, not 20 ps, to shorten the long preamble.
.param tight={preamble - period}
.option reltol=1e-4 method=gear klu
.tran 20p {tstop} 0 0.1n

.csparam tstop={tstop}
.csparam start={preamble}
.csparam period={period}
.csparam conversions={conversions}
.csparam supply={vdd}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam tight={tight}
.control
set num_threads=1
save voutp voutn xdut.sump xdut.sumn p1e p2 csp cfp csn cfn dp1 dn1 dz1
stop when time > $&tight
run
rusage time
let loose_points = length(time)
delete all
option reltol=1e-6 vntol=1e-10 abstol=1e-15
resume
rusage time
let tight_points = length(time) - loose_points
echo "loose_points = $&loose_points"
echo "tight_points = $&tight_points"
echo "preamble_s = $&start"
echo "read_period_s = $&period"
echo "conversions = $&conversions"
echo "supply_v = $&supply"
echo "vin1_v = $&vin1"
echo "vin2_v = $&vin2"
wrdata gain.txt v(voutp) v(voutn) v(xdut.sump) v(xdut.sumn) v(p1e) v(p2) v(csp) v(cfp) v(csn) v(cfn) v(dp1) v(dn1) v(dz1)
.endc
.end
