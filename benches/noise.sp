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

XCOL PH VOUT ITEST IBIAS VRST VLOG RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN VDD VDD_D 0 column

* TRANSFER OPERATING POINT
* In the transfer phase the summing node has no DC path, and through the 1e12 Ohm alone the
* amplifier's operating point lands at a rail. A noiseless 1 nS from the output to the summing
* node holds it where the auto-zero left it. C_F (1 pF at gain 1) is below 1 GOhm above 160 Hz,
* so the conductance moves nothing in the band that counts, and a controlled source adds no noise.
GDC xcol.x VOUT xcol.x VOUT 1n

.control
set num_threads=1

* signal sample: follower, sink, switches and references across C_S
alterparam rs=1
alterparam shs=1
alterparam xs=1
alterparam az=1
reset
noise v(xcol.xcds.st, xcol.xcds.sb) VPH dec 20 10 10g
setplot noise1
write noise_sample.raw onoise_spectrum

* auto-zero: what the opening switch leaves across C_F
alterparam rs=0
alterparam shs=0
alterparam xs=0
reset
noise v(vout, xcol.x) VPH dec 20 10 10g
setplot noise3
write noise_az.raw onoise_spectrum

* transfer: the amplifier and its switches at the output, into the ADC load
alterparam az=0
alterparam xfer=1
reset
op
print v(vout) v(xcol.x)
noise v(vout) VPH dec 20 10 10g
setplot noise5
write noise_xfer.raw onoise_spectrum
.endc
.end
