ERIPS step: power-up, reset, then full-scale steps through the whole channel
.include fixture.sp

* START-UP TIME
* RST_N is held 4.6 us after the supplies are up, as the datasheet asks.
.param trst=5.6u t0=5.625u

* DISPLACEMENT
* Frames 0 to 4 alternate between -100 and +100 fF, frames 5 to 8 hold +100 fF.
VDCAP dcap 0 pwl(0 -1 6.645u -1 6.646u 1 7.645u 1 7.646u -1 8.645u -1 8.646u 1 9.645u 1
+ 9.646u -1 10.645u -1 10.646u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 15.4u
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
