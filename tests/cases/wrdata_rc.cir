* wrdata layout with linearize, single scale and vector names
vclk clk 0 pulse(0 1.8 1n 0.5n 0.5n 2n 5n)
r1 clk out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 6n
let vin = v(clk) - v(out)
linearize
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.dat clk v(out) vin
.endc
.end
