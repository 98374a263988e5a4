ERIPS offset: -50, 0 and +50 fF through the whole channel, one mismatch sample a run
.include fixture.sp

* STAIRCASE
* Two frames a level; frame 0 is the power-on frame.
VDCAP dcap 0 pwl(0 -0.5 6.145u -0.5 6.146u 0 8.145u 0 8.146u 0.5)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 10.9u
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
