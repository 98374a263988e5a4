ERIPS model hold: sample-and-hold transfer curve with the track switches closed
* The command (erips/model.py) puts the models and the cells ahead of this text.

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 vcm ib_int ib_pre ib_sh bias

* DIFFERENTIAL INPUT ABOUT VCM
* 0.7 V each way, beyond the preamplifier's full-scale swing.
VTRK trk 0 {vdd}
VTRKB trkb 0 0
VIN vin 0 0
EINP inp vcm vin 0 0.5
EINN inn vcm vin 0 -0.5
XSH vdd 0 ib_sh inp inn outp outn trk trkb sample_hold
COUTP outp 0 5p
COUTN outn 0 5p

.control
dc VIN -0.7 0.7 0.01
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hold.txt input output
.endc
.end
