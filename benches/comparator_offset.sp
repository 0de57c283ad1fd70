Bamvik comparator thresholds behind the real previous stages
* ===========================================================================
* comparator_offset.sp  Comparator thresholds at each stage's own common mode
* ===========================================================================
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/flash.spice

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
* Slot n of a chain is one conversion of its previous stage: its input is
* set as that stage's sampling phase begins and the comparators under test
* decide as its hold ends. Chains a, c and d have an odd previous stage,
* chains b and e an even one, half a period later. Every bench edge falls on
* a clock edge, because an edge of its own restarts the time step of every
* device.
* The stage-1 and stage-2 output common modes settle slowest, by half of
* their error each period, and the sub-ADC searches start after the
* preamble, as soon as the stage-1 search has left chain a's input. At the
* cold corner the common modes then move under 0.2 mV a slot through the
* searches. The flash search takes three slots a
* step and the sub-ADC searches two, and they end together, so the flash
* starts earlier, behind stage 8, which settles within a few periods. Two
* slots at +-Vref, the largest stage input that the redundancy allows,
* follow.
* The clock starts at 300 ns, close to where the bias releases the OTA
* preset, because clocked periods before the release only cost run time.
* stage1_start and subadc_start must be even: upper thresholds take the
* even slots.
.param period=65.1n
.param ramp=50n
.param tclock=300n
.param preamble=12
.param steps=5
.param first_step=32m
.param stage1_start=2
.param subadc_start={preamble}
.param flash_start={preamble - steps}
.param large_start={preamble + 2*steps}
.param slots={large_start + 2}
.param tstop={tclock + (slots + 1)*period}
.param odd_offset=0
.param even_offset={period/2}
.param edge=200p
.param vref=0.4

* KLU at a 1e-3 tolerance halves the run time, and 1e-3 of the 0.5 V
* stage outputs stays under the 2 mV gap that a search leaves.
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
Vic    ic    0 PWL(0 0 {ramp} 0.6)
* Time points every 0.25 ns through the ramp and the first clock period,
* where latches and bias nodes resolving in the rising supply stop the
* solver (design notes 4.9); the sources only place breakpoints.
Vbrk   brk   0 PULSE(0 0.1 0 0.25n 0.25n 0.25n 1n {ramp/1n})
Rbrk   brk   0 1k
Vbrk2  brk2  0 PULSE(0 0.1 {tclock} 0.25n 0.25n 0.25n 1n {ceil(period/1n)})
Rbrk2  brk2  0 1k
Vck    ck    0 PULSE(0 {vdd} {tclock} {edge} {edge} {period/2-edge} {period})
Rck    ck    clk  50

* ---------------------------------------------------------------------------
* shared blocks
* ---------------------------------------------------------------------------
* The ninth OTA takes its current, summing-node level and preset from a
* second bias block, since one bias block has eight outputs.
Xclk   clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clock_generator
Xbias  ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi pre preb vdd 0 bias
Xbias2 jb1 jb2 jb3 jb4 jb5 jb6 jb7 jb8 vcmi2 pre2 preb2 vdd 0 bias
Rjb2   jb2 0 30k
Rjb3   jb3 0 30k
Rjb4   jb4 0 30k
Rjb5   jb5 0 30k
Rjb6   jb6 0 30k
Rjb7   jb7 0 30k
Rjb8   jb8 0 30k
Xref   vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd 0 reference_ladder

* ---------------------------------------------------------------------------
* chains
* ---------------------------------------------------------------------------
* Every comparator of stages 2 to 8 and the flash senses the output of a real
* previous MDAC in its hold, while its own stage's MDAC samples that output,
* as in the converter. Stages 4 to 7 are one floor MDAC, so chain d stands
* for the sub-ADCs of stages 5 to 8.
*
*   chain  previous stage         comparators under test   their stage's MDAC
*   a      stage 1 (mdac1_core)   stage 2 sub-ADC          mdac2
*   b      stage 2                stage 3 sub-ADC          mdac3
*   c      stage 3                stage 4 sub-ADC          floor
*   d      floor (stage 5)        stage 6 sub-ADC          floor
*   e      stage 8                flash                    none
*
* Stage 1 decides its own D with its sub-ADC, whose thresholds are searched
* on the converter input during the preamble. Stages 2, 3, 5 and 8 take
* their hold phase as the D = 0 control, which leaves out a sub-ADC each.

