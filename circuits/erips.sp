.subckt erips VDD VSS VDDL VSENSE CLK RST_N TEST ROT STP STN OUTP OUTN

* SEQUENCER
xseq CLK RST_N TEST rs sn2 sense_en test_en test_pol refresh VDDL VSS sequencer

* SWITCH DRIVER
xdrv VDD VSS VDDL VSENSE rs sn2 sense_en test_en test_pol refresh
+ rsi rsib rso rsob xc xcb az azb trk trkb cm1 cm1b cm2 cm2b ROT ref tstp tstn switch_driver

* BIAS
xbias VDD VSS vcm ib_int ib_pre ib_sh bias

* SIGNAL PATH
xint VDD VSS ib_int vcm STP STN ref tstp tstn xp xn rsi rso rsob xc cm1 cm1b cm2 cm2b integrator
xpre VDD VSS ib_pre vcm xp xn pp pn az azb cm1 cm1b cm2 cm2b preamp
xsh VDD VSS ib_sh pp pn OUTP OUTN trk trkb sample_hold

* WIRE LOADS
* Control lines run the length of the array, about 400 um of Metal2 each.
XCW1 rsi VSS cparasitic c=40f
XCW2 rso VSS cparasitic c=40f
XCW3 rsob VSS cparasitic c=40f
XCW4 xc VSS cparasitic c=40f
XCW5 az VSS cparasitic c=40f
XCW6 azb VSS cparasitic c=40f
XCW7 trk VSS cparasitic c=40f
XCW8 trkb VSS cparasitic c=40f
XCW9 cm1 VSS cparasitic c=60f
XCW10 cm1b VSS cparasitic c=60f
XCW11 cm2 VSS cparasitic c=60f
XCW12 cm2b VSS cparasitic c=60f
XCW13 vcm VSS cparasitic c=80f
XCW14 ref VSS cparasitic c=40f
XCW15 tstp VSS cparasitic c=20f
XCW16 tstn VSS cparasitic c=20f
.ends erips


.include sequencer.sp
