ERIPS transfer: displacement staircase through the whole channel
.include fixture.sp

* STAIRCASE
* Each level holds two frames (one warm-up, one measured) and changes 20 ns into RS.
* Frame 0 is the power-on frame, so -100 fF holds three frames.
VDCAP dcap 0 pwl(0 -1 6.145u -1 6.146u -0.5 8.145u -0.5 8.146u 0 10.145u 0 10.146u 0.5
+ 12.145u 0.5 12.146u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 14.9u
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
