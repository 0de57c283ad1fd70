switch_sweep: switch on-resistance at the passed level, stage 1 and a floor stage
* ===========================================================================
* switch_sweep.sp  Switch on-resistance sweep over 0.3 to 0.8 V
* ===========================================================================
.include $ROOT/spice/mdac.spice

.param period=65.1n

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
Vsupply vdd   0 {vdd}
Vss     vss   0 0
Vrefp   vrefp 0 0.8
Vrefn   vrefn 0 0.4
Vcmi    vcmi  0 0.30
Vocm    vocm  0 0.55
Vmid    mid   0 0.6

* ---------------------------------------------------------------------------
* Terminal drive
* ---------------------------------------------------------------------------
* The first terminal of each switch sits at level + half and the second at
* level - half. The control block sweeps level and flips half between two
* sweeps, so R = 4 half / (change of switch current).
Vlevel  level 0 0.55
Vhalf   half  0 1m
Eup     up    0 vol='v(level) + v(half)'
Edown   down  0 vol='v(level) - v(half)'
Erefpa  refpa 0 vol='0.8 + v(half)'
Erefpb  refpb 0 vol='0.8 - v(half)'
Erefna  refna 0 vol='0.4 + v(half)'
Erefnb  refnb 0 vol='0.4 - v(half)'

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------
* The OTAs take no bias current, so their outputs are high impedance, and
* pre is low so that the preset switches leave the outputs alone.
* Port order: csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
*             p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss

* Cf to output, p2 high
Xs1cf    level s1cf_a level level s1cf_b level vrefp vrefn vcmi vocm s1cf_ib vss vdd
+        vss vdd vss vdd vdd vss vss vdd vss vdd vss vdd vdd vss mdac1_core
Rs1cf    s1cf_ib vss 1meg
Vs1_cf_tg       up   s1cf_a 0
Vs1_cf_tg_b     down s1cf_b 0

* output short, p1 high
Xs1os    level level level level s1os_a s1os_b vrefp vrefn vcmi vocm s1os_ib vss vdd
+        vdd vss vss vdd vss vdd vss vdd vss vdd vss vdd vdd vss mdac1_core
Rs1os    s1os_ib vss 1meg
Vs1_out_short   up   s1os_a 0
Vs1_out_short_b down s1os_b 0

* D = 0 short, dz high
Xs1dz    s1dz_a level s1dz_b level level level vrefp vrefn vcmi vocm s1dz_ib vss vdd
+        vss vdd vss vdd vss vdd vss vdd vss vdd vdd vss vdd vss mdac1_core
Rs1dz    s1dz_ib vss 1meg
Vs1_dz_short    up   s1dz_a 0
Vs1_dz_short_b  down s1dz_b 0

* DAC, dp high, with csp to vrefp through the PMOS and csn to vrefn through the NMOS
Xs1dac   s1dac_pa mid s1dac_na mid mid mid s1dac_pb s1dac_nb vcmi vocm s1dac_ib vss vdd
+        vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss mdac1_core
Rs1dac   s1dac_ib vss 1meg
Vs1_dac_p       refpa s1dac_pa 0
Vs1_dac_p_b     refpb s1dac_pb 0
Vs1_dac_n       refna s1dac_na 0
Vs1_dac_n_b     refnb s1dac_nb 0

* ---------------------------------------------------------------------------
* Floor stage
* ---------------------------------------------------------------------------
* Stage 3 has the same switch sizes, so these figures hold for it too. The
* bottom plates are inner nets of mdac_floor and are driven by name.
* Port order: vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb
*             s sb se h hb dp dpb dn dnb dz dzb vdd vss

* Cf to output, h high
Xflcf    level level flcf_b level vrefp vrefn vcmi vocm flcf_ib vss vdd
+        vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss mdac_floor
Rflcf    flcf_ib vss 1meg
Vfloor_cf_tg       up   xflcf.bfp 0
Vfloor_cf_tg_b     down flcf_b    0

