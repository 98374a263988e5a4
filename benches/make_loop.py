"""Writes benches/loop.sp. Each case is its own copy of the OTA with its loads."""
CMIM = {"cint": "w=31.9u l=31.9u", "ch": "w=51.6u l=51.6u", "c1p": "w=25.8u l=25.8u",
        "ctest": "w=5.75u l=5.75u", "c300f": "w=14.1u l=14.1u", "c500f": "w=18.2u l=18.2u",
        "c100f": "w=8.1u l=8.1u", "cf2": "w=12.85u l=12.85u", "c1p7": "w=33.6u l=33.6u"}
PMOS_LOAD = "sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
CASES = [  # name, title, kind, sensor
    ("int_sn1_nosensor", "INTEGRATOR SN1 WITHOUT THE SENSOR", "sn1", False),
    ("int_sn1_sensor", "INTEGRATOR SN1 WITH THE SENSOR", "sn1", True),
    ("int_sn2_nosensor", "INTEGRATOR SN2 WITHOUT THE SENSOR", "sn2", False),
    ("int_sn2_sensor", "INTEGRATOR SN2 WITH THE SENSOR", "sn2", True),
    ("pre_amplify", "PREAMP AMPLIFYING", "amp", False),
    ("pre_autozero", "PREAMP AUTO-ZERO", "az", False),
]
SHORT = {"int_sn1_nosensor": "a", "int_sn1_sensor": "b", "int_sn2_nosensor": "c",
         "int_sn2_sensor": "d", "pre_amplify": "e", "pre_autozero": "f"}
