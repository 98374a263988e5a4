.subckt sensor ROT STP STN DCAP VSS params: cstp=5p cstn=5p

* FIXED PART
C1 ROT STP 1p
C2 ROT STN 1p

* MOVING PART
* A 100 fF capacitor on each stator sees the sense voltage times the displacement (1 V on DCAP
* is +100 fF on the STP side and -100 fF on the STN side), so it passes d(dC V)/dt as a real
* capacitor does. F1 and F2 draw the same current from the rotor, so charge is conserved.
B1 movp VSS V = v(DCAP) * v(ROT, STP) + v(STP)
B2 movn VSS V = -v(DCAP) * v(ROT, STN) + v(STN)
V1 movp movp1 0
V2 movn movn1 0
C3 movp1 STP 100f
C4 movn1 STN 100f
F1 ROT VSS V1 1
F2 ROT VSS V2 1

* STATOR PARASITICS
C5 STP VSS {cstp}
C6 STN VSS {cstn}
.ends sensor
