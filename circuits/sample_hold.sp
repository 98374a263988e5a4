.subckt sample_hold VDD VSS IB INP INN OUTP OUTN TRK TRKB

* CURRENT BIAS
XM1 IB IB VDD VDD sg13_hv_pmos w=12.8u l=1u ng=1 as=4.352p ad=4.352p ps=26.28u pd=26.28u  $ takes the 10 uA reference, one fifth of a follower's source

* TRACK SWITCHES
XM2 INP TRK holdp VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 3 kohm, 3 ns into 1 pF
XM3 INP TRKB holdp VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the NMOS width to balance injection
XM4 INN TRK holdn VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 INN TRKB holdn VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DUMMIES
* Half-size devices shorted on the hold side take back the channel charge that the switch releases.
XM6 holdp TRKB holdp VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 holdp TRK holdp VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 holdn TRKB holdn VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 holdn TRK holdn VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD CAPACITORS
XCH1 holdp VSS cap_cmim w=25.765u l=25.765u  $ 1 pF, kT/C of 64 uV and droop under 1 mV a frame
XCH2 holdn VSS cap_cmim w=25.765u l=25.765u

* FOLLOWERS
* The well is tied to the source, so the follower has no body effect and a gain near 0.97.
XM10 OUTP holdp VSS OUTP sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 0.1 V of overdrive at 50 uA
XM11 OUTN holdn VSS OUTN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XM12 OUTP IB VDD VDD sg13_hv_pmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  $ 50 uA at under 0.2 V of overdrive, headroom at ss_cold
XM13 OUTN IB VDD VDD sg13_hv_pmos w=64u l=1u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* WIRE LOADS
XCW1 OUTP VSS cparasitic c=80f  $ route to the output pins
XCW2 OUTN VSS cparasitic c=80f
.ends sample_hold
