Bamvik converter, 64-conversion sine at one corner
* ===========================================================================
* converter_sine.sp  Whole converter on transistors, sine to codes
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/adc_core.spice

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* Every bench source ramps with the supply over 50 ns, so the run starts
* from a zero operating point, and the clock starts at the end of the ramp.
* 64 conversions of 7 input cycles follow a preamble of 14 periods, 0.91 us,
* against the start-up bench's slowest 0.62 us (cold corner), and five
* periods of pipeline latency.
* Words are read half a period after the clock's rising edge, when dout is
* steady.
.param period=65.1n
.param cycles=7
.param fin={cycles/(64*period)}
.param ramp=50n
.param tclock={ramp}
.param preamble={tclock + 14*period}
.param first={preamble + 5*period + period/2}
.param tstop={first + 64*period}
.param amplitude=0.199

* KLU at a 1e-3 tolerance takes about half the time of the default solver
* at 1e-4 on this 1,800-device circuit. Trapezoidal steps were faster still
* but stopped at the supply inductor at the cold corner.
* A 10 Gohm shunt on every node lets the solver through the first clock edges
* after the ramp, where nets of unpowered kit cells left the matrix singular
* at the slow and cold corners; it draws at most 0.1 nA.
.option method=gear reltol=1e-3 klu rshunt=1e10 cshunt=1e-16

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
Vck    ck    0 PULSE(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
* each input side is the common-mode ramp plus its half of the sine
Vic    ic    0 PWL(0 0 {ramp} 0.6)
Vip    ip    ic SIN(0 {amplitude} {fin})
Rip    ip    vinp 50
Vin    in    ic SIN(0 {-amplitude} {fin})
Rin    in    vinn 50
Vrst   rst_n 0 PWL(0 0 {preamble/2} 0 {preamble/2+1n} {vdd})

* ---------------------------------------------------------------------------
* converter
* ---------------------------------------------------------------------------
* In normal conversion the logic holds every force pin low and acts on
* nothing analog, so the force pins are tied to ground here and the stage
* codes are recorded. The post-processor runs the logic's RTL in Icarus on
* their mid-supply crossings, as the cosimulation bridges would.
Xadc vinp vinn vrefp vrefn vcm clk 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk vdd 0 adc_core

* output load of each code pin: the logic's input and its wire
Xcl0  code0  0 cparasitic c=5f
Xcl1  code1  0 cparasitic c=5f
Xcl2  code2  0 cparasitic c=5f
Xcl3  code3  0 cparasitic c=5f
Xcl4  code4  0 cparasitic c=5f
Xcl5  code5  0 cparasitic c=5f
Xcl6  code6  0 cparasitic c=5f
Xcl7  code7  0 cparasitic c=5f
Xcl8  code8  0 cparasitic c=5f
Xcl9  code9  0 cparasitic c=5f
Xcl10 code10 0 cparasitic c=5f
Xcl11 code11 0 cparasitic c=5f
Xcl12 code12 0 cparasitic c=5f
Xcl13 code13 0 cparasitic c=5f
Xcl14 code14 0 cparasitic c=5f
Xcl15 code15 0 cparasitic c=5f
Xcl16 code16 0 cparasitic c=5f
Xcl17 code17 0 cparasitic c=5f
Xcl18 code18 0 cparasitic c=5f
Xclc  code_clk 0 cparasitic c=20f

.csparam vdd={vdd}
.csparam preamble={preamble}
.csparam first={first}
.csparam period={period}
.csparam tstop={tstop}

.save code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13
+ code14 code15 code16 code17 code18 code_clk rst_n vinp vinn
.save i(Vsup) i(Vrp) i(Vrn) i(Vcm) v(xadc.p1)
.save v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n)
+ v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
.control
tran 0.5n $&tstop
meas tran isup avg i(Vsup) from=$&preamble to=$&tstop
meas tran irp avg i(Vrp) from=$&preamble to=$&tstop
meas tran irn avg i(Vrn) from=$&preamble to=$&tstop
meas tran icm avg i(Vcm) from=$&preamble to=$&tstop
let power_mw = -1e3 * (vdd * isup + 0.8 * irp + 0.4 * irn + 0.6 * icm)
echo "power_mw = $&power_mw"
echo "read_first_s = $&first"
echo "read_period_s = $&period"
echo "supply_v = $&vdd"
wrdata codes.txt code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk rst_n
wrdata inputs.txt vinp vinn
wrdata stages.txt v(xadc.p1) v(xadc.o1p) v(xadc.o1n) v(xadc.o2p) v(xadc.o2n) v(xadc.o3p) v(xadc.o3n) v(xadc.o4p) v(xadc.o4n) v(xadc.o5p) v(xadc.o5n) v(xadc.o6p) v(xadc.o6n) v(xadc.o7p) v(xadc.o7n) v(xadc.o8p) v(xadc.o8n)
.endc
.end
