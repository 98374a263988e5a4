ERIPS sine: one period of a 25 kHz full-scale displacement through the whole channel
.include fixture.sp

* DISPLACEMENT
* 40 frames make one period, after frame 0, which is discarded.
VDCAP dcap 0 sin(0 1 25k 2.125u)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap)
tran 5n 42.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap)
.endc
.end
