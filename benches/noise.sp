AMILOG readout chain noise at gain 1, estimated from .noise in the sample, auto-zero and transfer phases
.include $ROOT/spice/column.spice

* SUPPLIES AND LEVELS
* PH is held by a noiseless source at a log level, so the photodiode node's own noise is left out
VDD VDD 0 {vdd}
VDDD VDD_D 0 {vdd_d}
VRSTS VRSTS 0 2.8
RRST VRSTS VRST 100
VLOGS VLOGS 0 3.0
RLOG VLOGS VLOG 1k
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 100meg
VPH PH 0 DC 2.0 AC 1
CPAD ITEST 0 15p
CADC VOUT 0 2p

* PHASES
* held logic levels; the control block sets one phase at a time. The plates that a phase leaves
* open would float at the operating point, so every node gets 1e12 Ohm to ground, whose noise
* current (0.13 fA/rtHz) is far below every other source at the nodes that matter.
.option rshunt=1e12
.param rs=0 shs=0 shr=0 xs=0 az=0 xfer=0
VRSTPX RST_PX 0 0
VRS RS 0 {rs*vdd_d}
VTEST TEST 0 0
VSHS SHS 0 {shs*vdd_d}
VSHR SHR 0 {shr*vdd_d}
VXS XS 0 {xs*vdd_d}
VAZ AZ 0 {az*vdd_d}
VXFER XFER 0 {xfer*vdd_d}
VG0 G0 0 {vdd_d}
VG1 G1 0 {vdd_d}
VG2 G2 0 {vdd_d}
VG3 G3 0 {vdd_d}
VWIN WIN 0 0
VWLO WLO 0 0
VBYP BYP 0 0

XCOL PH VOUT ITEST IBIAS VRST VLOG RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO BYP VDD VDD VDD_D 0 column

* TRANSFER OPERATING POINT
* In the transfer phase the summing node has no DC path, and through the 1e12 Ohm alone the
* amplifier's operating point lands at a rail. A noiseless 1 nS from the output to the summing
* node holds it where the auto-zero left it. C_F (1 pF at gain 1) is below 1 GOhm above 160 Hz,
* so the conductance moves nothing in the band that counts, and a controlled source adds no noise.
GDC xcol.x VOUT xcol.x VOUT 1n

* AUTO-ZERO SAMPLE
* The charge that stays on the summing node when AZ opens, over C_F: the C_F units behind their
* group switches, and the rest of X. The rest of X's capacitance (input gates, switch junctions,
* transfer dummies, extracted wiring) is measured, not summed from devices, because the gain stage
* is simulated as extracted and its devices are renumbered. In the hold (AZ and XFER open), with
* VOUT held by 1 F, a current at 100 MHz goes into X; less the current into the C_F units (from
* their plate voltages), it gives the rest of X's capacitance. At 100 MHz the amplifier's gate
* nodes, which a held output leaves free, carry a gain near 10, so their fF of extracted coupling
* to X count as a few fF (at 1 MHz they read as -0.4 pF). The input gates' share is taken at the
* tail's own motion with X, an approximation for the part against the tail. A unit of the kit's
* capacitor outside the column gives C_F's unit at the corner. A behavioural source adds no noise;
* the current probe carries no noise and no DC; RHOLD is 1e15 Ohm outside that one run.
.param c_other=0 c_unit=83.3f rhold=1e15
XCUNIT cunit 0 cap_cmim w=7.45u l=7.45u
RCUNIT cunit 0 1
IXPROBE 0 xcol.x dc 0 ac 0
RHOLD VOUT vhold {rhold}
CHOLD vhold 0 1
BQAZ qaz 0 V = (3*(v(xcol.xgain.top0)-v(xcol.xgain.bottom0)) + (v(xcol.xgain.top1)-v(xcol.xgain.bottom1))
+ + 2*(v(xcol.xgain.top2)-v(xcol.xgain.bottom2)) + 6*(v(xcol.xgain.top3)-v(xcol.xgain.bottom3))) / 12
+ + c_other*v(xcol.x) / (12*c_unit)

.control
set num_threads=1

* SIGNAL SAMPLE
* follower, sink, switches and references across C_S. The charge is read on the kit capacitor's
* own plate node (1, behind its 55 mOhm series resistor): at the pins, that resistor's noise took
* over above 10 GHz and kept the band from converging.
alterparam rs=1
alterparam shs=1
alterparam xs=1
alterparam az=1
reset
noise v(xcol.xcds.xcs.1, xcol.xcds.sb) VPH dec 20 10 100g 1
setplot noise1
write noise_sample.raw all

* CAPACITANCE OF X
* hold, VOUT held at AC ground, current into X
alterparam rs=0
alterparam shs=0
alterparam xs=0
alterparam az=0
alterparam rhold=1e-3
reset
alter ixprobe acmag=1
ac lin 1 100meg 100meg
let c_unit = @c.xcunit.c1[capacitance]
let w = 2*pi*100e6
let i_f = j(w) * c_unit * (3*(v(xcol.xgain.top0)-v(xcol.xgain.bottom0)) + (v(xcol.xgain.top1)-v(xcol.xgain.bottom1)) + 2*(v(xcol.xgain.top2)-v(xcol.xgain.bottom2)) + 6*(v(xcol.xgain.top3)-v(xcol.xgain.bottom3)))
let yxx = (1 - i_f) / v(xcol.x)
let c_other = imag(yxx) / w
let c_x = c_other + 12*c_unit
let g_x_us = real(yxx) * 1e6
echo g_x_us = $&g_x_us
alter ixprobe acmag=0
alterparam rhold=1e15
let c_unit_ff = c_unit * 1e15
let c_x_ff = c_x * 1e15
let c_other_ff = c_other * 1e15
echo c_unit_ff = $&c_unit_ff
echo c_x_ff = $&c_x_ff
echo c_x_other_ff = $&c_other_ff
alterparam c_unit = $&c_unit
alterparam c_other = $&c_other

* AUTO-ZERO
alterparam az=1
reset
noise v(qaz) VPH dec 20 10 100g 1
setplot noise3
write noise_az.raw all

* TRANSFER
* the amplifier and its switches at the output, into the ADC load
alterparam az=0
alterparam xfer=1
reset
op
print v(vout) v(xcol.x)
noise v(vout) VPH dec 20 10 100g 1
setplot noise5
write noise_xfer.raw all
.endc
.end