* ---------------------------------------------------------------------------
* chain a: stage 1 into the stage-2 sub-ADC
* ---------------------------------------------------------------------------
Xbsp   vinp csp cfp p1 p1b vdd 0 bootstrap_switch
Xbsn   vinn csn cfn p1 p1b vdd 0 bootstrap_switch
Xs1    csp cfp csn cfn o1p o1n vrefp vrefn vcmi t3 ib1 pre preb p1 p1b p1e p1eb p2 p2b
+      dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 mdac1_core
Xa1    vinp vinn t5 t3 p1e p2 0 0 0 hi1 lo1
+      dp1 dpb1 dn1 dnb1 dz1 dzb1 vdd 0 subadc
Xa2    o1p o1n t4 t2 p2e p1 0 0 0 hi2 lo2
+      dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 subadc
Xs2    o1p o1n l2p l2n vrefp vrefn vcmi t3 ib2 pre preb p2 p2b p2e p1 p1b
+      dp2 dpb2 dn2 dnb2 dz2 dzb2 vdd 0 mdac2

* ---------------------------------------------------------------------------
* chain b: stage 2 into the stage-3 sub-ADC
* ---------------------------------------------------------------------------
Xb2    i2p i2n o2p o2n vrefp vrefn vcmi t3 ib3 pre preb p2 p2b p2e p1 p1b
+      0 vdd 0 vdd p1 p1b vdd 0 mdac2
Xa3    o2p o2n t4 t2 p1e p2 0 0 0 hi3 lo3
+      dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 subadc
Xs3    o2p o2n l3p l3n vrefp vrefn vcmi t3 ib4 pre preb p1 p1b p1e p2 p2b
+      dp3 dpb3 dn3 dnb3 dz3 dzb3 vdd 0 mdac3

* ---------------------------------------------------------------------------
* chain c: stage 3 into the stage-4 sub-ADC
* ---------------------------------------------------------------------------
Xb3    i3p i3n o3p o3n vrefp vrefn vcmi t3 ib5 pre preb p1 p1b p1e p2 p2b
+      0 vdd 0 vdd p2 p2b vdd 0 mdac3
Xa4    o3p o3n t4 t2 p2e p1 0 0 0 hi4 lo4
+      dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 subadc
Xs4    o3p o3n l4p l4n vrefp vrefn vcmi t3 ib6 pre preb p2 p2b p2e p1 p1b
+      dp4 dpb4 dn4 dnb4 dz4 dzb4 vdd 0 mdac_floor

* ---------------------------------------------------------------------------
* chain d: a floor stage (stage 5) into the stage-6 sub-ADC
* ---------------------------------------------------------------------------
Xb5    i5p i5n o5p o5n vrefp vrefn vcmi t3 ib7 pre preb p1 p1b p1e p2 p2b
+      0 vdd 0 vdd p2 p2b vdd 0 mdac_floor
Xa6    o5p o5n t4 t2 p2e p1 0 0 0 hi6 lo6
+      dp6 dpb6 dn6 dnb6 dz6 dzb6 vdd 0 subadc
Xs6    o5p o5n l6p l6n vrefp vrefn vcmi t3 ib8 pre preb p2 p2b p2e p1 p1b
+      dp6 dpb6 dn6 dnb6 dz6 dzb6 vdd 0 mdac_floor

* ---------------------------------------------------------------------------
* chain e: stage 8 into the flash
* ---------------------------------------------------------------------------
Xb8    i8p i8n o8p o8n vrefp vrefn vcmi2 t3 jb1 pre2 preb2 p2 p2b p2e p1 p1b
+      0 vdd 0 vdd p1 p1b vdd 0 mdac8
Xfl    o8p o8n t3 t3 t5 t1 p1e f0 f1 f2 vdd 0 flash

