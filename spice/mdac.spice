* ===========================================================================
* mdac.spice  Stage 2 to 8 flip-around MDACs
* ===========================================================================
* Vres = 2 Vin - D Vref. s, se sample and h holds; the wiring at the top
* level gives odd stages p1 and even stages p2 as s.
.subckt mdac2 vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb s sb se h hb dp dpb dn dnb dz dzb vdd vss
* stage 2: Cs = Cf = 250 fF

* sampling switches, input to both bottom plates
XNsp    vip    s     bsp    vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u  ; NMOS at 0.5 um, lowest threshold cold
XPsp    vip    sb    bsp    vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XNfp    vip    s     bfp    vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPfp    vip    sb    bfp    vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XNsn    vin    s     bsn    vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPsn    vin    sb    bsn    vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XNfn    vin    s     bfn    vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPfn    vin    sb    bfn    vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* summing nodes to vcmi, opened first by the early phase
XMzp    sump   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u  ; vcmi near 0.3 V, NMOS alone
XMzn    sumn   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* output short while sampling
XNos    voutp  s     voutn  vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPos    voutp  sb    voutn  vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* Cf flipped to the outputs in hold
XNhp    bfp    h     voutp  vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPhp    bfp    hb    voutp  vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XNhn    bfn    h     voutn  vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XPhn    bfn    hb    voutn  vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* DAC: rail-side switches and the D = 0 short
XMdpp   bsp    dpb   vrefp  vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u  ; D = +1
XMdpn   bsn    dp    vrefn  vss  sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XMdnp   bsp    dn    vrefn  vss  sg13_lv_nmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; D = -1
XMdnn   bsn    dnb   vrefp  vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u
XNdz    bsp    dz    bsn    vss  sg13_lv_nmos w=4u l=0.5u ad=0.72p as=0.72p pd=8.36u ps=8.36u  ; D = 0, zero differential charge
XPdz    bsp    dzb   bsn    vdd  sg13_lv_pmos w=4u l=0.13u ad=0.72p as=0.72p pd=8.36u ps=8.36u

* capacitors, top plate on the summing node
XCsp0   sump  bsp  cap_cmim w=8.88u l=8.88u
XCsp1   sump  bsp  cap_cmim w=8.88u l=8.88u
XCfp0   sump  bfp  cap_cmim w=8.88u l=8.88u
XCfp1   sump  bfp  cap_cmim w=8.88u l=8.88u
XCsn0   sumn  bsn  cap_cmim w=8.88u l=8.88u
XCsn1   sumn  bsn  cap_cmim w=8.88u l=8.88u
XCfn0   sumn  bfn  cap_cmim w=8.88u l=8.88u
XCfn1   sumn  bfn  cap_cmim w=8.88u l=8.88u

* amplifier: the p-side summing node drives the inverting input
Xota    sumn sump voutp voutn vocm ibias pre preb s sb h hb vdd vss ota_stage2

* wire loads
Xcw0    sump   vss cparasitic c=5f
Xcw1    sumn   vss cparasitic c=5f
Xcw2    bsp    vss cparasitic c=10f
Xcw3    bsn    vss cparasitic c=10f
Xcw4    bfp    vss cparasitic c=10f
Xcw5    bfn    vss cparasitic c=10f
Xcw6    voutp  vss cparasitic c=10f
Xcw7    voutn  vss cparasitic c=10f
.ends mdac2

.subckt mdac3 vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb s sb se h hb dp dpb dn dnb dz dzb vdd vss
* stage 3: Cs = Cf = 125 fF

* sampling switches, input to both bottom plates
XNsp    vip    s     bsp    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; NMOS at 0.5 um, lowest threshold cold
XPsp    vip    sb    bsp    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNfp    vip    s     bfp    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPfp    vip    sb    bfp    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNsn    vin    s     bsn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPsn    vin    sb    bsn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNfn    vin    s     bfn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPfn    vin    sb    bfn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* summing nodes to vcmi, opened first by the early phase
XMzp    sump   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u  ; vcmi near 0.3 V, NMOS alone
XMzn    sumn   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* output short while sampling
XNos    voutp  s     voutn  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPos    voutp  sb    voutn  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* Cf flipped to the outputs in hold
XNhp    bfp    h     voutp  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPhp    bfp    hb    voutp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNhn    bfn    h     voutn  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPhn    bfn    hb    voutn  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* DAC: rail-side switches and the D = 0 short
XMdpp   bsp    dpb   vrefp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; D = +1
XMdpn   bsn    dp    vrefn  vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XMdnp   bsp    dn    vrefn  vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u  ; D = -1
XMdnn   bsn    dnb   vrefp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNdz    bsp    dz    bsn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; D = 0, zero differential charge
XPdz    bsp    dzb   bsn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* capacitors, top plate on the summing node
XCsp0   sump  bsp  cap_cmim w=8.88u l=8.88u
XCfp0   sump  bfp  cap_cmim w=8.88u l=8.88u
XCsn0   sumn  bsn  cap_cmim w=8.88u l=8.88u
XCfn0   sumn  bfn  cap_cmim w=8.88u l=8.88u

