ERIPS offset: -50 and +50 fF through the whole channel, one mismatch sample a run
.include fixture.sp

* STAIRCASE
* Frame 0 is discarded, then one frame a level.
VDCAP dcap 0 pwl(0 -0.5 3.145u -0.5 3.146u 0.5)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 4.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
