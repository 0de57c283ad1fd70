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
* Each code pin is inverted from the comparator's complementary output,
* with a buf_1's output devices. The 5 fF on the true output keeps it the
* more loaded side, as it was with a buffer there, so that the output latch
* still powers up into a defined state.
xo0n   f0  r0b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xo0p   f0  r0b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xo1n   f1  r1b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xo1p   f1  r1b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xo2n   f2  r2b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xo2p   f2  r2b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xwo0   r0  vss cparasitic c=5f
xwo1   r1  vss cparasitic c=5f
xwo2   r2  vss cparasitic c=5f
.ends flash
