ERIPS noise: the channel's sampling configurations, .noise estimates
.param vdd=3.3

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias

* SENSOR AT REST
* Plain capacitors, as the sensor does not follow the cmim corner. ROT is low and REF high, as in
* SN2. They stay there for SN1, where only the summing nodes' DC path sets the operating point.
VROT rot 0 0
VREF ref 0 1.5
VTST tst 0 0
C1 rot stp 1p
C2 rot stn 1p
C3 stp 0 5p
C4 stn 0 5p

* CHARGE INJECTION FOR THE GAIN
* 10 fF driven in antiphase stands for a sensor change without loading the summing nodes.
VACP acp 0 dc 0 ac 1
VACN acn 0 dc 0 ac 1 180
C5 acp stp 10f
C6 acn stn 10f

* SWITCH STATES
* SN2 to start with: resets, X clamp and auto-zero open, track closed. The control block turns
* the clamp, auto-zero and track sources over for SN1. Both CMFBs hold their refresh pair across
* the outputs in either phase.
VOFF off 0 0
VON on 0 {vdd}
VXC xc 0 0
VAZ az 0 0
VAZB azb 0 {vdd}
VTRK trk 0 {vdd}
VTRKB trkb 0 0
XINT vdd 0 ib_int vcm stp stn ref tst tst xp xn off off on xc off on on off integrator
XPRE vdd 0 ib_pre vcm xp xn pp pn az azb off on on off preamp
XSH vdd 0 ib_sh pp pn outp outn trk trkb sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

* DC PATHS
* Bench-only and noiseless: B sources through 1e9 H close each loop at DC alone, hold the
* floating X and hold nodes and stand in for the refreshed charge of the CMFB sense pairs. Above
* 1 kHz, where the estimate starts, they are open. The X and hold paths sit in parallel with the
* clamp and track switches at their own levels. R5 and R6 open the preamp's summing-node path
* in auto-zero, where the OTA sets those nodes.
BSP sp_dc 0 V = v(vcm) - 0.5*(v(xint.outp) - v(xint.outn))
BSN sn_dc 0 V = v(vcm) + 0.5*(v(xint.outp) - v(xint.outn))
L1 sp_dc stp 1e9
L2 sn_dc stn 1e9
L3 vcm xp 1e9
L4 vcm xn 1e9
BPP pp_dc 0 V = v(vcm) - 0.5*(v(pp) - v(pn))
BPN pn_dc 0 V = v(vcm) + 0.5*(v(pp) - v(pn))
R5 pp_dc pp_path 1 noisy=0
R6 pn_dc pn_path 1 noisy=0
L5 pp_path xpre.sump 1e9
L6 pn_path xpre.sumn 1e9
BCI ci_dc 0 V = 0.5*(v(xint.outp) + v(xint.outn)) - v(vcm) + v(xint.xota.bn)
BCP cp_dc 0 V = 0.5*(v(pp) + v(pn)) - v(vcm) + v(xpre.xota.bn)
L7 ci_dc xint.xota.cmc 1e9
L8 cp_dc xpre.xota.cmc 1e9
L9 pp xsh.holdp 1e9
L10 pn xsh.holdn 1e9

* STARTING POINT
* Each CMFB's DC path also holds an operating point with BN below ground and both outputs at
* VSS. With the extracted integrator at ss_hot the integrator's own noise bench reached it, and
* this bench did in the preamp once the integrator started right. Both OTAs' outputs start at VCM.
.nodeset v(xint.outp)={0.37*vdd} v(xint.outn)={0.37*vdd} v(pp)={0.37*vdd} v(pn)={0.37*vdd}

* ESTIMATE
* ngspice's devices are silent in a transient, so the noise is an estimate from .noise in each
* configuration whose noise a switch freezes, referred and combined by erips/post.py. A frozen
* sample holds the whole output noise power, and the switches' own noise across the small node
* capacitances reaches past 10 GHz, so the sweep runs to 1 THz. Fifty points a decade are enough,
* because the post integrates the CDS ripple exactly between them.
.control
* SN2: block gains and the sample frozen on the hold capacitors when the track switch opens
ac lin 1 10k 10k
let k_int = 1.5 * mag(v(xint.outp) - v(xint.outn)) / 10
let k_pre = mag(v(pp) - v(pn)) / mag(v(xint.outp) - v(xint.outn))
let hold = 250e-9
let preamp_gain = mag(v(pp) - v(pn)) / mag(v(xp) - v(xn))
set wr_singlescale
set wr_vecnames
wrdata gains.txt k_int k_pre hold preamp_gain
noise v(xsh.holdp, xsh.holdn) VACP dec 50 1k 1t
setplot previous
wrdata noise_hold.txt onoise_spectrum

* SN1: X clamp and auto-zero closed, track open
let supply = @vdd[dc]
alter vxc dc = supply
alter vaz dc = supply
alter vazb dc = 0
alter vtrk dc = 0
alter vtrkb dc = supply
alter r5 resistance = 1e15
alter r6 resistance = 1e15
op
if v(xc) < v(vdd) | v(az) < v(vdd) | v(trk) > 0 | abs(v(xpre.sump) - v(pn)) > 0.01
  echo error: the switches did not take their SN1 states
  quit 1
end

* The integrator's output, frozen with C_H when the clamp opens and sampled again by the
* auto-zero 2 ns later, and the preamp's summing nodes, frozen when the auto-zero opens.
noise v(xint.outp, xint.outn) VACP dec 50 1k 1t
setplot previous
wrdata noise_clamp.txt onoise_spectrum
noise v(xpre.sump, xpre.sumn) VACP dec 50 1k 1t
setplot previous
wrdata noise_az.txt onoise_spectrum
.endc
.end
