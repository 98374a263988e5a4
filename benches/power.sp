ERIPS power: ten frames of the whole channel at half scale
.include fixture.sp

VDCAP dcap 0 0.5

.control
save v(vdd) v(vddl) i(VDD) i(VDDL)
tran 5n 11.7u 0 20n
let supply = -v(vdd)*i(VDD) - v(vddl)*i(VDDL)
meas tran supply_w avg supply from=3.625u to=11.625u
let power = supply_w*1000
print power
.endc
.end
