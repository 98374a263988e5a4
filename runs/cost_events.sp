ERIPS cost by event: the cost bench with its accepted time points written out
.include ../benches/fixture.sp

VDCAP dcap 0 0

.control
save v(outp) v(outn)
stop when time = 3.625u
tran 5n 7.625u 0 20n
rusage traniter accept rejected trantime
resume
rusage traniter accept rejected trantime
set wr_singlescale
wrdata timepoints.txt v(outp)
.endc
.end
