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
* open would float at the operating point, so every node gets 1e12 Ohm to ground. .noise gives
* these shunts no generator, and the listed devices sum to each phase's total.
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

XCOL PH VOUT AZO ITEST IBIAS VRST VLOG RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO BYP VDD VDD VDD_D 0 column

* TRANSFER OPERATING POINT
* In the transfer phase the summing node has no DC path, and through the 1e12 Ohm alone the
* amplifier's operating point lands at a rail. A noiseless 1 nS from the output to the summing
* node holds it where the auto-zero left it. C_F (1 pF at gain 1) is below 1 GOhm above 160 Hz,
* so the conductance moves nothing in the band that counts, and a controlled source adds no noise.
* It is tied to the output through the switch's probe, so that in the auto-zero its current is
* counted with the switch's.
GDC xcol.x AZO xcol.x AZO 1n

* AUTO-ZERO CHARGE
* While AZ is closed, the island on X (C_F's top plates behind their group switches, the input
* gates, the dummies, the junctions and wiring of X) takes charge from outside only through XMAZ,
* apart from the paths that are off (below). The charge it keeps when AZ opens is therefore the
* current of the bench's probe in series with XMAZ, integrated: a noiseless current-controlled
* source of gain 1/C_F into 1 F gives that charge over C_F. A source inside the island counts
* exactly as far as it drives current through XMAZ.
* Voltages at the island's pins would also hold the drop across the devices' own series resistances
* (plate, junction and gate), where no charge is kept, and do not converge.
* The probe also carries the current into XMAZ's output side: the route capacitance Cw_AZO of the
* column, which QAZ takes back out from AZO's voltage (a plain capacitor to ground, so exact), and
* the few fF of XMAZ's source junction and overlap, about 1/300 of the output's noise voltage.
* Left out are the conducting paths that are off in this phase: the transfer switches of the cds,
* the groups' hold switches and the reverse-biased junctions on X, with leakage in fA. What of
* their noise reaches the probe is below 0.3 uV, so what it misses of them is of that order.
* A unit of the kit's capacitor outside the column gives C_F's unit at the corner.
.param c_unit=83.3f c_azo=100f
XCUNIT cunit 0 cap_cmim w=7.45u l=7.45u
RCUNIT cunit 0 1
VAZO VOUT AZO 0  ; probe of the auto-zero switch, outside the column
FQAZ 0 qaz VAZO {1/(12*c_unit)}
CQAZ qaz 0 1
BQAZ qazn 0 V = v(qaz) - c_azo*v(AZO)/(12*c_unit)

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

* C_F UNIT
let c_unit = @c.xcunit.c1[capacitance]
let c_unit_ff = c_unit * 1e15
echo c_unit_ff = $&c_unit_ff
alterparam c_unit = $&c_unit
let c_azo = @c.xcol.cw_azo[capacitance]
alterparam c_azo = $&c_azo

* AUTO-ZERO
alterparam rs=0
alterparam shs=0
alterparam xs=0
reset
noise v(qazn) VPH dec 20 10 100g 1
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
