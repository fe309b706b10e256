* TESTER
* current sink behind its channel (50 Ohm, 5 pF) and the kit's analog pad (Liberty: 12 to 15 pF at padres)
* DEC selects 20 nA, 2 nA, 200 pA or 20 pA; EN at VDD_D turns the sink on
.subckt tester PIN DEC0 DEC1 EN VSS cpad=15p
CPAD PIN VSS {cpad}
RCH PIN CH 50
CCH CH VSS 5p
BSINK CH VSS I = v(EN) > 0.6 ? (v(DEC1) > 0.6 ? (v(DEC0) > 0.6 ? 20p : 200p) : (v(DEC0) > 0.6 ? 2n : 20n)) : 0
.ends tester