* ---------------------------------------------------------------------------
* next stages' sampling capacitors and the wires
* ---------------------------------------------------------------------------
* stage 3's 250 fF a side behind stage 2, a floor stage's 200 fF elsewhere
XCl2p  l2p 0 cap_cmim w=12.7u l=12.7u
XCl2n  l2n 0 cap_cmim w=12.7u l=12.7u
XCl3p  l3p 0 cap_cmim w=11.2u l=11.2u
XCl3n  l3n 0 cap_cmim w=11.2u l=11.2u
XCl4p  l4p 0 cap_cmim w=11.2u l=11.2u
XCl4n  l4n 0 cap_cmim w=11.2u l=11.2u
XCl6p  l6p 0 cap_cmim w=11.2u l=11.2u
XCl6n  l6n 0 cap_cmim w=11.2u l=11.2u
Xcw1p  o1p 0 cparasitic c=20f
Xcw1n  o1n 0 cparasitic c=20f
Xcw2p  o2p 0 cparasitic c=20f
Xcw2n  o2n 0 cparasitic c=20f
Xcw3p  o3p 0 cparasitic c=20f
Xcw3n  o3n 0 cparasitic c=20f
Xcw5p  o5p 0 cparasitic c=20f
Xcw5n  o5n 0 cparasitic c=20f
Xcw8p  o8p 0 cparasitic c=20f
Xcw8n  o8n 0 cparasitic c=20f
Xcwl2p l2p 0 cparasitic c=20f
Xcwl2n l2n 0 cparasitic c=20f
Xcwl3p l3p 0 cparasitic c=20f
Xcwl3n l3n 0 cparasitic c=20f
Xcwl4p l4p 0 cparasitic c=20f
Xcwl4n l4n 0 cparasitic c=20f
Xcwl6p l6p 0 cparasitic c=20f
Xcwl6n l6n 0 cparasitic c=20f

* ---------------------------------------------------------------------------
* slot schedule
* ---------------------------------------------------------------------------
* Each select switches on the clock edge that starts a slot. upper_odd and
* upper_even are high in the slots of upper thresholds; plus and minus mark
* the two slots at +-Vref.
.param slot_odd={tclock + odd_offset}
.param slot_even={tclock + even_offset}
.param slot_width={period - edge}
.param stage1_on={slot_odd + stage1_start*period}
.param stage1_off={slot_odd + (stage1_start + 2*steps)*period}
.param flash_on={slot_even + flash_start*period}
.param plus_odd_on={slot_odd + large_start*period}
.param plus_even_on={slot_even + large_start*period}
Vupper_odd      upper_odd      0 PULSE(0 1 {slot_odd}             {edge} {edge} {slot_width} {2*period})
Vupper_even     upper_even     0 PULSE(0 1 {slot_even}            {edge} {edge} {slot_width} {2*period})
Vselect_f2      select_f2      0 PULSE(0 1 {flash_on}             {edge} {edge} {slot_width} {3*period})
Vselect_f1      select_f1      0 PULSE(0 1 {flash_on + period}    {edge} {edge} {slot_width} {3*period})
Vselect_f0      select_f0      0 PULSE(0 1 {flash_on + 2*period}  {edge} {edge} {slot_width} {3*period})
Vflash_idle     flash_idle     0 PWL(0 1 {flash_on} 1 {flash_on + edge} 0)
Vstage1_search  stage1_search  0 PWL(0 0 {stage1_on} 0 {stage1_on + edge} 1 {stage1_off} 1 {stage1_off + edge} 0)
Vplus_odd       plus_odd       0 PULSE(0 1 {plus_odd_on}           {edge} {edge} {slot_width} {4*period})
Vminus_odd      minus_odd      0 PULSE(0 1 {plus_odd_on + period}  {edge} {edge} {slot_width} {4*period})
Vplus_even      plus_even      0 PULSE(0 1 {plus_even_on}          {edge} {edge} {slot_width} {4*period})
Vminus_even     minus_even     0 PULSE(0 1 {plus_even_on + period} {edge} {edge} {slot_width} {4*period})

* ---------------------------------------------------------------------------
* searches
* ---------------------------------------------------------------------------
* Each threshold is found by a successive-approximation search. Five
* decisions, with steps of 32 mV halving each time, leave the threshold in
* a 4 mV gap within +-60 mV of its ideal level, so it is read to +-2 mV,
* the disagreement that the post already allows between two decisions of
* one search. The post reads the real residue at every decision, so the
* gain and settling of the previous stage do not enter the threshold.
* Each integrator holds one comparator's residue offset from its ideal
* threshold. A gate is open for the second half of the period after each
* decision of that comparator, when its latch holds the decision and the
* chain carries another comparator's input, and carries size*1n/width A
* into 1 nF, which halves every round until `steps` steps are done. An
* output above vdd/2 means the input was above the threshold.
.subckt search out gate offset start=0 round=130.2n steps=6 size=64m width=32.55n
bstep   0       offset  i = v(gate) * {size*1n/width} * pow(0.5, floor((time - {start}) / {round}))
+                           * (time < {start + (steps - 0.5)*round} ? 1 : 0)
+                           * (v(out) > {vdd/2} ? -1 : 1)
cacc    offset  0       1n
rleak   offset  0       1e12
.ends search

