ERIPS power: the whole channel at half scale, averaged over two frames after one warm-up frame
.include fixture.sp

VDCAP dcap 0 0.5

.control
save v(vdd) v(vddl) i(VDD) i(VDDL) i(VSENSE) @resr[i]
tran 5n 4.125u 0 20n
let supply = -v(vdd)*i(VDD) - v(vddl)*i(VDDL)
meas tran supply_w avg supply from=2.125u to=4.125u
let power = supply_w*1000
print power

* VSENSE CURRENT
* The chip's own draw, from the source and the decoupling capacitor together, because the
* capacitor recharges through 10 ohm with a time constant of 1 us.
let vsense_chip = -i(VSENSE) - @resr[i]
meas tran vsense_a avg vsense_chip from=2.125u to=4.125u
let vsense_current = vsense_a*1e6
print vsense_current
.endc
.end
