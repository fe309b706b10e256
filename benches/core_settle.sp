AMILOG drawn gain stage alone, settling at gain 4 into 2 pF for a full-scale step

* The sampling network is the cds block's, written out here so that only the gain stage is a cell.
* The reset level sits 0.4 V above the signal level, so gain 4 takes the output from V_CM to V_CM + 1.6 V,
* the top of the output range at a 3.0 V supply.
.param v_signal=1.5 v_reset=1.9 v_cm=0.8 edge=1n

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 5u

* V_CM
* refgen's follower seen from the core: about 1.6 kOhm behind its 2.4 pF decoupling capacitor
VCM vcm_source 0 {v_cm}
RCM vcm_source vcm 1.6k
XCDEC vcm 0 cap_cmim w=40u l=40u

* COLUMN LEVEL
* pixel follower as a source behind 20 kOhm, with the column line capacitance
VCOL col_drive 0 pwl(0 {v_signal} 900n {v_signal} 920n {v_reset})
RCOL col_drive col 20k
CCOL col 0 0.2p

* PHASES
* 3.3 V controls with 1 ns edges, each with its complement
VXS xs 0 pwl(0 {vdd} 800n {vdd} {800n+edge} 0 1000n 0 {1000n+edge} {vdd} 1800n {vdd} {1800n+edge} 0)
VXSB xsb 0 pwl(0 0 800n 0 {800n+edge} {vdd} 1000n {vdd} {1000n+edge} 0 1800n 0 {1800n+edge} {vdd})
VSHS shs 0 pwl(0 {vdd} 850n {vdd} {850n+edge} 0)
VSHSB shsb 0 pwl(0 0 850n 0 {850n+edge} {vdd})
VSHR shr 0 pwl(0 0 1000n 0 {1000n+edge} {vdd} 1850n {vdd} {1850n+edge} 0)
VSHRB shrb 0 pwl(0 {vdd} 1000n {vdd} {1000n+edge} 0 1850n 0 {1850n+edge} {vdd})
VAZ az 0 pwl(0 {vdd} 1900n {vdd} {1900n+edge} 0)
VAZB azb 0 pwl(0 0 1900n 0 {1900n+edge} {vdd})
VXFER xfer 0 pwl(0 0 2000n 0 {2000n+edge} {vdd})
VXFERB xferb 0 pwl(0 {vdd} 2000n {vdd} {2000n+edge} 0)

* GAIN 4
* group 0 holds three of the twelve units, 250 fF against 1 pF of C_S
VG0 g0 0 {vdd}
VG0B g0b 0 0
VG1 g1 0 0
VG1B g1b 0 {vdd}
VG2 g2 0 0
VG2B g2b 0 {vdd}
VG3 g3 0 0
VG3B g3b 0 {vdd}

* SAMPLING NETWORK
XCS st sb cap_cmim w=25.8u l=25.8u
XCR rt rb cap_cmim w=25.8u l=25.8u
XNSHS col shs st 0 sg13_hv_nmos w=2u l=0.45u ng=1
XPSHS col shsb st vdd sg13_hv_pmos w=2u l=0.45u ng=1
XNSHR col shr rt 0 sg13_hv_nmos w=2u l=0.45u ng=1
XPSHR col shrb rt vdd sg13_hv_pmos w=2u l=0.45u ng=1
XNXSS sb xs vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPXSS sb xsb vcm vdd sg13_hv_pmos w=4u l=0.45u ng=1
XNXSR rb xs vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPXSR rb xsb vcm vdd sg13_hv_pmos w=4u l=0.45u ng=1
XNTS st xfer x 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPTS st xferb x vdd sg13_hv_pmos w=4u l=0.45u ng=1
XNTR rb xfer x 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPTR rb xferb x vdd sg13_hv_pmos w=4u l=0.45u ng=1
XNBS sb xfer vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPBS sb xferb vcm vdd sg13_hv_pmos w=4u l=0.45u ng=1
XNBR rt xfer vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XPBR rt xferb vcm vdd sg13_hv_pmos w=4u l=0.45u ng=1
CST st 0 15f
CSB sb 0 30f
CRT rt 0 15f
CRB rb 0 30f

* GAIN STAGE AND LOAD
XGAIN x vcm vout vout az azb xfer xferb g0 g1 g2 g3 g0b g1b g2b g3b ib vdd 0 gainstage
CROUTE vout 0 100f
CADC vout 0 2p

* The plates that hold charge float at DC, so the operating point needs a leak. At 1e12 Ohm it moves
* the 1 pF samples by less than 1 uV in the 2 us run.
.options rshunt=1e12

.control
set noaskquit
save v(vout) v(vcm) v(x)
tran 0.1n 2600n 0 0.2n

* LEVELS
meas tran v_start find v(vout) at=1990n
meas tran v_final avg v(vout) from=2550n to=2600n
let step = v_final - v_start
let error = abs(v(vout) - v_final)

* SETTLING
* Each time is the last crossing of its band, taken from the middle of the XFER edge.
let band_settle = 0.0005 * abs(step)
let band_slew = 0.1 * abs(step)
let band_1pct = 0.01 * abs(step)
meas tran t_settle when error=$&band_settle cross=last
meas tran t_slew when error=$&band_slew cross=last
meas tran t_1pct when error=$&band_1pct cross=last

let edge = 2000.5e-9
let t_settle_ns = (t_settle - edge) * 1e9
let slew_ns = (t_slew - edge) * 1e9
let tau_ns = (t_1pct - t_slew) / ln(10) * 1e9
let step_v = step
echo t_settle_ns = $&t_settle_ns
echo slew_ns = $&slew_ns
echo tau_ns = $&tau_ns
echo step_v = $&step_v
.endc
.end
