* ----------------------------------------------------------------------------
* ota_stage2.spice  Stage-2 gain-boosted folded-cascode OTA
* ----------------------------------------------------------------------------
.subckt ota_stage2 vinp vinn voutp voutn vocm ibias pre preb cks cksb ckh ckhb vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* NMOS reference, 10 uA
* Cascoded so that its drain sits at the folding-node level, like the sinks
XMB0  nref   ibias  vss    vss sg13_lv_nmos w=3.34u l=0.5u  ng=2 as=0.885p ad=0.885p ps=6.07u pd=6.07u
XMB9  ibias  vcn    nref   vss sg13_lv_nmos w=3.34u l=0.2u  ng=2 as=0.885p ad=0.885p ps=6.07u pd=6.07u

* PMOS reference, 5 uA
XMB1  nbp    ibias  vss    vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XMB10 vbp    vcn    nbp    vss sg13_lv_nmos w=1.67u l=0.2u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XMB2  vbp    vbp    vdd    vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u

* NMOS cascode bias and folding-node reference
* xref = 5 uA x 33 kohm sets the folding nodes at 0.17 V
XMB3  vcn    vbp    vdd    vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u
XMB4  vcn    vcn    xref   vss sg13_lv_nmos w=1.67u l=0.2u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XRB1  xref   vss    vss        rppd w=0.5u l=65u

* Start-up
* The cascoded references above also have a state with no current, in which
* ibias rises towards vdd; this device then lifts vcn. It is off in operation.
XMSU  vdd    ibias  vcn    vss sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* PMOS cascode bias and source-node reference
XRB2  vdd    yref   vss        rppd w=0.5u l=65u
XMB5  vcp    vcp    yref   vdd sg13_lv_pmos w=2.5u  l=0.2u  ng=1 as=0.85p  ad=0.85p  ps=5.68u pd=5.68u
XMB6  ncp    ibias  vss    vss sg13_lv_nmos w=1.67u l=0.5u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u
XMB11 vcp    vcn    ncp    vss sg13_lv_nmos w=1.67u l=0.2u  ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u

* CMFB reference level
* Replica of one output branch at 1/6 scale (15 uA), its PMOS drains
* cascoded to the upp level. A plain diode here ran at 0.45 V source-drain
* against 0.17 V on the real sources, so vcmfb had to settle 18 mV below
* vcmref (28 mV slow, 38 mV cold), and the output common mode moved with it.
XMB7  ncm    ibias  vss    vss sg13_lv_nmos w=5u    l=0.5u  ng=3 as=1.19p  ad=1.19p  ps=8.35u pd=8.35u
XMB12 vcmref vcn    ncm    vss sg13_lv_nmos w=5u    l=0.2u  ng=3 as=1.19p  ad=1.19p  ps=8.35u pd=8.35u
* Cascode at the density of XMB5, so that pcm sits at yref
XMB13 vcmref vcp    pcm    vdd sg13_lv_pmos w=7.5u  l=0.2u  ng=3 as=1.74p  ad=1.74p  ps=12.1u pd=12.1u
* Copies of XMPFP and XMPCP
XMB15 pcm    vbp    vdd    vdd sg13_lv_pmos w=10u   l=0.35u ng=2 as=2.65p  ad=2.65p  ps=16.1u pd=16.1u
XMB8  pcm    vcmref vdd    vdd sg13_lv_pmos w=5u    l=0.35u ng=1 as=1.7p   ad=1.7p   ps=10.7u pd=10.7u

* ----------------------------------------------------------------------------
* Main amplifier
* ----------------------------------------------------------------------------
* Tail, 180 uA
XMT   tail   vbp    vdd    vdd sg13_lv_pmos w=180u  l=0.35u ng=36 as=35p   ad=35p    ps=199u  pd=199u

* Input pair, about 12 uS/uA at 90 uA
XM1   foldn  vinp   tail   vdd sg13_lv_pmos w=32u   l=0.2u  ng=4  as=7.28p ad=7.28p  ps=41.8u pd=41.8u
XM2   foldp  vinn   tail   vdd sg13_lv_pmos w=32u   l=0.2u  ng=4  as=7.28p ad=7.28p  ps=41.8u pd=41.8u

* Folding sinks, 180 uA at 0.17 V
* Every mirror is built of equal fingers (NMOS 1.67 um, PMOS 5 um) because the
* kit's narrow-width shift reaches 25 % between 3 um and 10 um fingers
XMSP  foldp  ibias  vss    vss sg13_lv_nmos w=60u   l=0.5u  ng=36 as=11.7p ad=11.7p  ps=75.6u pd=75.6u
XMSN  foldn  ibias  vss    vss sg13_lv_nmos w=60u   l=0.5u  ng=36 as=11.7p ad=11.7p  ps=75.6u pd=75.6u

