* ---------------------------------------------------------------------------
* comparator.spice  StrongARM latch with differential-difference input
* ---------------------------------------------------------------------------
.subckt comparator vip vin refp refn clk outp outn vdd vss

* tail
xtail  tail clk  vss  vss sg13_lv_nmos w=8u   l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; passes the quad current at a few mV

* input quad
xinp   pl   vip  tail vss sg13_lv_nmos w=8u   l=0.35u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; 2.3 mV sigma each, quad about 5 mV
xrefn  pl   refn tail vss sg13_lv_nmos w=8u   l=0.35u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; matches xinp
xinn   pr   vin  tail vss sg13_lv_nmos w=8u   l=0.35u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; matches xinp
xrefp  pr   refp tail vss sg13_lv_nmos w=8u   l=0.35u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; matches xinp

* kickback dummies
* Each input carries an NMOS with source and drain on the clock. Its channel,
* formed while the clock is low, returns to the input as the clock rises
* about the charge that the input devices draw as they turn on and their
* drains fall, so the held stage output keeps its common mode through the
* decision. About half the input device's width balances that charge.
xdp    clk  vip  clk  vss sg13_lv_nmos w=4.5u l=0.35u ng=2 as=1.19p ad=0.86p ps=7.9u pd=5.26u
xdn    clk  vin  clk  vss sg13_lv_nmos w=4.5u l=0.35u ng=2 as=1.19p ad=0.86p ps=7.9u pd=5.26u

* latch
xnl    xl   xr   pl   vss sg13_lv_nmos w=1.5u l=0.2u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; longer than minimum for its offset
xnr    xr   xl   pr   vss sg13_lv_nmos w=1.5u l=0.2u  ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpl    xl   xr   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; regeneration against about 8 fF
xpr    xr   xl   vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
xrxl   xl   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; resets in well under a ns
xrxr   xr   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpl   pl   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpr   pr   clk  vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* xl and xr drive the lower NMOS (pin B) of each NAND, whose load hardly
* depends on the held state. The NAND PMOS still loads xl more when its
* output is high, so a small PMOS on the other output balances it and
* removes a 1 mV memory of the last decision.
xsetp  outp outn xl vdd vss sg13g2_nand2_1
xsetn  outn outp xr vdd vss sg13g2_nand2_1
xbalp  outn xl   outn vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; a third of the NAND PMOS
xbaln  outp xr   outp vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* wire load
xwt    tail vss cparasitic c=2f
xwpl   pl   vss cparasitic c=2f
xwpr   pr   vss cparasitic c=2f
xwxl   xl   vss cparasitic c=2f
xwxr   xr   vss cparasitic c=2f
xwop   outp vss cparasitic c=2f
xwon   outn vss cparasitic c=2f
* 2 fF more on outp gives the output latch a defined state at power-up,
* so that it never sits at its metastable point while the supply ramps.
xwup   outp vss cparasitic c=2f
.ends comparator
