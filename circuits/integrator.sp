.subckt integrator VDD VSS IB VCM STP STN REF TSTP TSTN XP XN RSI RSO RSOB XC CM1 CM1B CM2 CM2B
* STP is the non-inverting input, so its integrating capacitor closes on the negative output.
xota VDD VSS IB STP STN outp outn VCM CM1 CM1B CM2 CM2B ota
xnet VDD VSS VCM STP STN outp outn REF TSTP TSTN XP XN RSI RSO RSOB XC integrator_network
.ends integrator

.subckt integrator_network VDD VSS VCM STP STN outp outn REF TSTP TSTN XP XN RSI RSO RSOB XC

* INTEGRATING CAPACITORS
* 190 fF units in one common-centroid array with the test capacitors, top plates on the
* summing nodes.
XCI1_1 STP outn cap_cmim w=11.205u l=11.205u  $ eight units make 1.52 pF, which centres the typical gain on 5.93 mV/fF (transfer at tt on the extracted integrator gave 5.64 with 1.60 pF and 5.96 with 1.51 pF)
XCI1_2 STP outn cap_cmim w=11.205u l=11.205u
XCI1_3 STP outn cap_cmim w=11.205u l=11.205u
XCI1_4 STP outn cap_cmim w=11.205u l=11.205u
XCI1_5 STP outn cap_cmim w=11.205u l=11.205u
XCI1_6 STP outn cap_cmim w=11.205u l=11.205u
XCI1_7 STP outn cap_cmim w=11.205u l=11.205u
XCI1_8 STP outn cap_cmim w=11.205u l=11.205u
XCI2_1 STN outp cap_cmim w=11.205u l=11.205u  $ matched to XCI1
XCI2_2 STN outp cap_cmim w=11.205u l=11.205u
XCI2_3 STN outp cap_cmim w=11.205u l=11.205u
XCI2_4 STN outp cap_cmim w=11.205u l=11.205u
XCI2_5 STN outp cap_cmim w=11.205u l=11.205u
XCI2_6 STN outp cap_cmim w=11.205u l=11.205u
XCI2_7 STN outp cap_cmim w=11.205u l=11.205u
XCI2_8 STN outp cap_cmim w=11.205u l=11.205u

* REFERENCE AND TEST CAPACITORS
* The reference units share the storage array, the test units the integrating array.
XCR1_1 STP REF cap_cmim w=12.855u l=12.855u  $ four 250 fF units make 1 pF, which cancels the sensor's 1 pF common-mode charge
XCR1_2 STP REF cap_cmim w=12.855u l=12.855u
XCR1_3 STP REF cap_cmim w=12.855u l=12.855u
XCR1_4 STP REF cap_cmim w=12.855u l=12.855u
XCR2_1 STN REF cap_cmim w=12.855u l=12.855u  $ matched to XCR1
XCR2_2 STN REF cap_cmim w=12.855u l=12.855u
XCR2_3 STN REF cap_cmim w=12.855u l=12.855u
XCR2_4 STN REF cap_cmim w=12.855u l=12.855u
XCT1_1 STP TSTP cap_cmim w=5.56u l=5.56u  $ 47.3 fF and 2.7 fF of extracted wiring to its summing node make the 50 fF whose charge equals 50 fF of sensor change
XCT2_1 STN TSTN cap_cmim w=5.56u l=5.56u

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
* 250 fF units in one common-centroid array with the reference capacitors, top plates on X.
XCH1_1 XP outn cap_cmim w=12.855u l=12.855u  $ sixteen units make 4 pF, a = C_H / (C_H + Cin2 + Cx) = 0.78
XCH1_2 XP outn cap_cmim w=12.855u l=12.855u
XCH1_3 XP outn cap_cmim w=12.855u l=12.855u
XCH1_4 XP outn cap_cmim w=12.855u l=12.855u
XCH1_5 XP outn cap_cmim w=12.855u l=12.855u
XCH1_6 XP outn cap_cmim w=12.855u l=12.855u
XCH1_7 XP outn cap_cmim w=12.855u l=12.855u
XCH1_8 XP outn cap_cmim w=12.855u l=12.855u
XCH1_9 XP outn cap_cmim w=12.855u l=12.855u
XCH1_10 XP outn cap_cmim w=12.855u l=12.855u
XCH1_11 XP outn cap_cmim w=12.855u l=12.855u
XCH1_12 XP outn cap_cmim w=12.855u l=12.855u
XCH1_13 XP outn cap_cmim w=12.855u l=12.855u
XCH1_14 XP outn cap_cmim w=12.855u l=12.855u
XCH1_15 XP outn cap_cmim w=12.855u l=12.855u
XCH1_16 XP outn cap_cmim w=12.855u l=12.855u
XCH2_1 XN outp cap_cmim w=12.855u l=12.855u  $ matched to XCH1
XCH2_2 XN outp cap_cmim w=12.855u l=12.855u
XCH2_3 XN outp cap_cmim w=12.855u l=12.855u
XCH2_4 XN outp cap_cmim w=12.855u l=12.855u
XCH2_5 XN outp cap_cmim w=12.855u l=12.855u
XCH2_6 XN outp cap_cmim w=12.855u l=12.855u
XCH2_7 XN outp cap_cmim w=12.855u l=12.855u
XCH2_8 XN outp cap_cmim w=12.855u l=12.855u
XCH2_9 XN outp cap_cmim w=12.855u l=12.855u
XCH2_10 XN outp cap_cmim w=12.855u l=12.855u
XCH2_11 XN outp cap_cmim w=12.855u l=12.855u
XCH2_12 XN outp cap_cmim w=12.855u l=12.855u
XCH2_13 XN outp cap_cmim w=12.855u l=12.855u
XCH2_14 XN outp cap_cmim w=12.855u l=12.855u
XCH2_15 XN outp cap_cmim w=12.855u l=12.855u
XCH2_16 XN outp cap_cmim w=12.855u l=12.855u

* X CLAMP
XM5 XP XC VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 8 ns into 5 pF, small enough that its charge is a few mV
XM6 XN XC VCM VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends integrator_network