* gates open half a period after each searched decision
.param gate_odd={tclock + odd_offset + 3*period/2}
.param gate_even={tclock + even_offset + 3*period/2}
.param gate_width={period/2 - edge}
.param gate_area={period/2}
.param two_slots={2*period}
.param three_slots={3*period}
.param gate_stage1={gate_odd - period/2 + stage1_start*period}
.param gate_subadc_odd={gate_odd + subadc_start*period}
.param gate_subadc_even={gate_even + subadc_start*period}
.param gate_flash={gate_even + flash_start*period}
Vgate_s1_hi     gate_s1_hi     0 PULSE(0 1 {gate_stage1}               {edge} {edge} {gate_width} {two_slots})
Vgate_s1_lo     gate_s1_lo     0 PULSE(0 1 {gate_stage1 + period}      {edge} {edge} {gate_width} {two_slots})
Vgate_odd_hi    gate_odd_hi    0 PULSE(0 1 {gate_subadc_odd}           {edge} {edge} {gate_width} {two_slots})
Vgate_odd_lo    gate_odd_lo    0 PULSE(0 1 {gate_subadc_odd + period}  {edge} {edge} {gate_width} {two_slots})
Vgate_even_hi   gate_even_hi   0 PULSE(0 1 {gate_subadc_even}          {edge} {edge} {gate_width} {two_slots})
Vgate_even_lo   gate_even_lo   0 PULSE(0 1 {gate_subadc_even + period} {edge} {edge} {gate_width} {two_slots})
Vgate_f2        gate_f2        0 PULSE(0 1 {gate_flash}                {edge} {edge} {gate_width} {three_slots})
Vgate_f1        gate_f1        0 PULSE(0 1 {gate_flash + period}       {edge} {edge} {gate_width} {three_slots})
Vgate_f0        gate_f0        0 PULSE(0 1 {gate_flash + 2*period}     {edge} {edge} {gate_width} {three_slots})

