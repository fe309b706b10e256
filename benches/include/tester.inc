* TESTER
* The tester sinks 1000 times the node current (20 uA, 2 uA, 200 nA or 20 nA as DEC selects) behind its
* channel (50 Ohm, 5 pF). The pin carries the kit's analog pad cell, with its clamps, diodes and secondary
* protection (about 0.26 pF), and the bond pad and package (cpad, 12 to 15 pF). The pad cell's rails
* are the column's: iovdd VDD, vdd VDD_D, both grounds VSS. PIN is the pad cell's padres, the core side
* of its secondary protection. EN at VDD_D turns the sink on.
.subckt tester PIN DEC0 DEC1 EN VDD VDD_D VSS cpad=15p
XPAD VSS VDD_D VSS VDD PAD PIN sg13g2_IOPadAnalog
CPKG PAD VSS {cpad}
RCH PAD CH 50
CCH CH VSS 5p
BSINK CH VSS I = v(EN) > 0.6 ? (v(DEC1) > 0.6 ? (v(DEC0) > 0.6 ? 20n : 200n) : (v(DEC0) > 0.6 ? 2u : 20u)) : 0
.ends tester

* The pad cell's resistors take their substrate from the global node sub!, which must be grounded, or
* the pad reads microamperes.
.global sub!
VSUB sub! 0 0