* NMOS cascodes
XMCNP voutp  gnp    foldp  vss sg13_lv_nmos w=30u   l=0.2u  ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u
XMCNN voutn  gnn    foldn  vss sg13_lv_nmos w=30u   l=0.2u  ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u

* PMOS cascodes
XMCPP voutp  gpp    upp    vdd sg13_lv_pmos w=30u   l=0.2u  ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u
XMCPN voutn  gpn    upn    vdd sg13_lv_pmos w=30u   l=0.2u  ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u

* PMOS sources, 60 uA fixed and 30 uA under CMFB control
XMPFP upp    vbp    vdd    vdd sg13_lv_pmos w=60u   l=0.35u ng=12 as=12.1p ad=12.1p  ps=69.9u pd=69.9u
XMPFN upn    vbp    vdd    vdd sg13_lv_pmos w=60u   l=0.35u ng=12 as=12.1p ad=12.1p  ps=69.9u pd=69.9u
XMPCP upp    vcmfb  vdd    vdd sg13_lv_pmos w=30u   l=0.35u ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u
XMPCN upn    vcmfb  vdd    vdd sg13_lv_pmos w=30u   l=0.35u ng=6  as=6.45p ad=6.45p  ps=37.6u pd=37.6u

* Boosters
XBNP  xref   foldp  gnp    vbp  vcp vcn vdd vss booster_n
XBNN  xref   foldn  gnn    vbp  vcp vcn vdd vss booster_n
XBPP  yref   upp    gpp    ibias vcp vcn vdd vss booster_p
XBPN  yref   upn    gpn    ibias vcp vcn vdd vss booster_p

* Booster compensation
* Sets each booster loop's crossing near 150 MHz with 60 deg or more, above
* the main loop's closed-loop bandwidth
XCBNP gnp    vss    cap_cmim w=5u l=5u
XCBNN gnn    vss    cap_cmim w=5u l=5u
XCBPP gpp    vdd    cap_cmim w=7u l=7u
XCBPN gpn    vdd    cap_cmim w=7u l=7u

* Wire loads
XW1   tail   vss    cparasitic c=5f
XW2   foldp  vss    cparasitic c=5f
XW3   foldn  vss    cparasitic c=5f
XW4   upp    vss    cparasitic c=5f
XW5   upn    vss    cparasitic c=5f
XW6   gnp    vss    cparasitic c=3f
XW7   gnn    vss    cparasitic c=3f
XW8   gpp    vss    cparasitic c=3f
XW9   gpn    vss    cparasitic c=3f
XW10  voutp  vss    cparasitic c=10f
XW11  voutn  vss    cparasitic c=10f
XW12  vinp   vss    cparasitic c=3f
XW13  vinn   vss    cparasitic c=3f
XW14  vcmfb  vss    cparasitic c=3f
XW15  xref   vss    cparasitic c=5f
XW16  yref   vss    cparasitic c=5f

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Main capacitors, 60 fF
XCMP  voutp  vcmfb  cap_cmim w=6.3u l=6.3u
XCMN  voutn  vcmfb  cap_cmim w=6.3u l=6.3u

* Refresh capacitors, 60 fF
* Charged from vocm and vcmref in hold, shared with the main capacitors in sampling
* Equal to the main ones, so each period corrects half of a common-mode error
XCRP  rop    rcp    cap_cmim w=6.3u l=6.3u
XCRN  ron    rcn    cap_cmim w=6.3u l=6.3u

* Refresh switches, hold phase
XSH1N rop    ckh    vocm   vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH1P rop    ckhb   vocm   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH2N ron    ckh    vocm   vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH2P ron    ckhb   vocm   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH3N rcp    ckh    vcmref vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH3P rcp    ckhb   vcmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH4N rcn    ckh    vcmref vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH4P rcn    ckhb   vcmref vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Refresh switches, sampling phase
XSS1N rop    cks    voutp  vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS1P rop    cksb   voutp  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS2N ron    cks    voutn  vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS2P ron    cksb   voutn  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS3N rcp    cks    vcmfb  vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS3P rcp    cksb   vcmfb  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS4N rcn    cks    vcmfb  vss sg13_lv_nmos w=1u l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSS4P rcn    cksb   vcmfb  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Preset switches
* While pre is high the outputs sit at vocm and vcmfb at vcmref, so the main
* capacitors start with their final charge
XSP1N voutp  pre    vocm   vss sg13_lv_nmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP1P voutp  preb   vocm   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2N voutn  pre    vocm   vss sg13_lv_nmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2P voutn  preb   vocm   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP3N vcmfb  pre    vcmref vss sg13_lv_nmos w=2u l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP3P vcmfb  preb   vcmref vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Wire loads
XW17  rop    vss    cparasitic c=1f
XW18  ron    vss    cparasitic c=1f
XW19  rcp    vss    cparasitic c=1f
XW20  rcn    vss    cparasitic c=1f
XW21  pcm    vss    cparasitic c=1f
.ends ota_stage2
