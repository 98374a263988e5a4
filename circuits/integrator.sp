.subckt integrator VDD VSS IB VCM STP STN REF TSTP TSTN XP XN RSI RSO RSOB XC CM1 CM1B CM2 CM2B

* OTA
* STP is the non-inverting input, so its integrating capacitor closes on the negative output.
xota VDD VSS IB STP STN outp outn VCM CM1 CM1B CM2 CM2B ota

* INTEGRATING CAPACITORS
XCI1 outn STP cap_cmim w=32.605u l=32.605u  $ 1.60 pF, centres the typical gain on 5.93 mV/fF (run transfer at tt gave 6.20 with 1.53 pF)
XCI2 outp STN cap_cmim w=32.605u l=32.605u  $ matched to XCI1

* REFERENCE AND TEST CAPACITORS
XCR1 REF STP cap_cmim w=25.765u l=25.765u  $ 1 pF, cancels the sensor's 1 pF common-mode charge
XCR2 REF STN cap_cmim w=25.765u l=25.765u
XCT1 TSTP STP cap_cmim w=5.72u l=5.72u  $ 50 fF with the full step gives the charge of 50 fF of sensor change
XCT2 TSTN STN cap_cmim w=5.72u l=5.72u

* SUMMING-NODE RESET
* Only the summing nodes go to VCM. They are gates, so no DC current flows into the divider.
XM1 STP RSI VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.6 kohm, 11 ns into 7 pF of stator and sensor
XM2 STN RSI VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT RESET
* The outputs are shorted to each other, not to VCM, so an offset current of the second stage flows
* between the two sides and the CMFB keeps the common mode, not the bias divider.
XM3 outp RSO outn VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ carries the second stage's imbalance with under 0.1 V across it
XM4 outp RSOB outn VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ keeps the short low-ohmic at the upper end of the common mode

* CDS STORAGE
XCH1 outn XP cap_cmim w=51.585u l=51.585u  $ 4 pF, a = C_H / (C_H + Cin2 + Cx) = 0.78
XCH2 outp XN cap_cmim w=51.585u l=51.585u

* X CLAMP
XM5 XP XC VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 8 ns into 5 pF, small enough that its charge is a few mV
XM6 XN XC VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
XCW1 STP VSS cparasitic c=60f  $ route to the pad side of the summing nodes
XCW2 STN VSS cparasitic c=60f
XCW3 XP VSS cparasitic c=40f  $ C_H bottom plates to the preamp
XCW4 XN VSS cparasitic c=40f
XCW5 outp VSS cparasitic c=30f
XCW6 outn VSS cparasitic c=30f
.ends integrator
