ota1_gain: stage-1 OTA DC gain in the MDAC during hold
* ----------------------------------------------------------------------------
* ota1_gain.sp  Stage-1 OTA gain from two small-residue holds
* ----------------------------------------------------------------------------
.include $ROOT/spice/mdac1_core.spice

.param period=65.1n high=31.7n edge=0.2n
.param tp1=1n tp2=33.3n
.param vin1=12.5m vin2=-12.5m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vsupply vdds 0 {vdd}
Rsupply vdds vddl 0.2
Lsupply vddl vdd 1n
Vrefp   vrefps 0 0.8
Rrefp   vrefps vrefpl 5
Lrefp   vrefpl vrefp 1n
Vrefn   vrefns 0 0.4
Rrefn   vrefns vrefnl 5
Lrefn   vrefnl vrefn 1n

* Bias
Ibias   vdd ibias 10u
Vcmi    vcmis 0 0.30
Rcmi    vcmis vcmi 1k
Vocm    vocms 0 0.55
Rocm    vocms vocm 1k

* ----------------------------------------------------------------------------
* Phases, 200 ps edges behind 50 ohm
* ----------------------------------------------------------------------------
Vp1     p1s   0 PULSE(0 {vdd} {tp1} {edge} {edge} {high} {period})
Vp1b    p1bs  0 PULSE({vdd} 0 {tp1} {edge} {edge} {high} {period})
Vp1e    p1es  0 PULSE(0 {vdd} {tp1} {edge} {edge} {high-0.3n} {period})
Vp1eb   p1ebs 0 PULSE({vdd} 0 {tp1} {edge} {edge} {high-0.3n} {period})
Vp2     p2s   0 PULSE(0 {vdd} {tp2} {edge} {edge} {high} {period})
Vp2b    p2bs  0 PULSE({vdd} 0 {tp2} {edge} {edge} {high} {period})
Rp1     p1s   p1   50
Rp1b    p1bs  p1b  50
Rp1e    p1es  p1e  50
Rp1eb   p1ebs p1eb 50
Rp2     p2s   p2   50
Rp2b    p2bs  p2b  50

* Start-up preset over the first sampling phase
Vpre    pres  0 PWL(0 {vdd} 20n {vdd} 20.2n 0)
Vpreb   prebs 0 PWL(0 0 20n 0 20.2n {vdd})
Rpre    pres  pre  50
Rpreb   prebs preb 50

* Decision D = 0 in every hold, 0.2 ns after the hold phase rises
Vdz     dzs   0 PULSE(0 {vdd} {tp2+0.2n} {edge} {edge} {high-0.2n} {period})
Vdzb    dzbs  0 PULSE({vdd} 0 {tp2+0.2n} {edge} {edge} {high-0.2n} {period})
Rdz     dzs   dz   50
Rdzb    dzbs  dzb  50
Vdp     dp    0 0
Vdpb    dpb   0 {vdd}
Vdn     dn    0 0
Vdnb    dnb   0 {vdd}

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* Stand-in for the bootstrapped input switches, which are not ready: kit NMOS
* switches whose gate swings to vdd + 0.6 V and falls with p1
Vinp    inps  0 PWL(0 {0.6+vin1/2} 110n {0.6+vin1/2} 111n {0.6+vin2/2})
Vinn    inns  0 PWL(0 {0.6-vin1/2} 110n {0.6-vin1/2} 111n {0.6-vin2/2})
Rinp    inps  inp  50
Rinn    inns  inn  50
Vboot   boots 0 PULSE(0 {vdd+0.6} {tp1} {edge} {edge} {high} {period})
Rboot   boots boot 50
XINSP   inp   boot csp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XINFP   inp   boot cfp vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XINSN   inn   boot csn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XINFN   inn   boot cfn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
Vss     vss   0 0

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
Xdut csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
+ p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss mdac1_core

* Stage-2 Cs and Cf, their summing node held at vcmi in p2
XL2SP   voutp s2n cap_cmim w=12.86u l=12.86u
XL2FP   voutp s2n cap_cmim w=12.86u l=12.86u
XL2SN   voutn s2p cap_cmim w=12.86u l=12.86u
XL2FN   voutn s2p cap_cmim w=12.86u l=12.86u
XL2P    s2p   p2  vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XL2N    s2n   p2  vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* Stage-2 comparators
XLCP    voutp vss cap_cmim w=4.42u l=4.42u
XLCN    voutn vss cap_cmim w=4.42u l=4.42u

.option reltol=1e-6 vntol=1e-10 abstol=1e-15 method=gear

.control
set num_threads=1
option reltol=1e-6 vntol=1e-10 abstol=1e-15
save voutp voutn xdut.sump xdut.sumn
tran 20p 196n

* Settled values over the last 0.5 ns of holds 1 and 2
let vout = v(voutp) - v(voutn)
let verr = v(xdut.sump) - v(xdut.sumn)
meas tran vout_1 avg vout from=129.4n to=129.9n
meas tran verr_1 avg verr from=129.4n to=129.9n
meas tran vout_2 avg vout from=194.5n to=195.0n
meas tran verr_2 avg verr from=194.5n to=195.0n
echo "vout_1 = $&vout_1"
echo "verr_1 = $&verr_1"
echo "vout_2 = $&vout_2"
echo "verr_2 = $&verr_2"
.endc
.end
