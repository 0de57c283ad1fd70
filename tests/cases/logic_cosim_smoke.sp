Bamvik logic cosimulation smoke test
* ---------------------------------------------------------------------------
* logic_cosim_smoke.sp  Logic model in d_cosim with a fixed code pattern
* ---------------------------------------------------------------------------
* Needs build/logic/bamvik_logic_cosim.vvp ('make logic'). $ROOT is the project
* root, filled in by signoff; run by hand, replace it first.
.include $ROOT/benches/include/logic_cosim.inc
.param vdd=1.2

* Supply and clk (p2: rises at 32.5 ns, falls at 64.4 ns each period)
vdd   vdd 0 {vdd}
vclk  clk 0 pulse(0 {vdd} 32.4n 0.2n 0.2n 31.7n 65.1n)
vrst  rst_n 0 pwl(0 0 20n 0 20.2n {vdd})

* Stage codes of x = 0.3 (code 665) up to sample 4, then x = -0.6
* (code 204), each stage switching at its own decision for sample 5
vcode0  code0  0 pwl(0 {vdd} 357.5n {vdd} 357.6n 0)
vcode1  code1  0 pwl(0 {vdd} 357.5n {vdd} 357.6n 0)
vcode2  code2  0 pwl(0 0 390.0n 0 390.1n {vdd})
vcode3  code3  0 0
vcode4  code4  0 pwl(0 {vdd} 422.6n {vdd} 422.7n 0)
vcode5  code5  0 0
vcode6  code6  0 {vdd}
vcode7  code7  0 pwl(0 {vdd} 455.1n {vdd} 455.2n 0)
vcode8  code8  0 {vdd}
vcode9  code9  0 pwl(0 0 487.7n 0 487.8n {vdd})
vcode10 code10 0 pwl(0 0 520.2n 0 520.3n {vdd})
vcode11 code11 0 0
vcode12 code12 0 pwl(0 {vdd} 552.8n {vdd} 552.9n 0)
vcode13 code13 0 0
vcode14 code14 0 {vdd}
vcode15 code15 0 pwl(0 {vdd} 585.3n {vdd} 585.4n 0)
vcode16 code16 0 {vdd}
vcode17 code17 0 pwl(0 0 617.9n 0 618.0n {vdd})
vcode18 code18 0 0

* Scan word force_en[0] = 1, stage 1 pair 11, shifted MSB first from 400 ns,
* updated in p1 of period 10. Stage 1 loads it at the falling clk edge of
* period 10, so force_en0 shows from period 11 and the tag from period 16.
vscan_in scan_in 0 pwl(0 0 470n 0 470.1n {vdd} 480n {vdd} 480.1n 0 620n 0 620.1n {vdd})
vscan_clk scan_clk 0 pwl(0 0
+ 405n 0 405.1n {vdd} 410n {vdd} 410.1n 0 415n 0 415.1n {vdd} 420n {vdd} 420.1n 0 425n 0 425.1n {vdd} 430n {vdd} 430.1n 0
+ 435n 0 435.1n {vdd} 440n {vdd} 440.1n 0 445n 0 445.1n {vdd} 450n {vdd} 450.1n 0 455n 0 455.1n {vdd} 460n {vdd} 460.1n 0
+ 465n 0 465.1n {vdd} 470n {vdd} 470.1n 0 475n 0 475.1n {vdd} 480n {vdd} 480.1n 0 485n 0 485.1n {vdd} 490n {vdd} 490.1n 0
+ 495n 0 495.1n {vdd} 500n {vdd} 500.1n 0 505n 0 505.1n {vdd} 510n {vdd} 510.1n 0 515n 0 515.1n {vdd} 520n {vdd} 520.1n 0
+ 525n 0 525.1n {vdd} 530n {vdd} 530.1n 0 535n 0 535.1n {vdd} 540n {vdd} 540.1n 0 545n 0 545.1n {vdd} 550n {vdd} 550.1n 0
+ 555n 0 555.1n {vdd} 560n {vdd} 560.1n 0 565n 0 565.1n {vdd} 570n {vdd} 570.1n 0 575n 0 575.1n {vdd} 580n {vdd} 580.1n 0
+ 585n 0 585.1n {vdd} 590n {vdd} 590.1n 0 595n 0 595.1n {vdd} 600n {vdd} 600.1n 0 605n 0 605.1n {vdd} 610n {vdd} 610.1n 0
+ 615n 0 615.1n {vdd} 620n {vdd} 620.1n 0 625n 0 625.1n {vdd} 630n {vdd} 630.1n 0 635n 0 635.1n {vdd} 640n {vdd} 640.1n 0
+ )
vscan_upd scan_update 0 pwl(0 0 661.0n 0 661.1n {vdd} 666.0n {vdd} 666.1n 0)

