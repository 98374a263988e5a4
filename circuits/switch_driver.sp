.subckt switch_driver VDD VSS VDDL VSENSE RS SN2 SENSE_EN TEST_EN TEST_POL REFRESH RSI RSIB RSO RSOB XC XCB AZ AZB TRK TRKB CM1 CM1B CM2 CM2B ROT REF TSTP TSTN

* LEVEL SHIFTERS
* A shifter's output that follows the falling side of its latch is the fast one, so every edge
* that starts a phase change is taken from the output that rises on it.
XLRS RS rsb_h VDDL VDD VSS driver_shifter_single
XLSN2 SN2 sn2_h sn2b_h VDDL VDD VSS driver_shifter
XLREF REFRESH refresh_h refreshb_h VDDL VDD VSS driver_shifter

* MODE LATCHES
* The modes change at the same clock edge that ends SN2. Each mode shifter only takes its input
* while RSI is closed, so a mode change never races the end of SN2 and reaches the drives only
* with the summing nodes in reset.
XMSEN SENSE_EN RSI sense senseb VDDL VDD VSS driver_mode
XMTEN TEST_EN RSI test testb VDDL VDD VSS driver_mode
XMPOL TEST_POL RSI pol polb VDDL VDD VSS driver_mode
XCWSEN sense VSS cparasitic c=15f
XCWTEN test VSS cparasitic c=15f
XCWPOL pol VSS cparasitic c=15f
XCWPOLB polb VSS cparasitic c=15f

* CMFB CLOCKS
* CM2 puts the refresh pair across the outputs while REFRESH is high, in the second half of tick
* 0. CM1 holds it between VCM and the bias level everywhere else, so no CMFB edge falls inside a
* phase change, SN1 or SN2. One delayed copy of REFRESH sets the dead time on both edges.
XDCM refresh_h refresh_late_b VDD VSS driver_delay lenp=1.5u lenn=7.5u $ 2 ns of dead time at ff, -40 C
XICM refresh_late_b refresh_late VDD VSS driver_inv
XNCM1 refresh_h refresh_late CM1 VDD VSS driver_line wn=2u wp=8u $ eight switch gates, two OTAs
XICM1 CM1 CM1B VDD VSS driver_inv wn=2u wp=4u $ eight switch gates, two OTAs
XNCM2 refreshb_h refresh_late_b CM2 VDD VSS driver_line wn=2u wp=8u $ eight switch gates, two OTAs
XICM2 CM2 CM2B VDD VSS driver_inv wn=2u wp=4u $ eight switch gates, two OTAs

* PHASE CHAIN
* Each gate drives one line of its switch and an inverter the other. Each delay is taken from the
* line that moves last and releases the next switch, so the order of the edges holds at every
* corner.
XNXC sn2_h step_delayed XC VDD VSS driver_line
XIXC XC XCB VDD VSS driver_inv wn=1u wp=2u $ four switch gates and 50 fF of wire in under 1 ns
XDXC XCB xc_delayed VDD VSS driver_delay lenp=2.6u lenn=7u $ 2 ns a gap at ff, -40 C
XIXCD xc_delayed xc_delayed_b VDD VSS driver_inv

XNAZ XC xc_delayed AZB VDD VSS driver_line
XIAZ AZB AZ VDD VSS driver_inv wn=1u wp=2u $ four switch gates and 50 fF of wire in under 1 ns
XDAZ AZ az_delayed_b VDD VSS driver_delay lenp=8u lenn=0.45u $ only the opening edge is timed
XIAZD az_delayed_b az_delayed VDD VSS driver_inv

XNTRK sn2b_h az_delayed TRK VDD VSS driver_line
XITRK TRK TRKB VDD VSS driver_inv wn=1u wp=2u $ four switch gates and 50 fF of wire in under 1 ns
XDTRK TRKB trk_delayed VDD VSS driver_delay lenp=0.4u lenn=16u $ shorter, the dead time of the drives adds to this gap

XNSTEP sn2b_h az_delayed step VDD VSS driver_nor2 $ the gate of TRK again, so the drives make as the track switch closes
XISTEP step step_b VDD VSS driver_inv

