.subckt switch_driver VDD VSS VDDL VSENSE RS SN2 SENSE_EN TEST_EN TEST_POL REFRESH RSI RSIB RSO RSOB XC XCB AZ AZB TRK TRKB CM1 CM1B CM2 CM2B ROT REF TSTP TSTN

* LEVEL SHIFTERS
XLRS RS rs_h rsb_h VDDL VDD VSS driver_shifter
XLSN2 SN2 sn2_h sn2b_h VDDL VDD VSS driver_shifter
XLSEN SENSE_EN sense_h sense_hb VDDL VDD VSS driver_shifter
XLTEN TEST_EN test_h test_hb VDDL VDD VSS driver_shifter
XLPOL TEST_POL pol_h pol_hb VDDL VDD VSS driver_shifter
XLREF REFRESH refresh_h refreshb_h VDDL VDD VSS driver_shifter

* MODE LATCHES
* The modes change at the same clock edge that ends SN2. They are latched while RSI is closed, so a
* mode change never races the end of SN2 and reaches the drives only with the summing nodes in reset.
XMSEN sense_h RSI RSIB sense senseb VDD VSS driver_latch
XMTEN test_h RSI RSIB test testb VDD VSS driver_latch
XMPOL pol_h RSI RSIB pol polb VDD VSS driver_latch
XCWSEN sense VSS cparasitic c=15f
XCWTEN test VSS cparasitic c=15f
XCWPOL pol VSS cparasitic c=15f
XCWPOLB polb VSS cparasitic c=15f

* CMFB CLOCKS
* CM2 puts the refresh pair across the outputs while REFRESH is high, in the second half of tick
* 0. CM1 holds it between VCM and the bias level everywhere else, so no CMFB edge falls inside a
* phase change, SN1 or SN2.
XNCM1 refresh_h cm2_delayed cm1_in VDD VSS driver_nor2
XNCM2 refreshb_h cm1_delayed cm2_in VDD VSS driver_nor2
XOCM1 cm1_in CM1 CM1B VDD VSS driver_output wn=2u wp=4u $ eight switch gates, two OTAs
XOCM2 cm2_in CM2 CM2B VDD VSS driver_output wn=2u wp=4u $ eight switch gates, two OTAs
XDCM1 CM1 cm1_delayed VDD VSS driver_delay rl=50u $ 2 ns of dead time at ff, -40 C with margin
XDCM2 CM2 cm2_delayed VDD VSS driver_delay rl=50u $ 2 ns of dead time at ff, -40 C with margin

* PHASE CHAIN
* Each gate is taken back through a delay line and releases the next switch, so the order of the
* edges holds at every corner.
XNXC sn2_h step_delayed xc_in VDD VSS driver_nor2
XOXC xc_in XC XCB VDD VSS driver_output
XDXC XC xc_delayed VDD VSS driver_delay rl=50u $ 2 ns a gap at ff, -40 C with margin

XNAZ XC xc_delayed az_n VDD VSS driver_nor2
XIAZ az_n az_in VDD VSS driver_inv
XOAZ az_in AZ AZB VDD VSS driver_output
XDAZ AZ az_delayed VDD VSS driver_delay rl=50u $ 2 ns a gap at ff, -40 C with margin

XNTRK sn2b_h az_delayed trk_in VDD VSS driver_nor2
XOTRK trk_in TRK TRKB VDD VSS driver_output
XDTRK TRK trk_delayed VDD VSS driver_delay rl=25u $ shorter, the dead time of the drives adds to this gap

XNST1 sn2_h trk_delayed step_hold VDD VSS driver_nor2
XNST2 az_delayed step_hold step VDD VSS driver_nor2

XNRSI rs_h xc_delayed rsi_n VDD VSS driver_nand2
XIRSI rsi_n rsi_in VDD VSS driver_inv
XORSI rsi_in RSI RSIB VDD VSS driver_output
XDRSI RSI rsi_delayed VDD VSS driver_delay rl=50u $ 2 ns a gap at ff, -40 C with margin

XNRSO RSI rsi_delayed rso_n VDD VSS driver_nor2
XIRSO rso_n rso_in VDD VSS driver_inv
XORSO rso_in RSO RSOB VDD VSS driver_output

