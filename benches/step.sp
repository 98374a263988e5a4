ERIPS step: power-up, reset, then full-scale steps through the whole channel
.include fixture.sp

* START-UP TIME
* RST_N is held 1.6 us after the supplies are up, as the datasheet asks when the first frame is
* used. With 0.6 us the first frame at ss_hot still saw the common-mode loops settling.
.param tramp=1u trst=2.6u t0=2.625u

* DISPLACEMENT
* Frames 0 to 3 alternate between +100 and -100 fF, frames 4 to 6 hold +100 fF.
VDCAP dcap 0 pwl(0 1 3.645u 1 3.646u -1 4.645u -1 4.646u 1 5.645u 1 5.646u -1 6.645u -1
+ 6.646u 1)

.control
save v(clk) v(rst_n) v(outp) v(outn) v(dcap) v(xchip.vcm)
tran 5n 9.9u 0 20n

* VCM WHEN THE X CLAMP OPENS
* Highest less lowest over the seven frames of the figure, 10 ns before each SN2 begins.
define lesser(x, y) ((x) + (y) - abs((x) - (y)))/2
define greater(x, y) ((x) + (y) + abs((x) - (y)))/2
let vcm_high = 0
let vcm_low = 10
foreach frame 0 1 2 3 4 5 6
  let clamp_open = 2.625e-6 + (4*$frame + 3)*250e-9 - 10e-9
  meas tran vcm_at find v(xchip.vcm) at=$&clamp_open
  let vcm_high = greater(vcm_high, vcm_at)
  let vcm_low = lesser(vcm_low, vcm_at)
end
let vcm_drift = 1000*(vcm_high - vcm_low)
let vcm_level = vcm_low
print vcm_drift vcm_level

set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(rst_n) v(outp) v(outn) v(dcap) v(xchip.vcm)
.endc
.end