Xsearch_s1_hi   hi1  gate_s1_hi    offset_s1_hi  search start={gate_stage1 - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s1_lo   lo1  gate_s1_lo    offset_s1_lo  search start={gate_stage1 + period - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s2_hi   hi2  gate_odd_hi   offset_s2_hi  search start={gate_subadc_odd - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s2_lo   lo2  gate_odd_lo   offset_s2_lo  search start={gate_subadc_odd + period - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s3_hi   hi3  gate_even_hi  offset_s3_hi  search start={gate_subadc_even - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s3_lo   lo3  gate_even_lo  offset_s3_lo  search start={gate_subadc_even + period - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s4_hi   hi4  gate_odd_hi   offset_s4_hi  search start={gate_subadc_odd - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s4_lo   lo4  gate_odd_lo   offset_s4_lo  search start={gate_subadc_odd + period - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s6_hi   hi6  gate_odd_hi   offset_s6_hi  search start={gate_subadc_odd - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_s6_lo   lo6  gate_odd_lo   offset_s6_lo  search start={gate_subadc_odd + period - 1n}
+               round={two_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_f2      f2   gate_f2       offset_f2     search start={gate_flash - 1n}
+               round={three_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_f1      f1   gate_f1       offset_f1     search start={gate_flash + period - 1n}
+               round={three_slots} steps={steps} size={first_step} width={gate_area}
Xsearch_f0      f0   gate_f0       offset_f0     search start={gate_flash + 2*period - 1n}
+               round={three_slots} steps={steps} size={first_step} width={gate_area}

* ---------------------------------------------------------------------------
* previous-stage inputs
* ---------------------------------------------------------------------------
* Stage 1 reaches a stage-2 threshold at +-Vref/4 from D = +-1 and an input
* of +-0.25 V, 0.15 V clear of its own thresholds. The other previous
* stages apply D = 0 in every hold, so each input is half the residue meant.
Binput_a  input_a  0 V = v(stage1_search)
+   * (v(upper_odd) * (0.1 + v(offset_s1_hi)) + (1 - v(upper_odd)) * (-0.1 + v(offset_s1_lo)))
+   + (1 - v(stage1_search)) * ((1 - v(plus_odd) - v(minus_odd))
+   * (v(upper_odd) * (0.5 + v(offset_s2_hi)) - (1 - v(upper_odd)) * (0.5 - v(offset_s2_lo))) / 2
+   + (v(plus_odd) - v(minus_odd)) * {vref})
Binput_b  input_b  0 V = (1 - v(plus_even) - v(minus_even))
+   * (v(upper_even) * (0.1 + v(offset_s3_hi)) + (1 - v(upper_even)) * (-0.1 + v(offset_s3_lo))) / 2
+   + (v(plus_even) - v(minus_even)) * {vref/2}
Binput_c  input_c  0 V = (1 - v(plus_odd) - v(minus_odd))
+   * (v(upper_odd) * (0.1 + v(offset_s4_hi)) + (1 - v(upper_odd)) * (-0.1 + v(offset_s4_lo))) / 2
+   + (v(plus_odd) - v(minus_odd)) * {vref/2}
Binput_d  input_d  0 V = (1 - v(plus_odd) - v(minus_odd))
+   * (v(upper_odd) * (0.1 + v(offset_s6_hi)) + (1 - v(upper_odd)) * (-0.1 + v(offset_s6_lo))) / 2
+   + (v(plus_odd) - v(minus_odd)) * {vref/2}
* before its search the flash chain alternates between its +-Vref/2 levels
Binput_e  input_e  0 V = (1 - v(plus_even) - v(minus_even)) * (v(flash_idle) * (2 * v(upper_even) - 1) * 0.1
+   + (1 - v(flash_idle)) * (v(select_f2) * (0.2 + v(offset_f2)) + v(select_f1) * v(offset_f1)
+   + v(select_f0) * (-0.2 + v(offset_f0))) / 2)
+   + (v(plus_even) - v(minus_even)) * {vref/2}

* Stage 1 sits at the converter's 0.6 V input common mode and each later
* stage at the output common mode of the stage before it in this run, so
* no common mode is typed in.
Bcommon_b  common_b  0 V = (v(o1p) + v(o1n)) / 2
Bcommon_c  common_c  0 V = (v(o2p) + v(o2n)) / 2
Bcommon_d  common_d  0 V = (v(l4p) + v(l4n)) / 2
Bcommon_e  common_e  0 V = (v(o5p) + v(o5n)) / 2

Bap  apx  0 V = v(ic) + v(input_a) / 2
Ban  anx  0 V = v(ic) - v(input_a) / 2
Rap  apx  vinp 50
Ran  anx  vinn 50
Bbp  bpx  0 V = v(common_b) + v(input_b) / 2
Bbn  bnx  0 V = v(common_b) - v(input_b) / 2
Rbp  bpx  i2p  50
Rbn  bnx  i2n  50
Bcp  cpx  0 V = v(common_c) + v(input_c) / 2
Bcn  cnx  0 V = v(common_c) - v(input_c) / 2
Rcp  cpx  i3p  50
Rcn  cnx  i3n  50
Bdp  dpx  0 V = v(common_d) + v(input_d) / 2
Bdn  dnx  0 V = v(common_d) - v(input_d) / 2
Rdp  dpx  i5p  50
Rdn  dnx  i5n  50
Bep  epx  0 V = v(common_e) + v(input_e) / 2
Ben  enx  0 V = v(common_e) - v(input_e) / 2
Rep  epx  i8p  50
Ren  enx  i8n  50

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
.csparam tstop={tstop}
.csparam tclock={tclock}
.csparam period={period}
.csparam preamble={preamble}
.csparam steps={steps}
.csparam first_step={first_step}
.csparam stage1_start={stage1_start}
.csparam flash_start={flash_start}
.csparam subadc_start={subadc_start}
.csparam large_start={large_start}
.csparam supply={vdd}
.save v(p1e) v(p2e) v(vrefp) v(vrefn) v(vinp) v(vinn)
+ v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o5p) v(o5n) v(o8p) v(o8n)
+ v(hi1) v(lo1) v(hi2) v(lo2) v(hi3) v(lo3) v(hi4) v(lo4) v(hi6) v(lo6) v(f0) v(f1) v(f2)
+ v(dp1) v(dn1) v(dz1)
.control
tran 0.5n $&tstop
echo "tclock_s = $&tclock"
echo "read_period_s = $&period"
echo "preamble_slots = $&preamble"
echo "search_steps = $&steps"
echo "first_step_v = $&first_step"
echo "stage1_start_slot = $&stage1_start"
echo "flash_start_slot = $&flash_start"
echo "subadc_start_slot = $&subadc_start"
echo "large_start_slot = $&large_start"
echo "supply_v = $&supply"
wrdata thresholds.txt v(p1e) v(p2e) v(vrefp) v(vrefn) v(vinp) v(vinn)
+ v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o5p) v(o5n) v(o8p) v(o8n)
+ v(hi1) v(lo1) v(hi2) v(lo2) v(hi3) v(lo3) v(hi4) v(lo4) v(hi6) v(lo6) v(f0) v(f1) v(f2)
+ v(dp1) v(dn1) v(dz1)
.endc
.end
