.subckt gainstage X VCM VOUT AZO AZ AZB XFER XFERB G0 G1 G2 G3 G0B G1B G2B G3B IB VDD VSS

* AMPLIFIER
XOTA   VCM X VOUT IB VDD VSS ota

* AUTO-ZERO SWITCH
* X sits at V_CM, where the pmos half of a gate would be off, so the switch is an nmos with a half-size dummy on X.
* The dummy is driven by AZB and takes back the channel charge that the switch leaves on X when AZ opens.
* The switch's output side is a port of its own (AZO), tied to VOUT outside the core, so that a bench can probe its current.
XMAZ   X       AZ      AZO     VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ about 0.9 kOhm, keeps 60 deg in auto-zero at ff_hot
XMAZD  X       AZB     X       VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ charge injection dummy, half of XMAZ

* TRANSFER CHARGE DUMMIES
* When XFER closes, the two transfer gates of the cds on X draw their whole channel charge from the summing
* node (about 40 fC at tt, -170 mV at gain 4). These dummies match their W*L and give the same charge back
* as XFERB opens them. They must follow any change of the cds transfer gates.
XMXFN  X       XFERB   X       VSS sg13_hv_nmos w=8u l=0.45u ng=2    $ matches XNTS and XNTR of the cds
XMXFP  X       XFER    X       VDD sg13_hv_pmos w=8u l=0.45u ng=2    $ matches XPTS and XPTR of the cds

* FEEDBACK CAPACITOR UNITS
* 12 units of 83.3 fF, one instance each so that mismatch is drawn per unit
XC0A   top0 bottom0 cap_cmim w=7.45u l=7.45u   $ G0 unit, top plate on the X side, which is kept short
XC0B   top0 bottom0 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC0C   top0 bottom0 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC1A   top1 bottom1 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC2A   top2 bottom2 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC2B   top2 bottom2 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3A   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3B   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3C   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3D   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3E   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A
XC3F   top3 bottom3 cap_cmim w=7.45u l=7.45u   $ as XC0A

* GROUP 0
XMX0N  X       G0      top0    VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ X stays near V_CM, small to keep X light
XMX0P  X       G0B     top0    VDD sg13_hv_pmos w=1u l=0.4u ng=1     $ completes the gate
XMO0N  VOUT    G0      bottom0 VSS sg13_hv_nmos w=2u l=0.45u ng=1    $ output low half of the swing
XMO0P  VOUT    G0B     bottom0 VDD sg13_hv_pmos w=4u l=0.4u ng=1     $ output high half of the swing
XMHT0  top0    G0B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ holds the idle top plate at V_CM
XMHB0  bottom0 G0B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ holds the idle bottom plate at V_CM

* GROUP 1
XMX1N  X       G1      top1    VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ as group 0
XMX1P  X       G1B     top1    VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMO1N  VOUT    G1      bottom1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMO1P  VOUT    G1B     bottom1 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMHT1  top1    G1B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHB1  bottom1 G1B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1

* GROUP 2
XMX2N  X       G2      top2    VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ as group 0
XMX2P  X       G2B     top2    VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMO2N  VOUT    G2      bottom2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMO2P  VOUT    G2B     bottom2 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMHT2  top2    G2B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHB2  bottom2 G2B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1

* GROUP 3
XMX3N  X       G3      top3    VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ as group 0
XMX3P  X       G3B     top3    VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMO3N  VOUT    G3      bottom3 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMO3P  VOUT    G3B     bottom3 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMHT3  top3    G3B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMHB3  bottom3 G3B     VCM     VSS sg13_hv_nmos w=1u l=0.45u ng=1

.ends gainstage
