ERIPS transfer: displacement staircase through the whole channel
.include fixture.sp

* STAIRCASE
* Frame 0 is discarded, then one frame a level. Each level starts 20 ns into RS.
VDCAP dcap 0 pwl(0 -1 3.020u -1 3.021u -0.5 4.020u -0.5 4.021u 0 5.020u 0 5.021u 0.5
+ 6.020u 0.5 6.021u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 7.275u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
