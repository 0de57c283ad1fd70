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

* ---------------------------------------------------------------------------
* Force path and code pins
* ---------------------------------------------------------------------------
* The force bits pass through transmission gates without a latch. The logic
* registers them at the start of this stage's sampling phase, so they hold
* through its decision and its hold.
xfen   fenb  force_en vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfep   fenb  force_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u

* hi
xmhcn  mhi   fenb     rhi      vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmhcp  mhi   force_en rhi      vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmhfn  mhi   force_en force_hi vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmhfp  mhi   fenb     force_hi vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xhbn   hb    mhi      vss      vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhbp   hb    mhi      vdd      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xhin   hi    hb       vss      vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; at least a buf_1 output
xhip   hi    hb       vdd      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* lo
xmlcn  mlo   fenb     rlo      vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlcp  mlo   force_en rlo      vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xmlfn  mlo   force_en force_lo vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xmlfp  mlo   fenb     force_lo vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlbn   lb    mlo      vss      vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlbp   lb    mlo      vdd      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlon   lo    lb       vss      vss sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlop   lo    lb       vdd      vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------------------------------------------------------------------
* Decode, gated by the hold phase
* ---------------------------------------------------------------------------
* hi lo = 11 gives D = +1, 00 gives D = -1, and 01 or the illegal 10 give
* D = 0. ckh sits at the top of every stack, next to the output, so the
* decode transistors below have settled their nodes before it rises.

* D = +1
xpan   dpb   ckh   pa1   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u ; three in series pull dpb down in about 40 ps
xpbn   pa1   hi    pa2   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xpcn   pa2   lo    vss   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xpap   dpb   ckh   vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; turns the switch off well inside the non-overlap
xpbp   dpb   hi    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only restores a level
xpcp   dpb   lo    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* D = -1
xnan   dnb   ckh   na1   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xnbn   na1   hb    na2   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xncn   na2   lb    vss   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xnap   dnb   ckh   vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnbp   dnb   hb    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xncp   dnb   lb    vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* D = 0
* diff is hi xor lo, passed from hb or hi as lo selects
xxan   diff  lo    hb    vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xxap   diff  lb    hb    vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xxbn   diff  lb    hi    vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xxbp   diff  lo    hi    vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
xzan   dzb   ckh   za1   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u ; drives the larger dz inverter
xzbn   za1   diff  vss   vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xzap   dzb   ckh   vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xzbp   dzb   diff  vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Drivers
* ---------------------------------------------------------------------------
* Each complement is its gate's own output and each control follows one
* inverter later, so the two cross within that inverter's delay.
xdpn   dp    dpb   vss   vss sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u  ; 10 um switch gate plus wire
xdpp   dp    dpb   vdd   vdd sg13_lv_pmos w=5u  l=0.13u ng=2 as=1.70p ad=0.95p ps=11.4u  pd=5.76u
xdnn   dn    dnb   vss   vss sg13_lv_nmos w=3u  l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u  pd=3.76u
xdnp   dn    dnb   vdd   vdd sg13_lv_pmos w=5u  l=0.13u ng=2 as=1.70p ad=0.95p ps=11.4u  pd=5.76u
xdzn   dz    dzb   vss   vss sg13_lv_nmos w=8u  l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u  pd=9.52u  ; 20 um by 0.5 um switch gate, about 150 fF
xdzp   dz    dzb   vdd   vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u  pd=15.5u

* wire load
xwck   clk   vss cparasitic c=3f
xwhi   mhi   vss cparasitic c=2f
xwlo   mlo   vss cparasitic c=2f
xwhb   hb    vss cparasitic c=3f
xwlb   lb    vss cparasitic c=3f
xwdi   diff  vss cparasitic c=2f
xwdp   dpb   vss cparasitic c=3f
xwdn   dnb   vss cparasitic c=3f
xwdz   dzb   vss cparasitic c=3f
.ends subadc