* amplifier: the p-side summing node drives the inverting input
Xota    sumn sump voutp voutn vocm ibias pre preb s sb h hb vdd vss ota_backend_half

* wire loads
Xcw0    sump   vss cparasitic c=5f
Xcw1    sumn   vss cparasitic c=5f
Xcw2    bsp    vss cparasitic c=10f
Xcw3    bsn    vss cparasitic c=10f
Xcw4    bfp    vss cparasitic c=10f
Xcw5    bfn    vss cparasitic c=10f
Xcw6    voutp  vss cparasitic c=10f
Xcw7    voutn  vss cparasitic c=10f
.ends mdac3

.subckt mdac_floor vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb s sb se h hb dp dpb dn dnb dz dzb vdd vss
* stages 4 to 7: Cs = Cf = 100 fF

* sampling switches, input to both bottom plates
XNsp    vip    s     bsp    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; NMOS at 0.5 um, lowest threshold cold
XPsp    vip    sb    bsp    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNfp    vip    s     bfp    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPfp    vip    sb    bfp    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNsn    vin    s     bsn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPsn    vin    sb    bsn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNfn    vin    s     bfn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPfn    vin    sb    bfn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* summing nodes to vcmi, opened first by the early phase
XMzp    sump   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u  ; vcmi near 0.3 V, NMOS alone
XMzn    sumn   se    vcmi   vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* output short while sampling
XNos    voutp  s     voutn  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPos    voutp  sb    voutn  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* Cf flipped to the outputs in hold
XNhp    bfp    h     voutp  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPhp    bfp    hb    voutp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNhn    bfn    h     voutn  vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XPhn    bfn    hb    voutn  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* DAC: rail-side switches and the D = 0 short
XMdpp   bsp    dpb   vrefp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; D = +1
XMdpn   bsn    dp    vrefn  vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XMdnp   bsp    dn    vrefn  vss  sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u  ; D = -1
XMdnn   bsn    dnb   vrefp  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u
XNdz    bsp    dz    bsn    vss  sg13_lv_nmos w=2u l=0.5u ad=0.36p as=0.36p pd=4.36u ps=4.36u  ; D = 0, zero differential charge
XPdz    bsp    dzb   bsn    vdd  sg13_lv_pmos w=2u l=0.13u ad=0.36p as=0.36p pd=4.36u ps=4.36u

* capacitors, top plate on the summing node
XCsp0   sump  bsp  cap_cmim w=7.9u l=7.9u
XCfp0   sump  bfp  cap_cmim w=7.9u l=7.9u
XCsn0   sumn  bsn  cap_cmim w=7.9u l=7.9u
XCfn0   sumn  bfn  cap_cmim w=7.9u l=7.9u

* amplifier: the p-side summing node drives the inverting input
Xota    sumn sump voutp voutn vocm ibias pre preb s sb h hb vdd vss ota_backend_floor

* wire loads
Xcw0    sump   vss cparasitic c=5f
Xcw1    sumn   vss cparasitic c=5f
Xcw2    bsp    vss cparasitic c=10f
Xcw3    bsn    vss cparasitic c=10f
Xcw4    bfp    vss cparasitic c=10f
Xcw5    bfn    vss cparasitic c=10f
Xcw6    voutp  vss cparasitic c=10f
Xcw7    voutn  vss cparasitic c=10f
.ends mdac_floor

.subckt mdac8 vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb s sb se h hb dp dpb dn dnb dz dzb vdd vss
* stage 8: a floor stage with a dummy load for the missing next stage
Xst     vip vin voutp voutn vrefp vrefn vcmi vocm ibias pre preb s sb se h hb dp dpb dn dnb dz dzb vdd vss mdac_floor
XCdp0   voutp vss cap_cmim w=7.9u l=7.9u  ; 200 fF a side, a floor stage's Cs + Cf
XCdp1   voutp vss cap_cmim w=7.9u l=7.9u
XCdn0   voutn vss cap_cmim w=7.9u l=7.9u
XCdn1   voutn vss cap_cmim w=7.9u l=7.9u
.ends mdac8
