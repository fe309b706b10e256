AMILOG readout near the reset level: row select drop and follower gain at 3 uA

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XLOTA ib_ota ib_ota 0 0 sg13_hv_nmos w=1.1u l=1u ng=1  $ stand-ins for the bias inputs of ota, refgen and testin
XLREF ib_ref ib_ref 0 0 sg13_hv_nmos w=1.1u l=1u ng=1
XLTST ib_tst ib_tst 0 0 sg13_hv_nmos w=1.1u l=1u ng=1

* READ PIXEL
* PH is forced, reset open, row select on at VDD as the level shifter drives it
VPH ph 0 2.0
VRST vrst 0 2.8
VLOG vlog 0 3.0
XPIX ph vrst vlog col vdd vdd 0 vtb vdd 0 pixel
XSRC col nb 0 colsrc
CCOL col 0 0.2p

* Integration starts 60 to 70 mV above VRST because of the reset release, so the gain is taken
* at 2.85 V and the drop at 2.9 V.
.control
set num_threads=1
dc VPH 1.5 2.95 0.01
let drop = v(xpix.sf) - v(col)
let gain = deriv(v(col))
meas dc rs_drop find drop at=2.9
meas dc gain_at_reset find gain at=2.85
meas dc gain_mid find gain at=2.0
let rs_drop_mv = rs_drop * 1000
print rs_drop_mv gain_at_reset gain_mid
.endc
.end
