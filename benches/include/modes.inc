* HELD MODE INPUTS
* needs .params tstart, test_en, region and osel; the window stays in its upper position
VSTART STARTS 0 PWL(0 0 {tstart} 0 {tstart + 2n} {vdd_d})
VTEN TEN 0 {test_en*vdd_d}
VREG REGS 0 {region*vdd_d}
VOSEL OSELS 0 {osel*vdd_d}
VWPOS WPOSS 0 0
