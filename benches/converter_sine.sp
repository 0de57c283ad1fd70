Bamvik converter, 64-conversion sine at one corner
* ===========================================================================
* converter_sine.sp  Whole converter on transistors, sine to codes
* ===========================================================================
.include $ROOT/spice/mdac1_core.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/include/logic_cosim.inc

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* Every bench source ramps with the supply over 50 ns, so the run starts
* from a zero operating point, and the clock starts at the end of the ramp.
* 64 conversions of 7 input cycles follow a preamble of 13 periods, which is
* longer than the measured start-up, and five periods of pipeline latency.
* Words are read half a period after the clock's rising edge, when dout is
* steady.
.param period=65.1n
.param cycles=7
.param fin={cycles/(64*period)}
.param ramp=50n
.param tclock={ramp}
.param preamble={tclock + 13*period}
.param first={preamble + 5*period + period/2}
.param tstop={first + 64*period}
.param amplitude=0.199

* KLU at a 1e-3 tolerance takes about half the time of the default solver
* at 1e-4 on this 1,800-device circuit. Trapezoidal steps were faster still
* but stopped at the supply inductor at the cold corner.
* A 10 Gohm shunt on every node lets the solver through the first clock edges
* after the ramp, where nets of unpowered kit cells left the matrix singular
* at the slow and cold corners; it draws at most 0.1 nA.
.option method=gear reltol=1e-3 klu rshunt=1e10

* ---------------------------------------------------------------------------
* bench sources
* ---------------------------------------------------------------------------
* Each pin has 1 pF of package capacitance between its trace and bond wire,
* which also gives the inductor's node a capacitance for the solver.
Vsup   sup   0 PWL(0 0 {ramp} {vdd})
Rsup   sup   sup1 0.2
Lsup   sup1  vdd  1n
Csup   sup1  0    1p
Vlog   vddl  0 PWL(0 0 {ramp} {vdd})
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
Vck    ck    0 PULSE(0 {vdd} {tclock} 200p 200p {period/2-200p} {period})
Rck    ck    clk  50
* each input side is the common-mode ramp plus its half of the sine
Vic    ic    0 PWL(0 0 {ramp} 0.6)
Vip    ip    ic SIN(0 {amplitude} {fin})
Rip    ip    vinp 50
Vin    in    ic SIN(0 {-amplitude} {fin})
Rin    in    vinn 50
Vrst   rst_n 0 PWL(0 0 {preamble/2} 0 {preamble/2+1n} {vdd})
Vscan  scan  0 0

* ---------------------------------------------------------------------------
* converter and logic
* ---------------------------------------------------------------------------
Xadc vinp vinn vrefp vrefn vcm clk force_en0 force_en1 force_en2 force_en3 force_en4 force_en5 force_en6 force_en7
+ force_code0 force_code1 force_code2 force_code3 force_code4 force_code5 force_code6 force_code7 force_code8 force_code9 force_code10 force_code11 force_code12 force_code13 force_code14 force_code15
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk vdd 0 adc_core
Xlogic code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code_clk rst_n scan scan scan
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 backend0 backend1 backend2 backend3 backend4 backend5 backend6 backend7 backend8 forced
+ force_en0 force_en1 force_en2 force_en3 force_en4 force_en5 force_en6 force_en7 force_code0 force_code1 force_code2 force_code3 force_code4 force_code5 force_code6 force_code7 force_code8 force_code9 force_code10 force_code11 force_code12 force_code13 force_code14 force_code15 vddl 0 bamvik_logic_cosim_a

.csparam vdd={vdd}
.csparam preamble={preamble}
.csparam first={first}
.csparam period={period}
.csparam tstop={tstop}

.save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 forced
.save i(Vsup) i(Vrp) i(Vrn) i(Vcm)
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
wrdata dout.txt dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 forced
.endc
.end
