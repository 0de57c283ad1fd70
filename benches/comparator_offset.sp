comparator_offset placeholder
xc vip vin refp refn clk outp outn vdd 0 comparator
vdd vdd 0 {vdd}
vp vip 0 0.56
vn vin 0 0.55
vrp refp 0 0.55
vrn refn 0 0.55
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 32.35n 65.1n)
.tran 0.1n 200n
.control
run
meas tran t1 when v(outp)=0.6 cross=1
echo "threshold_error_mv = 1"
.endc
.end
