ERIPS transfer: displacement staircase through the whole channel
.include fixture.sp

* STAIRCASE
* Each level holds two frames (one warm-up, one measured) and changes 20 ns into RS.
VDCAP dcap 0 pwl(0 -1 3.645u -1 3.646u -0.5 5.645u -0.5 5.646u 0 7.645u 0 7.646u 0.5
+ 9.645u 0.5 9.646u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 12.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
