ERIPS noise: integrator and preamp in their SN2 configuration, .noise estimate
.param vdd=3.3

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias

* SENSOR AT REST
* Plain capacitors, as the sensor does not follow the cmim corner. ROT is low and REF high, as in SN2.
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

* SN2 SWITCH STATES
* Resets, X clamp and auto-zero open, track closed. The CMFB holds its refresh pair across the outputs.
VOFF off 0 0
VON on 0 {vdd}
XINT vdd 0 ib_int vcm stp stn ref tst tst xp xn off off on off off on on off integrator
XPRE vdd 0 ib_pre vcm xp xn pp pn off on off on on off preamp
XSH vdd 0 ib_sh pp pn outp outn on off sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

* DC PATHS
* Bench-only and noiseless: B sources through 1e9 H close each loop at DC alone, hold the
* floating X nodes at VCM and stand in for the refreshed charge of the CMFB sense pairs. Above
* 1 kHz, where the estimate starts, they are open.
BSP sp_dc 0 V = v(vcm) - 0.5*(v(xint.outp) - v(xint.outn))
BSN sn_dc 0 V = v(vcm) + 0.5*(v(xint.outp) - v(xint.outn))
L1 sp_dc stp 1e9
L2 sn_dc stn 1e9
L3 vcm xp 1e9
L4 vcm xn 1e9
BPP pp_dc 0 V = v(vcm) - 0.5*(v(pp) - v(pn))
BPN pn_dc 0 V = v(vcm) + 0.5*(v(pp) - v(pn))
L5 pp_dc xpre.sump 1e9
L6 pn_dc xpre.sumn 1e9
BCI ci_dc 0 V = 0.5*(v(xint.outp) + v(xint.outn)) - v(vcm) + v(xint.xota.bn)
BCP cp_dc 0 V = 0.5*(v(pp) + v(pn)) - v(vcm) + v(xpre.xota.bn)
L7 ci_dc xint.xota.cmc 1e9
L8 cp_dc xpre.xota.cmc 1e9

* STARTING POINT
* Each CMFB's DC path also holds an operating point with BN below ground and both outputs at
* VSS. With the extracted integrator at ss_hot the integrator's own noise bench reached it, and
* this bench did in the preamp once the integrator started right. Both OTAs' outputs start at VCM.
.nodeset v(xint.outp)={0.37*vdd} v(xint.outn)={0.37*vdd} v(pp)={0.37*vdd} v(pn)={0.37*vdd}

.control
ac lin 1 10k 10k
let k_int = 1.5 * mag(v(xint.outp) - v(xint.outn)) / 10
let k_pre = mag(v(pp) - v(pn)) / mag(v(xint.outp) - v(xint.outn))
let hold = 250e-9
let preamp_gain = mag(v(pp) - v(pn)) / mag(v(xp) - v(xn))
set wr_singlescale
set wr_vecnames
wrdata gains.txt k_int k_pre hold preamp_gain
noise v(xint.outp, xint.outn) VACP dec 200 1k 10g
setplot previous
wrdata noise_int.txt onoise_spectrum
noise v(pp, pn) VACP dec 200 1k 10g
setplot previous
wrdata noise_pre.txt onoise_spectrum
.endc
.end
