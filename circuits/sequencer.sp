.subckt sequencer CLK RST_N TEST RS SN2 SENSE_EN TEST_EN TEST_POL REFRESH VDDL VSS

* INPUT BRIDGES
.model sequencer_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS)] [clk_d rst_n_d test_d] sequencer_in

* LOGIC
* The delay stands in for the clock-to-output time of a kit flip-flop. The outputs stay low
* until the first input edge reaches the logic, so a testbench runs CLK through reset.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=200p
ALOGIC [clk_d rst_n_d test_d] [rs_d sn2_d sense_en_d test_en_d test_pol_d refresh_d] sequencer_rtl

* OUTPUT BRIDGES
.model sequencer_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=150p t_fall=150p)
AOUT [rs_d sn2_d sense_en_d test_en_d test_pol_d refresh_d] [%vd(rs_q VSS) %vd(sn2_q VSS) %vd(sense_en_q VSS) %vd(test_en_q VSS)
+ %vd(test_pol_q VSS) %vd(refresh_q VSS)] sequencer_out

* OUTPUT BUFFERS
XBRS RS rs_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire
XBSN2 SN2 sn2_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire
XBSENSE SENSE_EN sense_en_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire
XBTEST TEST_EN test_en_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire
XBPOL TEST_POL test_pol_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire
XBREF REFRESH refresh_q VDDL VSS sg13g2_buf_2 $ level shifter input and its wire

.ends sequencer
