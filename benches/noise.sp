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

* AUTO-ZERO SAMPLE
* The charge that stays on the summing node when AZ opens, over C_F: the C_F units behind their
* group switches, the input gate against the tail, and the rest of X against ground. The X
* capacitances come from the auto-zero operating point. A behavioural source adds no noise.
.param c_tail=0 c_ground=0 c_unit=83.3f
BQAZ qaz 0 V = (3*(v(xcol.xgain.top0)-v(xcol.xgain.bottom0)) + (v(xcol.xgain.top1)-v(xcol.xgain.bottom1))
+ + 2*(v(xcol.xgain.top2)-v(xcol.xgain.bottom2)) + 6*(v(xcol.xgain.top3)-v(xcol.xgain.bottom3))) / 12
+ + (c_ground*v(xcol.x) + c_tail*(v(xcol.x)-v(xcol.xgain.xota.tail))) / (12*c_unit)

.control
set num_threads=1

* SIGNAL SAMPLE
* follower, sink, switches and references across C_S
alterparam rs=1
alterparam shs=1
alterparam xs=1
alterparam az=1
reset
noise v(xcol.xcds.st, xcol.xcds.sb) VPH dec 20 10 10g 1
setplot noise1
write noise_sample.raw all

* AUTO-ZERO
alterparam rs=0
alterparam shs=0
alterparam xs=0
reset
op
let c_unit = @c.xcol.xgain.xc0a.c1[capacitance]
let c_tail = @n.xcol.xgain.xota.xm1.nsg13_hv_pmos[cgg]

* transfer dummies, both plates on X and channels on
let c_ground = @c.xcol.xgain.cw_x[capacitance]
let c_ground = c_ground + @n.xcol.xgain.xmxfn.nsg13_hv_nmos[cgg] + @n.xcol.xgain.xmxfn.nsg13_hv_nmos[cjd] + @n.xcol.xgain.xmxfn.nsg13_hv_nmos[cjs]
let c_ground = c_ground + @n.xcol.xgain.xmxfp.nsg13_hv_pmos[cgg] + @n.xcol.xgain.xmxfp.nsg13_hv_pmos[cjd] + @n.xcol.xgain.xmxfp.nsg13_hv_pmos[cjs]
let c_ground = c_ground + @n.xcol.xgain.xmazd.nsg13_hv_nmos[cgg] + @n.xcol.xgain.xmazd.nsg13_hv_nmos[cjd] + @n.xcol.xgain.xmazd.nsg13_hv_nmos[cjs]

* drains on X
let c_ground = c_ground + @n.xcol.xgain.xmaz.nsg13_hv_nmos[cdd] + @n.xcol.xgain.xmaz.nsg13_hv_nmos[cgdol] + @n.xcol.xgain.xmaz.nsg13_hv_nmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx0n.nsg13_hv_nmos[cdd] + @n.xcol.xgain.xmx0n.nsg13_hv_nmos[cgdol] + @n.xcol.xgain.xmx0n.nsg13_hv_nmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx1n.nsg13_hv_nmos[cdd] + @n.xcol.xgain.xmx1n.nsg13_hv_nmos[cgdol] + @n.xcol.xgain.xmx1n.nsg13_hv_nmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx2n.nsg13_hv_nmos[cdd] + @n.xcol.xgain.xmx2n.nsg13_hv_nmos[cgdol] + @n.xcol.xgain.xmx2n.nsg13_hv_nmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx3n.nsg13_hv_nmos[cdd] + @n.xcol.xgain.xmx3n.nsg13_hv_nmos[cgdol] + @n.xcol.xgain.xmx3n.nsg13_hv_nmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx0p.nsg13_hv_pmos[cdd] + @n.xcol.xgain.xmx0p.nsg13_hv_pmos[cgdol] + @n.xcol.xgain.xmx0p.nsg13_hv_pmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx1p.nsg13_hv_pmos[cdd] + @n.xcol.xgain.xmx1p.nsg13_hv_pmos[cgdol] + @n.xcol.xgain.xmx1p.nsg13_hv_pmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx2p.nsg13_hv_pmos[cdd] + @n.xcol.xgain.xmx2p.nsg13_hv_pmos[cgdol] + @n.xcol.xgain.xmx2p.nsg13_hv_pmos[cjd]
let c_ground = c_ground + @n.xcol.xgain.xmx3p.nsg13_hv_pmos[cdd] + @n.xcol.xgain.xmx3p.nsg13_hv_pmos[cgdol] + @n.xcol.xgain.xmx3p.nsg13_hv_pmos[cjd]

* sources on X, the open transfer gates of the cds
let c_ground = c_ground + @n.xcol.xcds.xnts.nsg13_hv_nmos[css] + @n.xcol.xcds.xnts.nsg13_hv_nmos[cgsol] + @n.xcol.xcds.xnts.nsg13_hv_nmos[cjs]
let c_ground = c_ground + @n.xcol.xcds.xpts.nsg13_hv_pmos[css] + @n.xcol.xcds.xpts.nsg13_hv_pmos[cgsol] + @n.xcol.xcds.xpts.nsg13_hv_pmos[cjs]
let c_ground = c_ground + @n.xcol.xcds.xntr.nsg13_hv_nmos[css] + @n.xcol.xcds.xntr.nsg13_hv_nmos[cgsol] + @n.xcol.xcds.xntr.nsg13_hv_nmos[cjs]
let c_ground = c_ground + @n.xcol.xcds.xptr.nsg13_hv_pmos[css] + @n.xcol.xcds.xptr.nsg13_hv_pmos[cgsol] + @n.xcol.xcds.xptr.nsg13_hv_pmos[cjs]
let c_unit_ff = c_unit * 1e15
echo c_unit_ff = $&c_unit_ff
let c_tail_ff = c_tail * 1e15
let c_ground_ff = c_ground * 1e15
echo c_x_tail_ff = $&c_tail_ff
echo c_x_ground_ff = $&c_ground_ff
alterparam c_unit = $&c_unit
alterparam c_tail = $&c_tail
alterparam c_ground = $&c_ground
reset
noise v(qaz) VPH dec 20 10 10g 1
setplot noise3
write noise_az.raw all

* TRANSFER
* the amplifier and its switches at the output, into the ADC load
alterparam az=0
alterparam xfer=1
reset
op
print v(vout) v(xcol.x)
noise v(vout) VPH dec 20 10 10g 1
setplot noise5
write noise_xfer.raw all
.endc
.end