* output short, s high
Xflos    level level flos_a flos_b vrefp vrefn vcmi vocm flos_ib vss vdd
+        vdd vss vss vss vdd vss vdd vss vdd vss vdd vdd vss mdac_floor
Rflos    flos_ib vss 1meg
Vfloor_out_short   up   flos_a 0
Vfloor_out_short_b down flos_b 0

* D = 0 short, dz high
Xfldz    level level level level vrefp vrefn vcmi vocm fldz_ib vss vdd
+        vss vdd vss vss vdd vss vdd vss vdd vdd vss vdd vss mdac_floor
Rfldz    fldz_ib vss 1meg
Vfloor_dz_short    up   xfldz.bsp 0
Vfloor_dz_short_b  down xfldz.bsn 0

* DAC, dp high
Xfldac   mid mid mid mid fldac_pb fldac_nb vcmi vocm fldac_ib vss vdd
+        vss vdd vss vss vdd vdd vss vss vdd vss vdd vdd vss mdac_floor
Rfldac   fldac_ib vss 1meg
Vfloor_dac_p       refpa xfldac.bsp 0
Vfloor_dac_p_b     refpb fldac_pb   0
Vfloor_dac_n       refna xfldac.bsn 0
Vfloor_dac_n_b     refnb fldac_nb   0

* input sampling gate, s high
Xflsm    flsm_a level level level vrefp vrefn vcmi vocm flsm_ib vss vdd
+        vdd vss vss vss vdd vss vdd vss vdd vss vdd vdd vss mdac_floor
Rflsm    flsm_ib vss 1meg
Vfloor_sample_tg   up   flsm_a    0
Vfloor_sample_tg_b down xflsm.bsp 0

* ---------------------------------------------------------------------------
* Bootstrapped input switch
* ---------------------------------------------------------------------------
* One clock period a level. The input moves while ck is low; in the high
* phase outs sits 1 mV above the input until 49 ns into the period and
* 1 mV below it after.
Vck     cks  0 PULSE(0 {vdd} 33n 0.2n 0.2n 31.7n {period})
Vckb    ckbs 0 PULSE({vdd} 0 33n 0.2n 0.2n 31.7n {period})
Rck     cks  ck   50
Rckb    ckbs ckb  50

Vin     ins  0 PWL(0 0.30
+        {1*period+2n} 0.30 {1*period+2.2n} 0.35  {2*period+2n} 0.35 {2*period+2.2n} 0.40
+        {3*period+2n} 0.40 {3*period+2.2n} 0.45  {4*period+2n} 0.45 {4*period+2.2n} 0.50
+        {5*period+2n} 0.50 {5*period+2.2n} 0.55  {6*period+2n} 0.55 {6*period+2.2n} 0.60
+        {7*period+2n} 0.60 {7*period+2.2n} 0.65  {8*period+2n} 0.65 {8*period+2.2n} 0.70
+        {9*period+2n} 0.70 {9*period+2.2n} 0.75  {10*period+2n} 0.75 {10*period+2.2n} 0.80)
Rin     ins  inr  50
Vboot_switch inr bootin 0
Vstep   step 0 PULSE(1m -1m 49n 0.2n 0.2n 15.4n {period})
Bouts   outd 0 v=v(ins) + v(step)
Rout    outd bootout 50

Xboot   bootin bootout bootf ck ckb vdd vss bootstrap_switch

* Cf of stage 1 on the second output
XCF1    bootf vss cap_cmim w=9.07u l=9.07u
XCF2    bootf vss cap_cmim w=9.07u l=9.07u
XCF3    bootf vss cap_cmim w=9.07u l=9.07u
XCF4    bootf vss cap_cmim w=9.07u l=9.07u

* The unbiased OTAs leave nets that reach only capacitors and gates, and
* without a DC path for them every sweep point falls back to a slow transient
* operating point. 1 Gohm to ground draws under 1 nA at any net, and that
* cancels in the current differences.
.option rshunt=1e9

