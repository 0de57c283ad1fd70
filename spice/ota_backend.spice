* ===========================================================================
* ota_backend.spice  Folded-cascode backend OTA, stage 3 and floor sizes
* ===========================================================================
.subckt ota_backend_half vinp vinn voutp voutn vocm ibias pre preb cks cksb ckh ckhb vdd vss
* stage 3: half of stage 2, tail 100 uA

* bias from the 10 uA input
XMb0   ibias  ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; 10 uA reference diode
XMb1   vbp    ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; the diode's length, so 10 uA and not 17
XMb2   vbp    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; PMOS reference diode
XMb3   vcpx   vcpx   vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; replica diode for vcp
XRcp   vcpx   vcp    vss    rppd w=0.5u l=38u    ; 20 kohm, 0.2 V below vbp
XMb4   vcp    ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMb5   vcn    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XRcn   vcn    vcnx   vss    rppd w=0.5u l=38u    ; 20 kohm, 0.2 V above vbn
XMb6   vcnx   vcnx   vss    vss    sg13_lv_nmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; replica diode for vcn

* input pair and tail
* Input devices sit in their own well tied to the tail, which lowers their
* threshold and keeps the tail in saturation at 1.08 V with vcmi at 0.30 V.
XMt    tail   vbp    vdd    vdd    sg13_lv_pmos w=100u l=1u ng=10 ad=18p as=18p pd=204u ps=204u  ; tail 100 uA
XM1    fa     vinp   tail   tail   sg13_lv_pmos w=20u l=0.3u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u  ; weak inversion for gm/Id
XM2    fb     vinn   tail   tail   sg13_lv_pmos w=20u l=0.3u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u

* folding sinks under common-mode control
XM3    fa     cmfb   vss    vss    sg13_lv_nmos w=100u l=2u ng=10 ad=18p as=18p pd=204u ps=204u  ; 100 uA, about 0.2 V drop
XM4    fb     cmfb   vss    vss    sg13_lv_nmos w=100u l=2u ng=10 ad=18p as=18p pd=204u ps=204u

* cascodes and PMOS sources
XM5    voutn  vcn    fa     vss    sg13_lv_nmos w=40u l=1u ng=4 ad=7.2p as=7.2p pd=81.4u ps=81.4u
XM6    voutp  vcn    fb     vss    sg13_lv_nmos w=40u l=1u ng=4 ad=7.2p as=7.2p pd=81.4u ps=81.4u
XM7    voutn  vcp    pa     vdd    sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u
XM8    voutp  vcp    pb     vdd    sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u
XM9    pa     vbp    vdd    vdd    sg13_lv_pmos w=50u l=1u ng=5 ad=9p as=9p pd=102u ps=102u  ; output branch 50 uA
XM10   pb     vbp    vdd    vdd    sg13_lv_pmos w=50u l=1u ng=5 ad=9p as=9p pd=102u ps=102u

* switched-capacitor common-mode feedback
* Main capacitors sense the outputs onto cmfb; refresh capacitors equal to
* them are charged to vocm - vbn in hold and shared with the main ones in
* sampling, so half of a common-mode error is corrected each period. The
* NMOS of each refresh switch has the PMOS's length, so their channel
* charges roughly cancel; at 0.5 um it left the outputs 40 to 70 mV high.
XCm1   voutp  cmfb   cap_cmim w=8u l=8u
XCm2   voutn  cmfb   cap_cmim w=8u l=8u
XCr1   r1t    r1b    cap_cmim w=8u l=8u
XCr2   r2t    r2b    cap_cmim w=8u l=8u
XNr1a  r1t    ckh    vocm   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1a  r1t    ckhb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1b  r1b    ckh    vbn    vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1b  r1b    ckhb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1c  r1t    cks    voutp  vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1c  r1t    cksb   voutp  vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1d  r1b    cks    cmfb   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1d  r1b    cksb   cmfb   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2a  r2t    ckh    vocm   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2a  r2t    ckhb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2b  r2b    ckh    vbn    vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2b  r2b    ckhb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2c  r2t    cks    voutn  vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2c  r2t    cksb   voutn  vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2d  r2b    cks    cmfb   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2d  r2b    cksb   cmfb   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XMbn   vbn    vbn    vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; vbn replica, fed by XMb7
XMb7   vbn    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u

* start-up preset
* Holds cmfb at vbn and both outputs at vocm until the bias has settled.
XNpc   cmfb   pre    vbn    vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpc   cmfb   preb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNpp   voutp  pre    vocm   vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpp   voutp  preb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNpn   voutn  pre    vocm   vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpn   voutn  preb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* wire loads
Xcw0   fa     vss    cparasitic c=5f
Xcw1   fb     vss    cparasitic c=5f
Xcw2   tail   vss    cparasitic c=5f
Xcw3   cmfb   vss    cparasitic c=5f
Xcw4   voutp  vss    cparasitic c=10f
Xcw5   voutn  vss    cparasitic c=10f
Xcw6   vinp   vss    cparasitic c=5f
Xcw7   vinn   vss    cparasitic c=5f
.ends ota_backend_half

.subckt ota_backend_floor vinp vinn voutp voutn vocm ibias pre preb cks cksb ckh ckhb vdd vss
* stages 4 to 8: floor size, tail 50 uA

