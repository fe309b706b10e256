# Operating point failed with the sampling plates floating

- Failed: the first column transients stopped before they started ("gmin stepping failed", then "Transient op failed"), with every node nan.
- Cause: at the operating point every switch of the cds, the auto-zero switch and the idle test line and pin left nodes that touch only capacitors and off devices. The solver had only junction leakage to place them.
- Fix: at rest the sequencer closes SHS, SHR, XS and AZ and holds the pixel in reset; these leave the logic inverted, so the simulator's start, with every co-simulated output at 0, is the rest state. The amplifier also stays in auto-zero through the frame until one cycle before the transfer, so its input never floats for an integration. Outside test mode testin holds the line at VTB and the pin at ground.
- Shown by: an own operating point of the column with held inputs at tt, before and after.
