ERIPS transfer: displacement staircase through the whole channel
.include fixture.sp

* STAIRCASE
* Frame 0 is discarded, then one frame a level. Each level starts 20 ns into RS.
VDCAP dcap 0 pwl(0 -1 3.145u -1 3.146u -0.5 4.145u -0.5 4.146u 0 5.145u 0 5.146u 0.5
+ 6.145u 0.5 6.146u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 7.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