* STEP BREAK AND MAKE
* On either edge step_or moves first and opens the switches that are on. step_and follows and
* closes the new ones.
XDLATE step step_late VDD VSS driver_delay rl=6u $ at least 1 ns of dead time for the drives at ff, -40 C
XNOR step step_late step_nor VDD VSS driver_nor2
XIOR step_nor step_or VDD VSS driver_inv wn=1u wp=2u $ fans out to six gates and the delay line
XNAND step step_late step_nand VDD VSS driver_nand2
XIAND step_nand step_and VDD VSS driver_inv wn=1u wp=2u $ fans out to four gates
XCWOR step_or VSS cparasitic c=20f
XCWAND step_and VSS cparasitic c=20f
XCWNOR step_nor VSS cparasitic c=20f
XCWNAND step_nand VSS cparasitic c=20f

* The drives reach their midpoint a few ns after step_or, so its delay line is half as long again.
XDST step_or step_delayed VDD VSS driver_delay rl=75u $ covers the drive and its RC to the midpoint

* DRIVE LOGIC
XNSOR sense step_or sense_or_n VDD VSS driver_nand2
XNSAND sense step_and sense_and_n VDD VSS driver_nand2
XISAND sense_and_n sense_and VDD VSS driver_inv

XMXP1 step_nor step_and pol polb tstp_up VDD VSS driver_mux
XMXP2 step_nand step_or pol polb tstp_keep VDD VSS driver_mux
XNTPH test tstp_up tstp_hi_n VDD VSS driver_nand2
XITPH tstp_hi_n tstp_hi VDD VSS driver_inv
XNTPL test tstp_keep tstp_lo VDD VSS driver_nand2

XMXN1 step_and step_nor pol polb tstn_up VDD VSS driver_mux
XMXN2 step_or step_nand pol polb tstn_keep VDD VSS driver_mux
XNTNH test tstn_up tstn_hi_n VDD VSS driver_nand2
XITNH tstn_hi_n tstn_hi VDD VSS driver_inv
XNTNL test tstn_keep tstn_lo VDD VSS driver_nand2

* ROT DRIVE
XIRHP sense_or_n rot_hi_p VDD VSS driver_inv wn=2u wp=4u $ 30 um PMOS gate in about 1 ns
XIRHN rot_hi_p rot_hi_n VDD VSS driver_inv wn=1u wp=2u $ 10 um NMOS gate
XIRL1 sense_and rot_lo_b VDD VSS driver_inv
XIRL2 rot_lo_b rot_lo VDD VSS driver_inv wn=1u wp=2u $ 10 um NMOS gate
XMRP ROT rot_hi_p VSENSE VSENSE sg13_hv_pmos w=30u l=0.4u ng=3 as=7.2p ad=6.0p ps=42u pd=26u $ 0.1% in 20 ns into 4 pF at 1.5 V of gate drive
XMRN ROT rot_hi_n VSENSE VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.6p ad=3.0p ps=16u pd=11u $ helps the PMOS at low VDD
XMRL ROT rot_lo VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.6p ad=3.0p ps=16u pd=11u $ full gate drive, 0.1% in 20 ns into 4 pF
XCWROT ROT VSS cparasitic c=30f

* REF DRIVE
XIFHP sense_and ref_hi_p VDD VSS driver_inv wn=1u wp=2u $ 16 um PMOS gate
XIFHN ref_hi_p ref_hi_n VDD VSS driver_inv
XIFL1 sense_or_n ref_lo_b VDD VSS driver_inv
XIFL2 ref_lo_b ref_lo VDD VSS driver_inv
XMFP REF ref_hi_p VSENSE VSENSE sg13_hv_pmos w=16u l=0.4u ng=2 as=4.8p ad=4.8p ps=22u pd=22u $ half of ROT for half the load
XMFN REF ref_hi_n VSENSE VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ helps the PMOS at low VDD
XMFL REF ref_lo VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=3.0p ad=3.0p ps=11u pd=11u $ half of ROT for half the load
XCWREF REF VSS cparasitic c=30f

* TEST DRIVES
XITPP tstp_hi tstp_hi_p VDD VSS driver_inv
XITPN tstp_hi_p tstp_hi_g VDD VSS driver_inv
XITPL1 tstp_lo tstp_lo_b VDD VSS driver_inv
XITPL2 tstp_lo_b tstp_lo_g VDD VSS driver_inv
XMTPP TSTP tstp_hi_p VSENSE VSENSE sg13_hv_pmos w=2u l=0.4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 50 fF and its wiring
XMTPN TSTP tstp_hi_g VSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring
XMTPL TSTP tstp_lo_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring

