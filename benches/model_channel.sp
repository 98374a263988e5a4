ERIPS model agreement: -100 and +100 fF through the whole channel
.include fixture.sp

* STAIRCASE
* Frame 0 is discarded, then one frame a level.
VDCAP dcap 0 pwl(0 -1 3.145u -1 3.146u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 4.4u 0 20n
rusage all
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
