ERIPS cost: the whole channel at rest, simulator counts at the first measured frame and after four more
.include fixture.sp

VDCAP dcap 0 0

.control
save v(outp) v(outn)
stop when time = 2.125u
tran 5n 6.125u 0 20n
rusage traniter accept rejected trantime
resume
rusage traniter accept rejected trantime
let frames = 4
print frames
.endc
.end
