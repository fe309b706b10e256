* COLUMN ON THE BENCH
* needs the V_LOG source VLOGS and the photocurrent source on PH; the switch inputs RST_PX, RS,
* TEST, SHS, SHR, XS, AZ, XFER, G0 to G3, WIN, WLO and BYP come from sequenced.inc or controls.inc
.include spice/column.spice
.include benches/include/photodiode.inc

* CURRENT TOLERANCE
* the photodiode node carries 1 fA to 1 uA, and ngspice's default current tolerance is 1 pA
.option abstol=1e-14

* SUPPLIES AND BENCH LEVELS
VDD VDD 0 {vdd}
VDDD VDD_D 0 {vdd_d}
VRSTS VRSTS 0 2.8
RRST VRSTS VRST 100
CPAD_VRST VRST 0 15p  ; analog pad of the reset level
RLOG VLOGS VLOG 1k
CPAD_VLOG VLOG 0 15p  ; analog pad of V_LOG
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 100meg  ; bias source output resistance

* COLUMN
XCOL PH VOUT VOUT ITEST IBIAS VRST VLOG RST_PX RS TEST SHS SHR XS AZ XFER G0 G1 G2 G3 WIN WLO BYP VDD VDD VDD_D 0 column
XPD PH 0 photodiode
CADC VOUT 0 2p  ; ADC sampling load
