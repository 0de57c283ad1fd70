* ---------------------------------------------------------------------------
* reference_ladder.spice  Eight-segment rppd ladder with decoupled taps
* ---------------------------------------------------------------------------
.subckt reference_ladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 t8 vdd vss

* segments
xseg1  vrefn t1    vss rppd w=2u l=7.5u ; 1 kohm, 50 uA from 0.4 V over eight
xseg2  t1    t2    vss rppd w=2u l=7.5u
xseg3  t2    t3    vss rppd w=2u l=7.5u
xseg4  t3    t4    vss rppd w=2u l=7.5u
xseg5  t4    t5    vss rppd w=2u l=7.5u
xseg6  t5    t6    vss rppd w=2u l=7.5u
xseg7  t6    t7    vss rppd w=2u l=7.5u
xseg8  t7    vrefp vss rppd w=2u l=7.5u

* end taps
* t0 and t8 are sense straps that carry no current, so they read the
* reference pins without the ladder's drop along the feed.
xsen0  t0    vrefn vss rppd w=2u l=0.5u
xsen8  t8    vrefp vss rppd w=2u l=0.5u

* tap decoupling
* Four 1.37 pF units a tap. Each comparator input device draws 9 to 13 fC
* from its tap as the latch fires, so a tap shared by four gates dips by
* about 9 mV and recovers in about 11 ns.
xdec1a t1 vss cap_cmim w=30u l=30u
xdec1b t1 vss cap_cmim w=30u l=30u
xdec1c t1 vss cap_cmim w=30u l=30u
xdec1d t1 vss cap_cmim w=30u l=30u
xdec2a t2 vss cap_cmim w=30u l=30u
xdec2b t2 vss cap_cmim w=30u l=30u
xdec2c t2 vss cap_cmim w=30u l=30u
xdec2d t2 vss cap_cmim w=30u l=30u
xdec3a t3 vss cap_cmim w=30u l=30u
xdec3b t3 vss cap_cmim w=30u l=30u
xdec3c t3 vss cap_cmim w=30u l=30u
xdec3d t3 vss cap_cmim w=30u l=30u
xdec4a t4 vss cap_cmim w=30u l=30u
xdec4b t4 vss cap_cmim w=30u l=30u
xdec4c t4 vss cap_cmim w=30u l=30u
xdec4d t4 vss cap_cmim w=30u l=30u
xdec5a t5 vss cap_cmim w=30u l=30u
xdec5b t5 vss cap_cmim w=30u l=30u
xdec5c t5 vss cap_cmim w=30u l=30u
xdec5d t5 vss cap_cmim w=30u l=30u
xdec6a t6 vss cap_cmim w=30u l=30u
xdec6b t6 vss cap_cmim w=30u l=30u
xdec6c t6 vss cap_cmim w=30u l=30u
xdec6d t6 vss cap_cmim w=30u l=30u
xdec7a t7 vss cap_cmim w=30u l=30u
xdec7b t7 vss cap_cmim w=30u l=30u
xdec7c t7 vss cap_cmim w=30u l=30u
xdec7d t7 vss cap_cmim w=30u l=30u
.ends reference_ladder
