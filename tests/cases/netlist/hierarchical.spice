.subckt ota_core VDD VSS IB INP INN OUTP OUTN CMC BN
XMT tail IB VDD VDD sg13_hv_pmos w=24u l=1u ng=3
XMS tail cmgate VDD VDD sg13_hv_pmos w=24u l=1u ng=3
XMC1 cmgate CMC VSS VSS sg13_hv_nmos w=4u l=2u  $ tail steering
XMC2 cmgate cmgate VDD VDD sg13_hv_pmos w=8u l=1u
XMI1 firstp INP tail tail sg13_hv_pmos w=40u
+ l=0.5u ng=2
XMI2 firstn INN tail tail sg13_hv_pmos w=40u l=0.5u ng=2
XML1 firstp BN VSS VSS sg13_hv_nmos w=12u l=2u
XML2 firstn BN VSS VSS sg13_hv_nmos w=12u l=2u
XMD1 OUTP firstp VSS VSS sg13_hv_nmos w=80u l=1u
XMD2 OUTN firstn VSS VSS sg13_hv_nmos w=80u l=1u
XMX1 OUTP CMC VSS VSS sg13_hv_nmos w=4u l=2u
XMX2 OUTN CMC VSS VSS sg13_hv_nmos w=4u l=2u
XCC1 zero OUTP cap_cmim w=30u l=30u
XRZ1 firstp zero VSS rppd w=1u l=14u
.ends ota_core

.subckt ota_cmfb VDD VSS VCM BN OUTP OUTN CMC CM1 CM2
XCS1 CMC OUTP cap_cmim w=14u l=14u
XCS2 CMC OUTN cap_cmim w=14u l=14u
XMS1 refresh CM1 VCM VSS sg13_hv_nmos w=0.5u l=0.45u
XMS2 refresh CM2 CMC VSS sg13_hv_nmos w=0.5u l=0.45u
XMB BN BN VSS VSS sg13_hv_nmos w=4u l=2u
.ends ota_cmfb

.subckt ota VDD VSS IB INP INN OUTP OUTN VCM CM1 CM2
XCORE VDD VSS IB INP INN OUTP OUTN cmc bn ota_core
XCMFB VDD VSS VCM bn OUTP OUTN cmc CM1 CM2 ota_cmfb
.ends ota

.subckt integrator VDD VSS IB VCM STP STN XP XN RSO CM1 CM2
* STP is the non-inverting input
xota VDD VSS IB STP STN outp outn VCM CM1 CM2 ota
xnet STP STN outp outn XP XN RSO VCM VSS integrator_network
.ends integrator

.SUBCKT integrator_network stp stn OUTP OUTN xp xn rso vcm vss
XCI1 stp OUTN cap_cmim w=11.2u l=11.2u
XCI2 stn OUTP cap_cmim w=11.2u l=11.2u
XCH1 xp OUTN cap_cmim w=12.8u l=12.8u
XCH2 xn OUTP cap_cmim w=12.8u l=12.8u
XM3 OUTP rso OUTN vss sg13_hv_nmos w=2u l=0.45u
XM1 stp rso vcm vss sg13_hv_nmos w=2u l=0.45u
.ENDS integrator_network

.subckt preamp VDD VSS IB VCM XP XN OUTP OUTN CM1 CM2
xota VDD VSS IB sump sumn OUTP OUTN VCM CM1 CM2 ota
CIN1 XP sump 1p
CIN2 XN sumn 1p
.ends preamp
