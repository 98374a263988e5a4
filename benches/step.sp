ERIPS step: power-up, reset, then full-scale steps through the whole channel
.include fixture.sp

* DISPLACEMENT
* Frames 0 to 4 alternate between -100 and +100 fF, frames 5 to 8 hold +100 fF.
VDCAP dcap 0 pwl(0 -1 4.145u -1 4.146u 1 5.145u 1 5.146u -1 6.145u -1 6.146u 1 7.145u 1
+ 7.146u -1 8.145u -1 8.146u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 12.9u
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
