ERIPS power: the whole channel at half scale, averaged over two frames after one warm-up frame
.include fixture.sp

VDCAP dcap 0 0.5

.control
save v(vdd) v(vddl) i(VDD) i(VDDL)
tran 5n 4.0u 0 20n
let supply = -v(vdd)*i(VDD) - v(vddl)*i(VDDL)
meas tran supply_w avg supply from=2.0u to=4.0u
let power = supply_w*1000
print power
.endc
.end
