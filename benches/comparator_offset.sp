comparator_offset: thresholds of the sub-ADC and flash comparators
* ---------------------------------------------------------------------------
* comparator_offset.sp  Comparator thresholds by binary search
* ---------------------------------------------------------------------------
* Each threshold is found by a successive-approximation search that the
* bench runs. After every decision a behavioural integrator moves that
* comparator's input by 32 mV, then 16 mV and so on down to 0.25 mV, towards
* the level where the decision flips. The sub-ADC inputs alternate between
* their two comparators and the flash input cycles through its three, one
* clock a step, so all seven thresholds are known to 0.25 mV after 24
* clocks. A threshold more than 63.75 mV from its ideal level ends at that
* bound and fails the row.

.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

.param period = 65.1n
.param vhalf  = {vdd/2}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vsup    vsupx   0       {vdd}
rsup    vsupx   vdd     0.2
vrefp   vrefpx  0       0.8
rrefp   vrefpx  vrefp   5
vrefn   vrefnx  0       0.4
rrefn   vrefnx  vrefn   5
vzero   zero    0       0

xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------
* clk stands for p1e of an odd stage: it falls 31.7 ns into each period
* (50 %), as p1 is about to fall, and ckh (p2) rises 0.9 ns later.
vclk    clkx    0       pulse({vdd} 0 31.6n 0.2n 0.2n 33.3n {period})
rclk    clkx    clk     50
vckh    ckhx    0       pulse(0 {vdd} 32.5n 0.2n 0.2n 31.7n {period})
rckh    ckhx    ckh     50

* ---------------------------------------------------------------------------
* Search
* ---------------------------------------------------------------------------
* Gates open 5 ns after the decision that they follow, for 10 ns.
vgsubh  gsubh   0       pulse(0 1 36.7n  1n 1n 9n 130.2n)
vgsubl  gsubl   0       pulse(0 1 101.8n 1n 1n 9n 130.2n)
vgfl0   gfl0    0       pulse(0 1 36.7n  1n 1n 9n 195.3n)
vgfl1   gfl1    0       pulse(0 1 101.8n 1n 1n 9n 195.3n)
vgfl2   gfl2    0       pulse(0 1 166.9n 1n 1n 9n 195.3n)

* input selects, switched 25 ns after each decision
vselsub selsub  0       pulse(1 0 56.7n  1n 1n 64.1n 130.2n)
vself1  self1   0       pulse(0 1 56.7n  1n 1n 64.1n 195.3n)
vself2  self2   0       pulse(0 1 121.8n 1n 1n 64.1n 195.3n)

* integrator, holding one comparator's offset from its ideal level
* A gate carries 3.2 mA into 1 nF for 10 ns, a 32 mV step, which halves
* every round. An output above vdd/2 means the input is above the threshold.
.subckt search out gate offset first=0 round=130.2n
bstep   0       offset  i = v(gate) * 3.2m * pow(0.5, floor((time - {first}) / {round}))
+                           * (v(out) > {vhalf} ? -1 : 1)
cacc    offset  0       1n
rleak   offset  0       1e12
.ends search

xsrh1   h1      gsubh   oh1     search first=31.7n round=130.2n
xsrl1   l1      gsubl   ol1     search first=96.8n round=130.2n
xsrh2   h2      gsubh   oh2     search first=31.7n round=130.2n
xsrl2   l2      gsubl   ol2     search first=96.8n round=130.2n
xsrf0   f0      gfl0    of0     search first=31.7n  round=195.3n
xsrf1   f1      gfl1    of1     search first=96.8n  round=195.3n
xsrf2   f2      gfl2    of2     search first=161.9n round=195.3n

