Bamvik start-up from a supply ramp
* ===========================================================================
* startup.sp  Bias and OTA common mode after the supply ramp
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/adc_core.spice

* Every bench source ramps with the supply, and the clock starts at the end
* of the ramp, as in the converter benches. The post fails unless the last
* periods show a final state. Before the comparators' kickback dummies its
* checks passed from 20 periods on at every corner (runs cut short), and 22
* periods passed at every corner with them. KLU at a 1e-3 tolerance halves
* the run time of the whole converter.
* A 10 Gohm shunt on every node lets the solver through the first clock edges
* after the ramp, where nets of unpowered kit cells left the matrix singular
* at the slow and cold corners; it draws at most 0.1 nA.
.option method=gear reltol=1e-3 klu rshunt=1e10 cshunt=1e-16

.param period=65.1n
.param ramp=50n
.param periods=22
.param tstop={periods*period}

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
Vcm    cm    0 PWL(0 0 {ramp} 0.6)
Rcm    cm    cm1  5
Lcm    cm1   vcm  1n
Ccm    cm1   0    1p
* Time points every 0.25 ns through the ramp and the first clock period
* The latches and bias nodes that resolve while the supply rises stopped the
* solver at sup1 at the cold (40 ns) and slow (57 ns) corners with the
* default steps. The pulse source below only places breakpoints and drives a
* resistor; a maximum step over the whole run would cost 35 % more.
Vbrk   brk   0 PULSE(0 0.1 0 0.25n 0.25n 0.25n 1n 120)
Rbrk   brk   0 1k
Vck    ck    0 PULSE(0 {vdd} {ramp} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
* The input sits 0.2 mV above zero, so that every stage decides D = 0 and
* stage 8 hands the flash about 51 mV. At exactly zero the matched flash
* comparator at 0 V decided on the solver's noise, and its random decisions
* moved the supply current by up to 2.8 uA a period at slow, more than the
* post's bound for a current that has stopped.
.param vdiff=0.2m
Vip    ip    0 PWL(0 0 {ramp} {0.6 + vdiff/2})
Rip    ip    vinp 50
Vin    in    0 PWL(0 0 {ramp} {0.6 - vdiff/2})
Rin    in    vinn 50

Xadc vinp vinn vrefp vrefn vcm clk 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk vdd 0 adc_core

.csparam tstop={tstop}
.csparam ramp={ramp}
.csparam period={period}
.csparam supply={vdd}
.csparam vdiff={vdiff}
.save i(Vsup) v(xadc.p1) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
.control
tran 0.5n $&tstop
echo "ramp_end_s = $&ramp"
echo "read_period_s = $&period"
echo "supply_v = $&supply"
echo "input_diff_v = $&vdiff"
wrdata startup.txt i(Vsup) v(xadc.p1) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
.endc
.end
