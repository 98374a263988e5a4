ERIPS self-test: TEST raised before reset release, sensor at rest
.include fixture.sp
.param testhigh=1

VDCAP dcap 0 0

.control
save v(clk) v(rst_n) v(test) v(outp) v(outn) v(dcap)
tran 5n 18.4u 0 20n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(test) v(outp) v(outn) v(dcap)
.endc
.end