* bias from the 10 uA input
XMb0   ibias  ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; 10 uA reference diode
XMb1   vbp    ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; the diode's length, so 10 uA and not 17
XMb2   vbp    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; PMOS reference diode
XMb3   vcpx   vcpx   vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; replica diode for vcp
XRcp   vcpx   vcp    vss    rppd w=0.5u l=38u    ; 20 kohm, 0.2 V below vbp
XMb4   vcp    ibias  vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XMb5   vcn    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XRcn   vcn    vcnx   vss    rppd w=0.5u l=38u    ; 20 kohm, 0.2 V above vbn
XMb6   vcnx   vcnx   vss    vss    sg13_lv_nmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; replica diode for vcn

* input pair and tail
* Input devices sit in their own well tied to the tail, which lowers their
* threshold and keeps the tail in saturation at 1.08 V with vcmi at 0.30 V.
XMt    tail   vbp    vdd    vdd    sg13_lv_pmos w=50u l=1u ng=5 ad=9p as=9p pd=102u ps=102u  ; tail 50 uA
XM1    fa     vinp   tail   tail   sg13_lv_pmos w=10u l=0.3u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; weak inversion for gm/Id
XM2    fb     vinn   tail   tail   sg13_lv_pmos w=10u l=0.3u ad=1.8p as=1.8p pd=20.4u ps=20.4u

* folding sinks under common-mode control
XM3    fa     cmfb   vss    vss    sg13_lv_nmos w=50u l=2u ng=5 ad=9p as=9p pd=102u ps=102u  ; 50 uA, about 0.2 V drop
XM4    fb     cmfb   vss    vss    sg13_lv_nmos w=50u l=2u ng=5 ad=9p as=9p pd=102u ps=102u

* cascodes and PMOS sources
XM5    voutn  vcn    fa     vss    sg13_lv_nmos w=20u l=1u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u
XM6    voutp  vcn    fb     vss    sg13_lv_nmos w=20u l=1u ng=2 ad=3.6p as=3.6p pd=40.7u ps=40.7u
XM7    voutn  vcp    pa     vdd    sg13_lv_pmos w=10u l=0.5u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM8    voutp  vcp    pb     vdd    sg13_lv_pmos w=10u l=0.5u ad=1.8p as=1.8p pd=20.4u ps=20.4u
XM9    pa     vbp    vdd    vdd    sg13_lv_pmos w=25u l=1u ng=3 ad=4.5p as=4.5p pd=51.1u ps=51.1u  ; output branch 25 uA
XM10   pb     vbp    vdd    vdd    sg13_lv_pmos w=25u l=1u ng=3 ad=4.5p as=4.5p pd=51.1u ps=51.1u

* switched-capacitor common-mode feedback
* Main capacitors sense the outputs onto cmfb; refresh capacitors equal to
* them are charged to vocm - vbn in hold and shared with the main ones in
* sampling, so half of a common-mode error is corrected each period. The
* NMOS of each refresh switch has the PMOS's length, so their channel
* charges roughly cancel; at 0.5 um it left the outputs 40 to 70 mV high.
XCm1   voutp  cmfb   cap_cmim w=5.5u l=5.5u
XCm2   voutn  cmfb   cap_cmim w=5.5u l=5.5u
XCr1   r1t    r1b    cap_cmim w=5.5u l=5.5u
XCr2   r2t    r2b    cap_cmim w=5.5u l=5.5u
XNr1a  r1t    ckh    vocm   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1a  r1t    ckhb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1b  r1b    ckh    vbn    vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1b  r1b    ckhb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1c  r1t    cks    voutp  vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1c  r1t    cksb   voutp  vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr1d  r1b    cks    cmfb   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr1d  r1b    cksb   cmfb   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2a  r2t    ckh    vocm   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2a  r2t    ckhb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2b  r2b    ckh    vbn    vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2b  r2b    ckhb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2c  r2t    cks    voutn  vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2c  r2t    cksb   voutn  vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNr2d  r2b    cks    cmfb   vss    sg13_lv_nmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPr2d  r2b    cksb   cmfb   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XMbn   vbn    vbn    vss    vss    sg13_lv_nmos w=10u l=2u ad=1.8p as=1.8p pd=20.4u ps=20.4u  ; vbn replica, fed by XMb7
XMb7   vbn    vbp    vdd    vdd    sg13_lv_pmos w=10u l=1u ad=1.8p as=1.8p pd=20.4u ps=20.4u

* start-up preset
* Holds cmfb at vbn and both outputs at vocm until the bias has settled.
XNpc   cmfb   pre    vbn    vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpc   cmfb   preb   vbn    vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNpp   voutp  pre    vocm   vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpp   voutp  preb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XNpn   voutn  pre    vocm   vss    sg13_lv_nmos w=1u l=0.5u ad=0.18p as=0.18p pd=2.36u ps=2.36u
XPpn   voutn  preb   vocm   vdd    sg13_lv_pmos w=1u l=0.13u ad=0.18p as=0.18p pd=2.36u ps=2.36u

* wire loads
Xcw0   fa     vss    cparasitic c=5f
Xcw1   fb     vss    cparasitic c=5f
Xcw2   tail   vss    cparasitic c=5f
Xcw3   cmfb   vss    cparasitic c=5f
Xcw4   voutp  vss    cparasitic c=10f
Xcw5   voutn  vss    cparasitic c=10f
Xcw6   vinp   vss    cparasitic c=5f
Xcw7   vinn   vss    cparasitic c=5f
.ends ota_backend_floor
