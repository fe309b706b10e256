# 070 Test pin leakage of the kit's analog pad cell

What failed: the tester model put the pin on a bare 15 pF capacitor. With the kit's analog pad
cell (sg13g2_IOPadAnalog, `.global sub!` grounded) on the pin, its clamps and diodes draw 0.23 nA
at tt, 0.70 nA at ss_hot and -0.31 nA at ff_hot with 0.8 V on the pad (own DC sweep of the cell
alone, 0.4 to 1.6 V, all four corners). That is ten to thirty times the 20 pA decade, so the node
saw the pad and not the tester.

Cause: a pA-level pin current can't be brought through a pad whose leakage is near a nanoampere.

Fix: the tester forces 1000 times the node current (20 nA to 20 uA) and testin divides it on chip.
The divider is three ratios (cascode split 9:10, pmos 25:1, nmos 36:1), each output one finger of its
input, so both sides run at equal current density. A first cut with an uncascoded nmos output at
L = 2 um read 7% high (output at 1.5 V, diode at 0.4 V); L = 4 um and a cascode at one VGS bring
the node current to within -2.3% and +4.5% of nominal over the four decades and corners (own DC
deck of testin, bias and the tester at each corner, line held at 1.5 V). The pad's leakage is at
most 3.5% of the 20 nA pin current. The bench tester now carries the kit cell, included from the
kit at run time.
