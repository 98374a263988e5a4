.subckt preamp VDD VSS IB VCM XP XN OUTP OUTN AZ AZB CM1 CM1B CM2 CM2B
xota VDD VSS IB sump sumn OUTP OUTN VCM CM1 CM1B CM2 CM2B ota
xnet VDD VSS XP XN sump sumn OUTP OUTN AZ AZB preamp_network
.ends preamp

.subckt preamp_network VDD VSS XP XN sump sumn OUTP OUTN AZ AZB

* INPUT CAPACITORS
* Four unit capacitors a side for Cin2 and one for Cf2, so the gain of 4 is a ratio of equal units.
XCIP1 XP sump cap_cmim w=12.855u l=12.855u  $ 0.25 pF unit
XCIP2 XP sump cap_cmim w=12.855u l=12.855u
XCIP3 XP sump cap_cmim w=12.855u l=12.855u
XCIP4 XP sump cap_cmim w=12.855u l=12.855u
XCIN1 XN sumn cap_cmim w=12.855u l=12.855u
XCIN2 XN sumn cap_cmim w=12.855u l=12.855u
XCIN3 XN sumn cap_cmim w=12.855u l=12.855u
XCIN4 XN sumn cap_cmim w=12.855u l=12.855u

* FEEDBACK CAPACITORS
XCF1 OUTN sump cap_cmim w=12.855u l=12.855u  $ one unit, gain Cin2 / Cf2 = 4
XCF2 OUTP sumn cap_cmim w=12.855u l=12.855u

* AUTO-ZERO
* Each input is shorted to the output that feeds it back, which also empties Cf2, so the
* OTA's offset is stored on Cin2 against the clamped X node.
XM1 sump AZ OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, its injection is stored with the offset
XM2 sump AZB OUTN VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the NMOS width to balance injection
XM3 sumn AZ OUTP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 sumn AZB OUTP VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCW1 sump VSS cparasitic c=20f
XCW2 sumn VSS cparasitic c=20f
XCW3 OUTP VSS cparasitic c=60f  $ OTA output wiring and the route to the track switches
XCW4 OUTN VSS cparasitic c=60f
.ends preamp_network