* ---------------------------------------------------------------------------
* Inputs, ideal sources behind 50 ohm
* ---------------------------------------------------------------------------
* stage 1, centred on 0.6 V
bd1     d1      0       v = v(selsub) * (0.1 + v(oh1)) + (1 - v(selsub)) * (-0.1 + v(ol1))
bs1p    s1px    0       v = 0.6 + v(d1) / 2
bs1n    s1nx    0       v = 0.6 - v(d1) / 2
rs1p    s1px    s1p     50
rs1n    s1nx    s1n     50

* stages 2 to 8, centred on 0.55 V
bd2     d2      0       v = v(selsub) * (0.1 + v(oh2)) + (1 - v(selsub)) * (-0.1 + v(ol2))
bs2p    s2px    0       v = 0.55 + v(d2) / 2
bs2n    s2nx    0       v = 0.55 - v(d2) / 2
rs2p    s2px    s2p     50
rs2n    s2nx    s2n     50

* flash, centred on 0.55 V, with its +-Vref/2 taps at 0.65 V (t5) and 0.45 V (t1)
bdf     df      0       v = (1 - v(self1) - v(self2)) * (-0.2 + v(of0)) + v(self1) * v(of1)
+                           + v(self2) * (0.2 + v(of2))
bsfp    sfpx    0       v = 0.55 + v(df) / 2
bsfn    sfnx    0       v = 0.55 - v(df) / 2
rsfp    sfpx    sfp     50
rsfn    sfnx    sfn     50

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
xsub1   s1p s1n t5 t3 clk ckh zero zero zero h1 l1
+       dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 subadc
xsub2   s2p s2n t4 t2 clk ckh zero zero zero h2 l2
+       dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 subadc
xflash  sfp sfn t3 t3 t5 t1 clk f0 f1 f2 vdd 0 flash

* DAC control load, three 20 fF switch gates a control
cdp1    dp1  0 60f
cdpb1   dpb1 0 60f
cdn1    dn1  0 60f
cdnb1   dnb1 0 60f
cdz1    dz1  0 60f
cdzb1   dzb1 0 60f
cdp2    dp2  0 60f
cdpb2   dpb2 0 60f
cdn2    dn2  0 60f
cdnb2   dnb2 0 60f
cdz2    dz2  0 60f
cdzb2   dzb2 0 60f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.tran 10n 1559n
.save v(oh1) v(ol1) v(oh2) v(ol2) v(of0) v(of1) v(of2)

.control
run
meas tran eh1 find v(oh1) at=1559n
meas tran el1 find v(ol1) at=1559n
meas tran eh2 find v(oh2) at=1559n
meas tran el2 find v(ol2) at=1559n
meas tran ef0 find v(of0) at=1559n
meas tran ef1 find v(of1) at=1559n
meas tran ef2 find v(of2) at=1559n

* thresholds in mV
let s1_hi = 1000 * ( 0.1 + eh1)
let s1_lo = 1000 * (-0.1 + el1)
let s2_hi = 1000 * ( 0.1 + eh2)
let s2_lo = 1000 * (-0.1 + el2)
let fl_f0 = 1000 * (-0.2 + ef0)
let fl_f1 = 1000 * ef1
let fl_f2 = 1000 * ( 0.2 + ef2)

* largest error
let worst = abs(eh1)
if abs(el1) > worst
  let worst = abs(el1)
end
if abs(eh2) > worst
  let worst = abs(eh2)
end
if abs(el2) > worst
  let worst = abs(el2)
end
if abs(ef0) > worst
  let worst = abs(ef0)
end
if abs(ef1) > worst
  let worst = abs(ef1)
end
if abs(ef2) > worst
  let worst = abs(ef2)
end
let worst = 1000 * worst

echo "s1_hi_mv = $&s1_hi"
echo "s1_lo_mv = $&s1_lo"
echo "s2_hi_mv = $&s2_hi"
echo "s2_lo_mv = $&s2_lo"
echo "flash_f0_mv = $&fl_f0"
echo "flash_f1_mv = $&fl_f1"
echo "flash_f2_mv = $&fl_f2"
echo "threshold_error_mv = $&worst"
.endc

.end