XNRSI rsb_h xc_delayed_b RSI VDD VSS driver_line
XIRSI RSI RSIB VDD VSS driver_inv wn=1u wp=2u $ four switch gates and 50 fF of wire in under 1 ns
XDRSI RSIB rsi_delayed VDD VSS driver_delay lenp=0.4u lenn=10u $ 2 ns a gap at ff, -40 C

XNRSO RSI rsi_delayed RSOB VDD VSS driver_line
XIRSO RSOB RSO VDD VSS driver_inv wn=1u wp=2u $ four switch gates and 50 fF of wire in under 1 ns

* STEP BREAK AND MAKE
* step_or opens the switches of the drives that are on, as XC opens at the start of SN2 and as
* TRK opens at its end. step closes the new ones with TRK at the start and step_or closes them
* after TRK at the end, so the dead time is a whole gap.
XNST sn2_h trk_delayed step_nor VDD VSS driver_nor2
XIST step_nor step_or VDD VSS driver_inv wn=1u wp=2u $ fans out to two gates and the delay
XCWOR step_or VSS cparasitic c=20f
XCWSTEP step VSS cparasitic c=20f
XCWNOR step_nor VSS cparasitic c=10f
XCWSTEPB step_b VSS cparasitic c=10f

* The drives reach their midpoint a few ns after step_or, so this delay is the longest.
XDST step_nor step_delayed VDD VSS driver_delay lenp=0.4u lenn=20u $ covers the drive and its RC to the midpoint

* SENSE DRIVES
* ROT and REF step together, so the helper of each pull-up and the pull-down of the other share
* their gate lines.
XNSOR step_or sense sense_or_n VDD VSS driver_nand2
XIRHP sense_or_n rot_hi_p VDD VSS driver_inv wn=2u wp=4u $ 30 um PMOS gate in about 1 ns
XIRHN rot_hi_p rot_hi_n VDD VSS driver_inv wn=1u wp=2u $ 10 um and 5 um NMOS gates
XNSAND step sense sense_and_n VDD VSS driver_nand2
XISAND sense_and_n sense_and VDD VSS driver_inv wn=1u wp=2u $ 10 um and 4 um NMOS gates
XIFHP sense_and ref_hi_p VDD VSS driver_inv wn=1u wp=2u $ 16 um PMOS gate

XMRP ROT rot_hi_p VSENSE VSENSE sg13_hv_pmos w=30u l=0.4u ng=3 as=7.2p ad=6.0p ps=42u pd=26u $ 0.1% in 20 ns into 4 pF at 1.5 V of gate drive
XMRN ROT rot_hi_n VSENSE VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.6p ad=3.0p ps=16u pd=11u $ helps the PMOS at low VDD
XMRL ROT sense_and VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.6p ad=3.0p ps=16u pd=11u $ full gate drive, 0.1% in 20 ns into 4 pF
XCWROT ROT VSS cparasitic c=30f

XMFP REF ref_hi_p VSENSE VSENSE sg13_hv_pmos w=16u l=0.4u ng=2 as=4.8p ad=4.8p ps=22u pd=22u $ half of ROT for half the load
XMFN REF sense_and VSENSE VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2.4p ad=2.4p ps=9.2u pd=9.2u $ helps the PMOS at low VDD
XMFL REF rot_hi_n VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=3.0p ad=3.0p ps=11u pd=11u $ half of ROT for half the load
XCWREF REF VSS cparasitic c=30f

* TEST DRIVES
* With TEST_POL high TSTP moves as ROT and TSTN as REF, with it low the other way round. Both
* stay at VSS outside test mode. The test gates come first, so outside test mode every node
* below them holds still while the step lines move.
XTOR step_or test testb test_or VDD VSS driver_gate
XTSTEPB step_b test testb test_step_b VDD VSS driver_gate
XTSTEP step test testb test_step VDD VSS driver_gate
XTNOR step_nor test testb test_nor VDD VSS driver_gate

XSTPP test_or test_step_b pol polb tstp_hi_p VDD VSS driver_mux
XSTPL test_step test_nor pol polb tstp_lo VDD VSS driver_mux
XITPN tstp_hi_p tstp_hi_n VDD VSS driver_inv
XMTPP TSTP tstp_hi_p VSENSE VSENSE sg13_hv_pmos w=2u l=0.4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 50 fF and its wiring
XMTPN TSTP tstp_hi_n VSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring
XMTPL TSTP tstp_lo VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring

