* ----------------------------------------------------------------------------
* mdac1_core.spice  Stage-1 flip-around MDAC core
* ----------------------------------------------------------------------------
.subckt mdac1_core csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
+ p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* The p-side capacitors meet at sumn, the inverting input, so that Cfp closes
* the loop around voutp
XOTA  sump sumn voutp voutn vocm ibias pre preb p1 p1b p2 p2b vdd vss ota_stage1

* ----------------------------------------------------------------------------
* Capacitors, four 125 fF units each
* ----------------------------------------------------------------------------
* Cs, p side
XCSP1 sumn csp cap_cmim w=9.07u l=9.07u
XCSP2 sumn csp cap_cmim w=9.07u l=9.07u
XCSP3 sumn csp cap_cmim w=9.07u l=9.07u
XCSP4 sumn csp cap_cmim w=9.07u l=9.07u

* Cf, p side
XCFP1 sumn cfp cap_cmim w=9.07u l=9.07u
XCFP2 sumn cfp cap_cmim w=9.07u l=9.07u
XCFP3 sumn cfp cap_cmim w=9.07u l=9.07u
XCFP4 sumn cfp cap_cmim w=9.07u l=9.07u

* Cs, n side
XCSN1 sump csn cap_cmim w=9.07u l=9.07u
XCSN2 sump csn cap_cmim w=9.07u l=9.07u
XCSN3 sump csn cap_cmim w=9.07u l=9.07u
XCSN4 sump csn cap_cmim w=9.07u l=9.07u

* Cf, n side
XCFN1 sump cfn cap_cmim w=9.07u l=9.07u
XCFN2 sump cfn cap_cmim w=9.07u l=9.07u
XCFN3 sump cfn cap_cmim w=9.07u l=9.07u
XCFN4 sump cfn cap_cmim w=9.07u l=9.07u

* ----------------------------------------------------------------------------
* Sampling phase switches
* ----------------------------------------------------------------------------
* Summing nodes to vcmi on p1e
XSSP  sump p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XSSN  sumn p1e vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* Output short
XSON  voutp p1  voutn vss sg13_lv_nmos w=10u l=0.5u  ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XSOP  voutp p1b voutn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* ----------------------------------------------------------------------------
* Hold phase switches
* ----------------------------------------------------------------------------
* Cf to output, NMOS at 0.5 um where its threshold is lowest
XSFPN cfp  p2   voutp vss sg13_lv_nmos w=20u l=0.5u  ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XSFPP cfp  p2b  voutp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XSFNN cfn  p2   voutn vss sg13_lv_nmos w=20u l=0.5u  ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XSFNP cfn  p2b  voutn vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u

* DAC, D = +1
XDPP  csp  dpb  vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XDPN  csn  dp   vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u

* DAC, D = -1
XDNN  csp  dn   vrefn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
XDNP  csn  dnb  vrefp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u

* DAC, D = 0
* Shorting the two Cs bottom plates gives zero differential charge whatever
* the capacitor mismatch
XDZN  csp  dz   csn   vss sg13_lv_nmos w=20u l=0.5u  ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
XDZP  csp  dzb  csn   vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XW1   sump  vss cparasitic c=15f
XW2   sumn  vss cparasitic c=15f
XW3   voutp vss cparasitic c=20f
XW4   voutn vss cparasitic c=20f
XW5   csp   vss cparasitic c=10f
XW6   csn   vss cparasitic c=10f
XW7   cfp   vss cparasitic c=10f
XW8   cfn   vss cparasitic c=10f
.ends mdac1_core
