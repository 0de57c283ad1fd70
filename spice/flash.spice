* ---------------------------------------------------------------------------
* flash.spice  Three-level flash after stage 8
* ---------------------------------------------------------------------------
.subckt flash vip vin tzp tzn thp thn se f0 f1 f2 vdd vss

* comparator clock, from the early phase as in the sub-ADC
xck    clk   se vdd vss sg13g2_inv_2
xwck   clk   vss cparasitic c=3f

* comparators at -Vref/2, 0 and +Vref/2
xc0    vip vin thn thp clk r0 r0b vdd vss comparator
xc1    vip vin tzp tzn clk r1 r1b vdd vss comparator
xc2    vip vin thp thn clk r2 r2b vdd vss comparator

* outputs
xo0    f0  r0 vdd vss sg13g2_buf_1
xo1    f1  r1 vdd vss sg13g2_buf_1
xo2    f2  r2 vdd vss sg13g2_buf_1
.ends flash