XSTNP test_step_b test_or pol polb tstn_hi_p VDD VSS driver_mux
XSTNL test_nor test_step pol polb tstn_lo VDD VSS driver_mux
XITNN tstn_hi_p tstn_hi_n VDD VSS driver_inv
XMTNP TSTN tstn_hi_p VSENSE VSENSE sg13_hv_pmos w=2u l=0.4u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 50 fF and its wiring
XMTNN TSTN tstn_hi_n VSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring
XMTNL TSTN tstn_lo VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ 50 fF and its wiring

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
XMNA out sel a vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ drives two gate inputs
XMPA out selb a vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives two gate inputs
XMNB out selb b vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ drives two gate inputs
XMPB out sel b vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives two gate inputs
.ends driver_mux

* Passes IN while EN is high and holds OUT at VDD otherwise.
.subckt driver_gate in en enb out vdd vss
XMN out en in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ drives two pass gates
XMP out enb in vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives two pass gates
XMH out en vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ holds a static level, minimum
.ends driver_gate

.subckt driver_line a b out vdd vss wn=1u wp=4u
XMNA out a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*6e-7} ad={wn*6e-7} ps={2*wn+1.2e-6} pd={2*wn+1.2e-6} $ pulls the line down alone
XMNB out b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*6e-7} ad={wn*6e-7} ps={2*wn+1.2e-6} pd={2*wn+1.2e-6} $ pulls the line down alone
XMPA mid a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*6e-7} ad={wp*3e-7} ps={2*wp+1.2e-6} pd={wp+0.6e-6} $ series pair, twice the inverter
XMPB out b mid vdd sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*3e-7} ad={wp*6e-7} ps={wp+0.6e-6} pd={2*wp+1.2e-6} $ series pair, twice the inverter
XMNK mid a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper, minimum
.ends driver_line

* Inverting delay. Each edge is a ramp of the output node at the current of a long device whose
* gate sits on a rail. A ramp at constant current costs few time points, where an RC line's slow
* exponential into a long-channel inverter costs many. The gate that reads the ramp squares it.
.subckt driver_delay in out vdd vss lenp=4u lenn=7u
XMNS nstack in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.15p ps=2.2u pd=0.6u $ switch, minimum
XMNL out vdd nstack vss sg13_hv_nmos w=0.3u l={lenn} ng=1 as=0.09p ad=0.18p ps=0.6u pd=1.8u $ sets the falling ramp
XMPS pstack in vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.3p ps=3.2u pd=0.6u $ switch, twice the NMOS
XMPL out vss pstack vdd sg13_hv_pmos w=0.3u l={lenp} ng=1 as=0.09p ad=0.18p ps=0.6u pd=1.8u $ sets the rising ramp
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

.subckt driver_shifter_single in outb vddl vdd vss
XMNL inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ input inverter on VDDL, minimum
XMPL inb in vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ twice the NMOS
XMN1 set in vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u $ as driver_shifter
XMN2 reset inb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.8p ad=1.8p ps=7.2u pd=7.2u $ as driver_shifter
XMP1 set reset vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as driver_shifter
XMP2 reset set vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as driver_shifter
XIOB reset outb vdd vss driver_inv
.ends driver_shifter_single

* A level shifter that only listens while EN is high and holds its state otherwise. The NMOS
* keepers hold the low side, because its pull-up is off and the node would drift for many frames.
.subckt driver_mode in en q qb vddl vdd vss
XMNL inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u $ input inverter on VDDL, minimum
XMPL inb in vddl vddl sg13_hv_pmos w=1u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.2u pd=3.2u $ twice the NMOS
XMN1 qb in tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=1.8p ps=3.6u pd=7.2u $ as driver_shifter
XMN2 q inb tail vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.9p ad=1.8p ps=3.6u pd=7.2u $ as driver_shifter
XMEN tail en vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.8p ad=1.8p ps=8.4u pd=8.4u $ wide, so the input pair sees almost no series loss
XMP1 qb q vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as driver_shifter
XMP2 q qb vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ as driver_shifter
XMK1 qb q vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper, weak against the input pair
XMK2 q qb vss vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ keeper, weak against the input pair
.ends driver_mode