.control
set num_threads=1
save vs1_cf_tg#branch vs1_cf_tg_b#branch vs1_out_short#branch vs1_out_short_b#branch
save vs1_dz_short#branch vs1_dz_short_b#branch vs1_dac_p#branch vs1_dac_p_b#branch
save vs1_dac_n#branch vs1_dac_n_b#branch vfloor_cf_tg#branch vfloor_cf_tg_b#branch
save vfloor_out_short#branch vfloor_out_short_b#branch vfloor_dz_short#branch
save vfloor_dz_short_b#branch vfloor_dac_p#branch vfloor_dac_p_b#branch vfloor_dac_n#branch
save vfloor_dac_n_b#branch vfloor_sample_tg#branch vfloor_sample_tg_b#branch
save vboot_switch#branch bootin bootout

* ---------------------------------------------------------------------------
* Two DC sweeps with the difference flipped
* ---------------------------------------------------------------------------
alter vhalf dc=1m
dc vlevel 0.3 0.8 0.05
set plus = $curplot
alter vhalf dc=-1m
dc vlevel 0.3 0.8 0.05
set minus = $curplot

* Each current is the mean of the two terminals' currents, so that any
* leakage to the rest of the block cancels.
foreach switch s1_cf_tg s1_out_short s1_dz_short floor_cf_tg floor_out_short floor_dz_short floor_sample_tg
  let current = ({$plus}.v{$switch}#branch - {$plus}.v{$switch}_b#branch - {$minus}.v{$switch}#branch + {$minus}.v{$switch}_b#branch)/2
  let resistance = 4m/current
  let k = 0
  foreach level 0p30 0p35 0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80
    let value = floor(resistance[k] + 0.5)
    echo "{$switch}_$level = $&value"
    if resistance[k] <= 0
      echo "Error: {$switch}_$level is no resistance"
    end
    let k = k + 1
  end
  let worst = floor(vecmax(resistance) + 0.5)
  echo "{$switch}_max_ohm = $&worst"
end

* DAC switches at their own reference level
let k = 0
foreach switch s1_dac_p floor_dac_p s1_dac_n floor_dac_n
  set level = "0p80"
  if k >= 2
    set level = "0p40"
  end
  let current = ({$plus}.v{$switch}#branch - {$plus}.v{$switch}_b#branch - {$minus}.v{$switch}#branch + {$minus}.v{$switch}_b#branch)/2
  let resistance = 4m/current[0]
  let value = floor(resistance + 0.5)
  echo "{$switch}_$level = $&value"
  echo "{$switch}_max_ohm = $&value"
  if resistance <= 0
    echo "Error: {$switch}_$level is no resistance"
  end
  let k = k + 1
end

* ---------------------------------------------------------------------------
* Bootstrapped switch over eleven clock periods
* ---------------------------------------------------------------------------
* Windows index the 0.1 ns grid of linearize, 651 points a period, and lie
* 44 to 48.5 ns and 59.5 to 64 ns into each period.
tran 0.1n 716.1n
linearize bootin bootout vboot_switch#branch
let drop = bootin - bootout
let current = vboot_switch#branch
let worst = 0
let k = 0
foreach level 0p30 0p35 0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80
  let start = 651*k
  let plus_drop = mean(drop[start+440,start+485])
  let plus_current = mean(current[start+440,start+485])
  let minus_drop = mean(drop[start+595,start+640])
  let minus_current = mean(current[start+595,start+640])
  let resistance = (plus_drop - minus_drop)/(plus_current - minus_current)
  let value = floor(resistance + 0.5)
  echo "boot_switch_$level = $&value"
  if resistance <= 0
    echo "Error: boot_switch_$level is no resistance"
  end
  if resistance > worst
    let worst = resistance
  end
  let k = k + 1
end
let worst = floor(worst + 0.5)
echo "boot_switch_max_ohm = $&worst"
.endc
.end