XITNP tstn_hi tstn_hi_p VDD VSS driver_inv
XITNN tstn_hi_p tstn_hi_g VDD VSS driver_inv
XITNL1 tstn_lo tstn_lo_b VDD VSS driver_inv
XITNL2 tstn_lo_b tstn_lo_g VDD VSS driver_inv
XMTNP TSTN tstn_hi_p VSENSE VSENSE sg13_hv_pmos w=2u l=0.4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 50 fF and its wiring
XMTNN TSTN tstn_hi_g VSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring
XMTNL TSTN tstn_lo_g VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring

.ends switch_driver

* CELLS

.subckt driver_inv in out vdd vss wn=0.5u wp=1u
XMN out in vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*6e-7} ad={wn*6e-7} ps={2*wn+1.2e-6} pd={2*wn+1.2e-6} $ minimum length, logic
XMP out in vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*6e-7} ad={wp*6e-7} ps={2*wp+1.2e-6} pd={2*wp+1.2e-6} $ twice the NMOS for equal edges
.ends driver_inv

* The stack nodes of NAND2 and NOR2 get a small keeper so they never float. A floating stack
* node leaves the PSP model's internal nodes singular and stops the transient.
.subckt driver_nand2 a b out vdd vss
XMNA out a mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.6p ps=1.6u pd=3.2u $ series pair, twice the inverter
XMNB mid b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.3p ps=3.2u pd=1.6u $ series pair, twice the inverter
XMPA out a vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ as the inverter
XMPB out b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ as the inverter
XMPK mid b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper, minimum
.ends driver_nand2

.subckt driver_nor2 a b out vdd vss
XMNA out a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ as the inverter
XMNB out b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ as the inverter
XMPA mid a vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1.2p ad=0.6p ps=5.2u pd=2.6u $ series pair, twice the inverter
XMPB out b mid vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=1.2p ps=2.6u pd=5.2u $ series pair, twice the inverter
XMNK mid a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper, minimum
.ends driver_nor2

.subckt driver_mux a b sel selb out vdd vss
XMNA out sel a vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ drives one gate input
XMPA out selb a vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives one gate input
XMNB out selb b vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ drives one gate input
XMPB out sel b vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives one gate input
.ends driver_mux

.subckt driver_latch d en enb q qb vdd vss
XMNI mem en d vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ minimum, static data
XMPI mem enb d vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ minimum, static data
XIF mem qb vdd vss driver_inv
XIQ qb q vdd vss driver_inv
XMNH mem enb q vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ minimum, static data
XMPH mem en q vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ minimum, static data
.ends driver_latch

.subckt driver_output in out outb vdd vss wn=1u wp=2u
XIPRE in pre vdd vss driver_inv
XIOUT pre out vdd vss driver_inv wn={wn} wp={wp} $ four switch gates and 50 fF of wire in under 1 ns
XIOUTB in outb vdd vss driver_inv wn={wn} wp={wp} $ four switch gates and 50 fF of wire in under 1 ns
.ends driver_output

* The line is driven by its own inverter, so its RC sets the delay and the tapped gate sees no load.
.subckt driver_delay in out vdd vss rl=50u
XIIN in drive vdd vss driver_inv
XR drive line vss rppd w=0.5u l={rl} $ 26 kohm at 50 um, RC of 5 ns with the capacitor
XC line vss cap_cmim w=11.5u l=11.5u $ 200 fF
XMNR out line vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ long to limit the current on the slow edge
XMPR out line vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ long to limit the current on the slow edge
.ends driver_delay

.subckt driver_shifter in out outb vddl vdd vss
XMNL inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ input inverter on VDDL, minimum
XMPL inb in vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ twice the NMOS
XMN1 set in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u $ flips the latch from 0.8 V of VDDL at sf, -40 C, 3.6 V
XMN2 reset inb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u $ flips the latch from 0.8 V of VDDL at sf, -40 C, 3.6 V
XMP1 set reset vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ weak pull-up, loses to the NMOS at every corner
XMP2 reset set vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ weak pull-up, loses to the NMOS at every corner
XIO set out vdd vss driver_inv
XIOB reset outb vdd vss driver_inv
.ends driver_shifter
