ERIPS integrator noise: the integrator alone in its SN2 configuration, .noise estimate
.param vdd=3.3

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias
.include ../circuits/bias.sp
* The bias outputs of the other blocks sink into their diode loads, as in the channel.
XLOADPRE ib_pre ib_pre vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XLOADSH ib_sh ib_sh vdd vdd sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
* Resets and X clamp open. The CMFB holds its refresh pair across the outputs.
VOFF off 0 0
VON on 0 {vdd}
XINT vdd 0 ib_int vcm stp stn ref tst tst xp xn off off on off off on on off integrator

* NEXT STAGE
* The preamp's Cin2 (four 250 fF units a side) ends on its summing node, an AC ground while it
* amplifies. 40 fF a side stands for the route from X to the preamp.
XCIP1 xp 0 cap_cmim w=12.855u l=12.855u
XCIP2 xp 0 cap_cmim w=12.855u l=12.855u
XCIP3 xp 0 cap_cmim w=12.855u l=12.855u
XCIP4 xp 0 cap_cmim w=12.855u l=12.855u
XCIN1 xn 0 cap_cmim w=12.855u l=12.855u
XCIN2 xn 0 cap_cmim w=12.855u l=12.855u
XCIN3 xn 0 cap_cmim w=12.855u l=12.855u
XCIN4 xn 0 cap_cmim w=12.855u l=12.855u
CXP xp 0 40f
CXN xn 0 40f

* DC PATHS
* Bench-only and noiseless: B sources through 1e9 H close the loop at DC alone, hold the floating
* X nodes at VCM and stand in for the refreshed charge of the CMFB sense pair. Above 1 kHz, where
* the estimate starts, they are open.
BSP sp_dc 0 V = v(vcm) - 0.5*(v(xint.outp) - v(xint.outn))
BSN sn_dc 0 V = v(vcm) + 0.5*(v(xint.outp) - v(xint.outn))
L1 sp_dc stp 1e9
L2 sn_dc stn 1e9
L3 vcm xp 1e9
L4 vcm xn 1e9
BCI ci_dc 0 V = 0.5*(v(xint.outp) + v(xint.outn)) - v(vcm) + v(xint.xota.bn)
L5 ci_dc xint.xota.cmc 1e9

* STARTING POINT
* The CMFB's DC path also holds an operating point with BN below ground and both integrator
* outputs at VSS, which the extracted integrator reached at ss_hot. The outputs start at VCM.
.nodeset v(xint.outp)={0.37*vdd} v(xint.outn)={0.37*vdd}

* ESTIMATE
* The X nodes are clamped at the end of SN1 and read at the end of SN2, 250 ns later, so the
* output psd is weighted by 4 sin^2(pi f hold), sampled at 1 MHz, folded into 0 to 500 kHz and
* taken over 25 kHz. k is the gain at X in V per fF of sensor change (1.5 V step, 10 fF at 1 V).
.control
ac lin 1 10k 10k
let k = 1.5 * mag(v(xp) - v(xn)) / 10
print k
noise v(xp, xn) VACP dec 200 1k 10g
setplot previous
let hold = 250e-9
let band = 25e3
let nyquist = 0.5e6
let f = real(frequency)
let weighted = onoise_spectrum^2 * 4 * sin(pi * f * hold)^2
let variance = integ(weighted)
let noise = sqrt(variance[length(f) - 1] * band / nyquist) / ac1.k
print noise
.endc
.end
