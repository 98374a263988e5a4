ERIPS sample-and-hold headroom: input swept 0.35 V each way about VCM, track switch closed
.param vdd=3.3

VDD vdd 0 {vdd}
IB ib 0 10u
VTRK trk 0 {vdd}
VTRKB trkb 0 0
VIN vin 0 0
EINP inp vcm_node vin 0 1
EINN inn vcm_node vin 0 -1
VCM vcm_node 0 {0.37*vdd}
XDUT vdd 0 ib inp inn outp outn trk trkb sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

.control
save v(outp) v(outn) v(inp) v(inn) v(vdd) v(ib) @n.xdut.xm12.nsg13_hv_pmos[vdss] @n.xdut.xm13.nsg13_hv_pmos[vdss]
+ @n.xdut.xm12.nsg13_hv_pmos[vth] @n.xdut.xm10.nsg13_hv_pmos[vth]
dc VIN -0.35 0.35 0.01
let marginp = v(vdd) - v(outp) - @n.xdut.xm12.nsg13_hv_pmos[vdss]
let marginn = v(vdd) - v(outn) - @n.xdut.xm13.nsg13_hv_pmos[vdss]
let lowp = vecmin(marginp)
let lown = vecmin(marginn)
let headroom = (lowp + lown)/2 - abs(lowp - lown)/2
let slope = deriv(v(outp) - v(outn)) / 2
let follower_gain = slope[35]
let out_top = vecmax(v(outp))
let source_overdrive = v(vdd)[35] - v(ib)[35] - @n.xdut.xm12.nsg13_hv_pmos[vth][35]
let follower_overdrive = v(outp)[35] - v(inp)[35] - @n.xdut.xm10.nsg13_hv_pmos[vth][35]
print headroom follower_gain out_top source_overdrive follower_overdrive
.endc
.end
