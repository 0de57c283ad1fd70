Bamvik bootstrapped switch, device voltages at over-range inputs
* ===========================================================================
* bootstrap_stress.sp  Bootstrapped switch terminal voltages
* ===========================================================================
* Two switches of stage 1 sample DC inputs 0.3 V past the full-scale
* extremes (0.3 V and 0.9 V a side, against 0.4 V and 0.8 V at full scale)
* into the 0.5 pF of each capacitor pair, from the real clock generator.
.param period=65.1n
.param periods=6
.param tstop={periods*period}
.param tjudge={(periods-2)*period}
.param vlow=0.3
.param vhigh=0.9

Vsup   vdd   0 {vdd}
Vck    ck    0 PULSE(0 {vdd} 1n 200p 200p {period/2-200p} {period})
Rck    ck    clk 50
Vlo    lox   0 {vlow}
Rlo    lox   vlo 50
Vhi    hix   0 {vhigh}
Rhi    hix   vhi 50
Vsum   sum   0 0.3

Xclk   clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator
Xlo    vlo  slo flo p1 p1b vdd 0 bootstrap_switch
Xhi    vhi  shi fhi p1 p1b vdd 0 bootstrap_switch
XCslo  sum  slo cap_cmim w=18u l=18u
XCflo  sum  flo cap_cmim w=18u l=18u
XCshi  sum  shi cap_cmim w=18u l=18u
XCfhi  sum  fhi cap_cmim w=18u l=18u

.csparam tstop={tstop}
.csparam tjudge={tjudge}
.csparam supply={vdd}
.save v(vdd) v(p1) v(p1b) v(vlo) v(slo) v(flo) v(vhi) v(shi) v(fhi)
.save v(xlo.gate) v(xlo.top) v(xlo.bot) v(xlo.mid) v(xlo.pg)
.save v(xhi.gate) v(xhi.top) v(xhi.bot) v(xhi.mid) v(xhi.pg)
.control
tran 0.05n $&tstop
echo "judged_from_s = $&tjudge"
echo "supply_v = $&supply"
wrdata stress.txt v(vdd) v(p1) v(p1b) v(vlo) v(slo) v(flo) v(xlo.gate) v(xlo.top) v(xlo.bot) v(xlo.mid) v(xlo.pg) v(vhi) v(shi) v(fhi) v(xhi.gate) v(xhi.top) v(xhi.bot) v(xhi.mid) v(xhi.pg)
.endc
.end