xlogic
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ code15 code16 code17 code18 clk rst_n scan_clk scan_in scan_update dout0 dout1 dout2 dout3 dout4
+ dout5 dout6 dout7 dout8 dout9 backend0 backend1 backend2 backend3 backend4 backend5 backend6
+ backend7 backend8 forced force_en0 force_en1 force_en2 force_en3 force_en4 force_en5 force_en6
+ force_en7 force_code0 force_code1 force_code2 force_code3 force_code4 force_code5 force_code6
+ force_code7 force_code8 force_code9 force_code10 force_code11 force_code12 force_code13
+ force_code14 force_code15 vdd 0 bamvik_logic_cosim_a

.control
tran 0.1n 1062n
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(backend0) v(backend1) v(backend2) v(backend3) v(backend4) v(backend5) v(backend6) v(backend7) v(backend8)
+ v(forced) v(force_en0) v(vdd)
* Expected words from period 6, once sample 1 has reached the output
compose expect_dout values 665 665 665 665 204 204 204 204 204 204 204
compose expect_backend values 153 153 153 153 204 204 204 204 204 204 204
compose expect_forced values 0 0 0 0 0 0 0 0 0 0 1
compose expect_enable values 0 0 0 0 0 1 1 1 1 1 1
let mismatches = 0
let period = 0
while period < 17
  let index = floor((period * 65.1n + 20n) / 0.1n + 0.5)
  let half = v(vdd)[index] / 2
  let word = 0
  let part = 0
  let word = word + 1 * (v(dout0)[index] gt half)
  let word = word + 2 * (v(dout1)[index] gt half)
  let word = word + 4 * (v(dout2)[index] gt half)
  let word = word + 8 * (v(dout3)[index] gt half)
  let word = word + 16 * (v(dout4)[index] gt half)
  let word = word + 32 * (v(dout5)[index] gt half)
  let word = word + 64 * (v(dout6)[index] gt half)
  let word = word + 128 * (v(dout7)[index] gt half)
  let word = word + 256 * (v(dout8)[index] gt half)
  let word = word + 512 * (v(dout9)[index] gt half)
  let part = part + 1 * (v(backend0)[index] gt half)
  let part = part + 2 * (v(backend1)[index] gt half)
  let part = part + 4 * (v(backend2)[index] gt half)
  let part = part + 8 * (v(backend3)[index] gt half)
  let part = part + 16 * (v(backend4)[index] gt half)
  let part = part + 32 * (v(backend5)[index] gt half)
  let part = part + 64 * (v(backend6)[index] gt half)
  let part = part + 128 * (v(backend7)[index] gt half)
  let part = part + 256 * (v(backend8)[index] gt half)
  let tag = v(forced)[index] gt half
  let enable = v(force_en0)[index] gt half
  echo "period $&period: dout $&word, backend $&part, forced $&tag, force_en0 $&enable"
  if period ge 6
    let item = period - 6
    let wrong = (word ne expect_dout[item]) + (part ne expect_backend[item])
    let wrong = wrong + (tag ne expect_forced[item]) + (enable ne expect_enable[item])
    let mismatches = mismatches + (wrong gt 0)
  end
  let period = period + 1
end
echo "mismatches = $&mismatches"
.endc
.end
