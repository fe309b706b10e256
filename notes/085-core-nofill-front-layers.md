# 085 Activ and GatPoly nofill over the pair broke LVS

What failed: with nofill rectangles on every fill layer over the input pair (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, datatype 23), LVS failed (`signoff run signoff/core.toml --only lvs`). It found 60 pmos devices in the layout against 26 in the schematic, ports X and VCM each lacking a pmos gate, and the pair's fold and tail nets split.

Cause: Magic's IHP technology reads the Activ and GatPoly nofill layers as obstructions in the diffusion and poly planes. Where the nofill covered the pair's gate straps and diffusion, Magic cut them, and the pair came apart into more devices and nets than the schematic has.

Fix: the Activ and GatPoly nofill shapes are the exclusion areas less the drawn Activ and GatPoly. They still keep the kit's fill out of the gaps, because the fill keeps its own distance from drawn shapes. The metal nofill layers cover the whole area. LVS then matched (81 devices and 18 ports).
