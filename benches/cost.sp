ERIPS cost: the whole channel at rest, simulator counts after the wake-up and after four frames
.include fixture.sp

VDCAP dcap 0 0

.control
save v(outp) v(outn)
stop when time = 3.625u
tran 5n 7.625u 0 20n
rusage traniter accept rejected trantime
resume
rusage traniter accept rejected trantime
let frames = 4
print frames
.endc
.end
