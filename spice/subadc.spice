* ---------------------------------------------------------------------------
* subadc.spice  Stage sub-ADC with decode and test-mode force
* ---------------------------------------------------------------------------
.subckt subadc vip vin thp thn se ckh force_en force_hi force_lo hi lo
+ dp dpb dn dnb dz dzb vdd vss

* comparator clock
* The comparators evaluate where this stage's early sampling phase se falls.
* The summing nodes are then open, so the sampled charge is fixed, and the
* previous stage still holds the input in closed loop through its feedback
* capacitor until its main phase ends 0.3 ns (fast) to 0.7 ns (cold) later.
* Kickback then moves the input by millivolts; on a floating input after the
* hold it moved both sides about 0.2 V at -40 C.
xck    clk   se vdd vss sg13g2_inv_2

* comparators at +Vref/4 and -Vref/4
xhi    vip vin thp thn clk rhi rhib vdd vss comparator
xlo    vip vin thn thp clk rlo rlob vdd vss comparator

* stage code
* The force bits select the mux without a latch. The logic registers them
* at the start of this stage's sampling phase, so they hold through its
* decision and its hold.
xmhi   chi   rhi force_hi force_en vdd vss sg13g2_mux2_1
xmlo   clo   rlo force_lo force_en vdd vss sg13g2_mux2_1
xohi   hi    chi vdd vss sg13g2_buf_1
xolo   lo    clo vdd vss sg13g2_buf_1

* decode
* hi lo = 11 gives D = +1, 00 gives D = -1, and 01 or the illegal 10 give D = 0.
xnone  none  chi clo vdd vss sg13g2_nor2_1
xdiff  diff  chi clo vdd vss sg13g2_xor2_1

* DAC controls, gated by the hold phase
xgp    gpb   ckh chi clo vdd vss sg13g2_nand3_1
xgn    gnb   ckh none vdd vss sg13g2_nand2_1
xgz    gzb   ckh diff vdd vss sg13g2_nand2_1

* drivers
* Each control and its complement drive up to three switch gates of about
* 20 fF, so both come from inv_4. The complement runs one small inverter
* later.
xdp    dp    gpb vdd vss sg13g2_inv_4
xdn    dn    gnb vdd vss sg13g2_inv_4
xdz    dz    gzb vdd vss sg13g2_inv_4
xgpi   gp    gpb vdd vss sg13g2_inv_1
xgni   gn    gnb vdd vss sg13g2_inv_1
xgzi   gz    gzb vdd vss sg13g2_inv_1
xdpb   dpb   gp  vdd vss sg13g2_inv_4
xdnb   dnb   gn  vdd vss sg13g2_inv_4
xdzb   dzb   gz  vdd vss sg13g2_inv_4

* wire load
xwck   clk   vss cparasitic c=3f
xwhi   chi   vss cparasitic c=3f
xwlo   clo   vss cparasitic c=3f
xwno   none  vss cparasitic c=2f
xwdi   diff  vss cparasitic c=2f
xwgp   gpb   vss cparasitic c=2f
xwgn   gnb   vss cparasitic c=2f
xwgz   gzb   vss cparasitic c=2f
.ends subadc
