AMILOG pixel for the model: node current both ways, follower, node capacitance, reset release, dark pixel
.param vlog_fit=3.0 vlog_dr=2.4
.include $ROOT/benches/include/photodiode.inc

* CURRENT TOLERANCE
* the load law is read down to fA, and ngspice's default current tolerance is 1 pA
.option abstol=1e-16

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDD vdd_d 0 {vdd_d}
IBIAS vdd ibias 10u
XBIAS ibias nb ib_ota ib_ref ib_tst vtb 0 vdd vdd 0 bias
XLOTA ib_ota ib_ota 0 0 sg13_hv_nmos w=1.1u l=1u ng=1  $ stand-ins for the bias inputs of ota and testin
XLTST ib_tst ib_tst 0 0 sg13_hv_nmos w=1.1u l=1u ng=1
VRST vrst 0 2.8
VLOGF vlogf 0 {vlog_fit}

* WINDOW LEVELS
* references with the window on, at V_LOG 3.0 V as the test decades run, in both positions
VWLO wlo 0 0
VWLOB wlob 0 {vdd}
XREF ib_ref vcm vw vrw vdd 0 wlo wlob 0 vdd vrst vlogf vdd 0 refgen

* FORCED NODE
* reset open, row select on, test switch off with the line at its idle level; the photodiode is
* left off this node, because its capacitance and dark current are the model's own terms
VPH ph 0 2.0
XPIX ph vrst vlogf col vdd vdd 0 vtb vdd 0 pixel
XSRC col nb 0 colsrc
CCOL col 0 0.2p

* DARK PIXELS
* reset through the level shifter, released at 5 us, then dark for 10 ms at V_LOG 3.0 V and at
* the V_LOG of the dynamic range
VLOGD vlogd 0 {vlog_dr}
VRSTIN rst_drive 0 PWL(0 {vdd_d} 5u {vdd_d} 5.002u 0)
RRSTIN rst_drive rst_in 1k
XLRST rst_in rsth rstb vdd vdd_d 0 ls
XPIXA pha vrst vlogf cola rstb vdd 0 vtb vdd 0 pixel
XPDA pha 0 photodiode
XSRCA cola nb 0 colsrc
CCOLA cola 0 0.2p
XPIXB phb vrst vlogd colb rstb vdd 0 vtb vdd 0 pixel
XPDB phb 0 photodiode
XSRCB colb nb 0 colsrc
CCOLB colb 0 0.2p

.control
set num_threads=1

* NODE CURRENT AND FOLLOWER
* current that the pixel drives into PH, at both V_LOG
foreach vlog 3.0 2.4
  alter VLOGF dc = $vlog
  dc VPH 0.6 3.3 0.01
  let i_load = i(vph)
  let v_col = v(col)
  let v_ph = v(ph)
  set name = vlog_$vlog
  write model_dc_{$name}.raw v_ph i_load v_col
  destroy all
end
alter VLOGF dc = 3.0

* REFERENCES
op
let window = v(vw) - v(vrw)
set vdd_level = "$&v(vdd)"
echo v_cm = $&v(vcm)
echo v_window = $&window
destroy all
alter VWLO dc = $vdd_level
alter VWLOB dc = 0
op
let window = v(vw) - v(vrw)
echo v_window_low = $&window
destroy all
alter VWLO dc = 0
alter VWLOB dc = $vdd_level

* NODE CAPACITANCE
* imaginary part of the admittance at 100 kHz, well above the loads' corner at every level used
foreach level 2.8 2.2 1.6
  alter VPH dc = $level
  alter VPH acmag = 1
  ac lin 1 100k 100k
  let c_node = imag(-i(vph)) / (2*pi*100e3)
  let c_ff = c_node * 1e15
  echo c_node_ff_{$level} = $&c_ff
  destroy all
end

* RESET RELEASE AND DARK LEVEL
tran 100n 10.01m 0 20u
meas tran vph_reset find v(pha) at=4.9u
meas tran vph_release find v(pha) at=10u
meas tran vph_dark_fit find v(pha) at=10.005m
meas tran vph_dark_dr find v(phb) at=10.005m
let release_mv = (vph_release - vph_reset) * 1e3
echo release_mv = $&release_mv
echo vph_reset = $&vph_reset
echo vph_dark_fit = $&vph_dark_fit
echo vph_dark_dr = $&vph_dark_dr
.endc
.end