IB = ["ib1", "ib2", "ib3", "ib4", "ib5", "ib6", "ib7"]
L = []
w = L.append
w("integrator and preamplifier loop gains, differential and common mode")
w(".param vdd=3.3")
w(".param dm_v=0 dm_i=0 cm_v=0 cm_i=0 refresh=0")
w("")
w("* SUPPLY AND BIAS")
w("VDD vdd 0 {vdd}")
w("XBIAS1 vdd 0 vcm ib1 ib2 ib3 bias")
w("XBIAS2 vdd 0 vcm_spare1 ib4 ib5 ib6 bias")
w("XBIAS3 vdd 0 vcm_spare2 ib7 ib_spare1 ib_spare2 bias")
w(f"XSPARE1 ib_spare1 ib_spare1 vdd vdd {PMOS_LOAD}")
w(f"XSPARE2 ib_spare2 ib_spare2 vdd vdd {PMOS_LOAD}")
w(".nodeset v(xbias1.nbias)=0.8 v(xbias1.pbias)={vdd-1.1} v(xbias2.nbias)=0.8 v(xbias2.pbias)={vdd-1.1}")
w(".nodeset v(xbias3.nbias)=0.8 v(xbias3.pbias)={vdd-1.1}")
w("")
w("* LOOP BREAKS")
w("* Each loop is cut at one point and driven there twice, by a series voltage and by a shunt")
w("* current, and the return ratio is formed from both runs, so the loading at the cut drops out.")
w("* The differential loop is cut at both OTA inputs in antiphase, the common-mode loop at the")
w("* CMFB control node between the capacitors and the core.")
w("")
w("* DC PATHS")
w("* Bench-only. B sources through 1e9 H close the differential loop at DC alone and keep the")
w("* input common mode at VCM. A B source through 1 GOhm stands in for the refreshed charge of")
w("* the CMFB sense capacitors. Floating X nodes get 1e9 H to VCM. A plain unity-gain short would")
w("* let the operating point latch with both inputs at VDD, so the auto-zero short goes through 1 F.")
w("")
w("* CMFB CLOCKS")
w("* Held still for the small-signal runs. With refresh=0 the refresh pair sits across the outputs")
w("* (CM2 closed), with refresh=1 it hangs between VCM and the bias level (CM1 closed). Every")
w("* margin is the lower of the two.")
w("VCM1 cm1 0 {vdd*refresh}")
w("VCM1B cm1b 0 {vdd*(1-refresh)}")
w("VCM2 cm2 0 {vdd*(1-refresh)}")
w("VCM2B cm2b 0 {vdd*refresh}")
for k, (name, title, kind, sensor) in enumerate(CASES):
    s = SHORT[name]
    n = lambda x: f"{s}_{x}"
    w("")
    w(f"* {title}")
    w(f"XOTA_{s.upper()} vdd 0 {IB[k]} {n('inp')} {n('inn')} {n('outp')} {n('outn')} {n('cm_gate')} {n('bn')} ota_core")
    w(f"XCMFB_{s.upper()} vdd 0 vcm {n('bn')} {n('outp')} {n('outn')} {n('cm_net')} cm1 cm1b cm2 cm2b ota_cmfb")
    # return nodes of the differential loop
    yp, yn = n("sump"), n("sumn")
    w(f"VINJ_{s.upper()}P {n('breakp')} {yp} dc 0 ac {{dm_v}}")
    w(f"VMX_{s.upper()}P {n('breakp')} {n('inp')} 0")
    w(f"IINJ_{s.upper()}P 0 {n('breakp')} dc 0 ac {{dm_i}}")
    w(f"VINJ_{s.upper()}N {n('breakn')} {yn} dc 0 ac {{dm_v}} 180")
    w(f"VMX_{s.upper()}N {n('breakn')} {n('inn')} 0")
    w(f"IINJ_{s.upper()}N 0 {n('breakn')} dc 0 ac {{dm_i}} 180")
    w(f"VINJ_{s.upper()}C {n('breakc')} {n('cm_net')} dc 0 ac {{cm_v}}")
    w(f"VMX_{s.upper()}C {n('breakc')} {n('cm_gate')} 0")
    w(f"IINJ_{s.upper()}C 0 {n('breakc')} dc 0 ac {{cm_i}}")
    w(f"BCM_{s.upper()} {n('cm_dc')} 0 V = 0.5*(v({n('outp')})+v({n('outn')})) - v(vcm) + v({n('bn')})")
    w(f"RCM_{s.upper()} {n('cm_dc')} {n('cm_net')} 1e9")
    if True:
        w(f"BDC_{s.upper()}P {n('dcp')} 0 V = v(vcm) - 0.5*(v({n('outp')})-v({n('outn')}))")
        w(f"BDC_{s.upper()}N {n('dcn')} 0 V = v(vcm) + 0.5*(v({n('outp')})-v({n('outn')}))")
        w(f"LDC_{s.upper()}P {n('dcp')} {n('sump')} 1e9")
        w(f"LDC_{s.upper()}N {n('dcn')} {n('sumn')} 1e9")
    i = 0
    def cap(a, b, key):
        global i
    caps = []
    if kind in ("sn1", "sn2"):
        for side, other in (("p", "n"), ("n", "p")):
            caps += [(f"sum{side}", f"out{other}", "cint"), (f"sum{side}", "0", "c1p"),
                     (f"sum{side}", "0", "ctest"), (f"sum{side}", "0", "c300f"),
                     (f"out{side}", f"x{side}", "ch"), (f"out{side}", "0", "c500f")]
            if kind == "sn2":
                caps += [(f"x{side}", "0", "c1p"), (f"x{side}", "0", "c100f")]
    if kind == "amp":
        for side, other in (("p", "n"), ("n", "p")):
            caps += [(f"x{side}", f"sum{side}", "c1p"), (f"x{side}", "0", "ch"), (f"x{side}", "0", "c100f"),
                     (f"sum{side}", f"out{other}", "cf2"), (f"sum{side}", "0", "c100f"),
                     (f"out{side}", "0", "c300f"), (f"held{side}", "0", "c1p")]
    if kind == "az":
        for side in ("p", "n"):
            caps += [(f"out{side}", "0", "c1p7")]
    for j, (a, b, key) in enumerate(caps):
        na = n(a) if a != "0" else "0"
        nb = n(b) if b != "0" else "0"
        if b == "0":
            nb = "0"
        w(f"XC{s.upper()}{j+1} {na} {nb} cap_cmim {CMIM[key]}")
    if kind == "sn1":
        w(f"* X clamped to VCM, by an ideal short: the clamp's own resistance would only lighten the load")
        w(f"VXP_{s.upper()} {n('xp')} vcm 0")
        w(f"VXN_{s.upper()} {n('xn')} vcm 0")
    if kind in ("sn2", "amp"):
        w(f"* X floating")
        w(f"LX_{s.upper()}P {n('xp')} vcm 1e9")
        w(f"LX_{s.upper()}N {n('xn')} vcm 1e9")
    if kind == "amp":
        w("* track switches into the hold capacitors")
        w(f"XTP_{s.upper()}1 {n('outp')} vdd {n('heldp')} 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        w(f"XTP_{s.upper()}2 {n('outp')} 0 {n('heldp')} vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
        w(f"XTN_{s.upper()}1 {n('outn')} vdd {n('heldn')} 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        w(f"XTN_{s.upper()}2 {n('outn')} 0 {n('heldn')} vdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    if sensor:
        w("* sensor and stator parasitic, off chip, so plain capacitors that keep their value at every corner")
        for side in ("p", "n"):
            w(f"CSENSE_{s.upper()}{side.upper()} {n('sum'+side)} 0 1p")
            w(f"CSTATOR_{s.upper()}{side.upper()} {n('sum'+side)} 0 5p")
    if kind == "az":
        w(f"CAZ_{s.upper()}P {n('sump')} {n('outn')} 1")
        w(f"CAZ_{s.upper()}N {n('sumn')} {n('outp')} 1")
print("\n".join(L))
L2 = []
w = L2.append
w("")
w("* OPEN LOOP")
w("* The whole ota, its CMFB node reached as an inner net for the bench-only DC path")
w("XOTA_G vdd 0 ib7 g_inp g_inn g_outp g_outn vcm cm1 cm1b cm2 cm2b ota")
w("BCM_G g_cm_dc 0 V = 0.5*(v(g_outp)+v(g_outn)) - v(vcm) + v(xota_g.bn)")
w("RCM_G g_cm_dc xota_g.cmc 1e9")
w("BDC_GP g_dcp 0 V = v(vcm) - 0.5*(v(g_outp)-v(g_outn))")
w("BDC_GN g_dcn 0 V = v(vcm) + 0.5*(v(g_outp)-v(g_outn))")
w("LDC_GP g_dcp g_inp 1e9")
w("LDC_GN g_dcn g_inn 1e9")
w("CAC_GP g_inp g_drivep 1")
w("CAC_GN g_inn g_driven 1")
w("VAC_GP g_drivep 0 dc 0 ac 0.5")
w("VAC_GN g_driven 0 dc 0 ac 0.5 180")
w("XCG1 g_outp vcm cap_cmim w=51.6u l=51.6u")
w("XCG2 g_outn vcm cap_cmim w=51.6u l=51.6u")
w("XCG3 g_outp 0 cap_cmim w=18.2u l=18.2u")
w("XCG4 g_outn 0 cap_cmim w=18.2u l=18.2u")
w("")
w(".control")
w("set num_threads=1")
w("")
w("* RUNS")
w("* ac1 to ac4 with CM2 closed, ac5 to ac8 with CM1 closed: differential voltage and current")
w("* injection, then common-mode voltage and current injection")
prev = None
for refresh in (0, 1):
    if refresh:
        w("alterparam refresh=1")
    for par in ("dm_v", "dm_i", "cm_v", "cm_i"):
        if prev:
            w(f"alterparam {prev}=0")
        w(f"alterparam {par}=1")
        w("reset")
        w("ac dec 40 1 1g")
        prev = par
w("")
w("* LOOP GAINS")
w("let ag = ac1.v(g_outp) - ac1.v(g_outn)")
for name, title, kind, sensor in CASES:
    s = SHORT[name]
    yp = f"{s}_sump"
    for state, base in (("r0", 0), ("r1", 4)):
        p = [f"ac{base+i}" for i in (1, 2, 3, 4)]
        w(f"let tv = -{p[0]}.v({yp})/{p[0]}.v({s}_breakp)")
        w(f"let ti = {p[1]}.i(vinj_{s}p)/{p[1]}.i(vmx_{s}p)")
        w(f"let t_{s}_dm_{state} = (tv*ti - 1)/(tv + ti + 2)")
        w(f"let tv = -{p[2]}.v({s}_cm_net)/{p[2]}.v({s}_breakc)")
        w(f"let ti = {p[3]}.i(vinj_{s}c)/{p[3]}.i(vmx_{s}c)")
        w(f"let t_{s}_cm_{state} = (tv*ti - 1)/(tv + ti + 2)")
w("")
w("* MARGINS")
for name, title, kind, sensor in CASES:
    s = SHORT[name]
    for loop in ("dm", "cm"):
        for state, clock in (("r0", "cm2"), ("r1", "cm1")):
            v = f"t_{s}_{loop}_{state}"
            tag = f"{name}_{loop}_{clock}"
            w(f"let mag_t = mag({v})")
            w(f"let phase_t = 180/pi*cph({v})")
            w(f"meas ac unity_hz_{tag} when mag_t=1 fall=1")
            w(f"meas ac phase_{tag} find phase_t when mag_t=1 fall=1")
            w(f"let phase_{tag} = phase_{tag} - 360*floor((phase_{tag} + 180)/360)")
        suffix = "" if loop == "dm" else "_cm"
        w(f"let pm_{name}{suffix} = 180 + min(phase_{name}_{loop}_cm2, phase_{name}_{loop}_cm1)")
w("let pm_integrator = min(min(pm_int_sn1_nosensor, pm_int_sn1_sensor), min(pm_int_sn2_nosensor, pm_int_sn2_sensor))")
w("let pm_integrator_cm = min(min(pm_int_sn1_nosensor_cm, pm_int_sn1_sensor_cm), min(pm_int_sn2_nosensor_cm, pm_int_sn2_sensor_cm))")
w("let pm_preamp = min(pm_pre_amplify, pm_pre_autozero)")
w("let pm_preamp_cm = min(pm_pre_amplify_cm, pm_pre_autozero_cm)")
w("")
w("* OTA")
w("let mag_a = mag(ag)")
w("meas ac gain_low find mag_a at=1")
w("meas ac gain_1meg find mag_a at=1e6")
w("let dc_gain_db = 20*log10(gain_low)")
w("let gbw_mhz = gain_1meg")
for name, title, kind, sensor in CASES:
    w(f"print pm_{name}")
for name, title, kind, sensor in CASES:
    w(f"print pm_{name}_cm")
w("print pm_integrator pm_integrator_cm pm_preamp pm_preamp_cm gbw_mhz dc_gain_db")
w(".endc")
w(".end")
print("\n".join(L2))
