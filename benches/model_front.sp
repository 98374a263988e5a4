ERIPS model front end: integrator and preamplifier frames from the switch driver, no sequencer
* The command (erips/model.py) puts the models, the cells and the stimulus ahead of this text. The
* stimulus drives the switch driver's logic inputs as the sequencer would, frame by frame, and moves
* the sensor between frames, nine frames in all.
.param tramp=1u

* SUPPLIES
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vddl})
VSENSE vsense_src 0 1.5
RSENSE vsense_src vsense 10
CSENSE vsense vsense_esr 100n
RESR vsense_esr 0 0.1

* LOGIC BUFFERS
* The kit buffers that the sequencer's outputs drive in the channel, fed through 50 ohm.
RRS rs_src rs_in 50
RSN2 sn2_src sn2_in 50
RSEN sense_src sense_in 50
RTEN test_src test_in 50
RPOL pol_src pol_in 50
RREF refresh_src refresh_in 50
XBRS rs rs_in vddl 0 sg13g2_buf_2
XBSN2 sn2 sn2_in vddl 0 sg13g2_buf_2
XBSENSE sense_en sense_in vddl 0 sg13g2_buf_2
XBTEST test_en test_in vddl 0 sg13g2_buf_2
XBPOL test_pol pol_in vddl 0 sg13g2_buf_2
XBREF refresh refresh_in vddl 0 sg13g2_buf_2

* SWITCH DRIVER
XDRV vdd 0 vddl vsense rs sn2 sense_en test_en test_pol refresh
+ rsi rsib rso rsob xc xcb az azb trk trkb cm1 cm1b cm2 cm2b rot ref tstp tstn switch_driver

* BIAS
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias

* INTEGRATOR INTO THE PREAMPLIFIER
* The sample-and-hold is the preamplifier's load, as in the channel.
XINT vdd 0 ib_int vcm stp stn ref tstp tstn xp xn rsi rso rsob xc cm1 cm1b cm2 cm2b integrator
XPRE vdd 0 ib_pre vcm xp xn pp pn az azb cm1 cm1b cm2 cm2b preamp
XSH vdd 0 ib_sh pp pn outp outn trk trkb sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

* WIRE LOADS
* As the channel has them.
XCW1 rsi 0 cparasitic c=40f
XCW2 rso 0 cparasitic c=40f
XCW3 rsob 0 cparasitic c=40f
XCW4 xc 0 cparasitic c=40f
XCW5 az 0 cparasitic c=40f
XCW6 azb 0 cparasitic c=40f
XCW7 trk 0 cparasitic c=40f
XCW8 trkb 0 cparasitic c=40f
XCW9 cm1 0 cparasitic c=60f
XCW10 cm1b 0 cparasitic c=60f
XCW11 cm2 0 cparasitic c=60f
XCW12 cm2b 0 cparasitic c=60f
XCW13 vcm 0 cparasitic c=80f
XCW14 ref 0 cparasitic c=40f
XCW15 tstp 0 cparasitic c=20f
XCW16 tstn 0 cparasitic c=20f

* SENSOR
XSENSOR rot stp stn dcap 0 sensor cstp=5p cstn=5p
.include sensor.sp

.control
save v(pp) v(pn) v(xp) v(xn) v(outp) v(outn) v(sn2) v(dcap)
tran 5n 10.63u 0 20n
rusage all
set wr_singlescale
set wr_vecnames
wrdata front.txt v(pp) v(pn) v(xp) v(xn) v(outp) v(outn) v(sn2) v(dcap)
.endc
.end
