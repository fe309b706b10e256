AMILOG start-up of the whole column after a 10 us supply ramp, the sequencer in reset until the first clock after it
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/photodiode.inc
.option abstol=1e-14
.param trelease=11u

* SUPPLIES
* both supplies ramp from 0 over 10 us; the bench's 10 uA bias source is on from the start
VDD VDD 0 PWL(0 0 10u {vdd})
VDDD VDD_D 0 PWL(0 0 10u {vdd_d})
VRST VRST 0 PWL(0 0 10u 2.8)
VLOG VLOG 0 PWL(0 0 10u 3.0)
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 100meg

* AMPLIFIER CURRENT PROBE
VAMP VDD VDDA 0

* LOGIC INPUTS
* The sequencer's outputs under reset, ramping with VDD_D: pixel reset on, row select and test off,
* the sampling switches and auto-zero closed, gain 1, window off. RST_N is released at the end of the
* ramp, and BYP falls at the first edge of the 1 MHz clock after it, through the 1 kOhm and 2 ns edge
* of the bench's logic drive.
VON ON 0 PWL(0 0 10u {vdd_d})
VOFF OFF 0 0
VBYP BYPS 0 PWL(0 0 10u {vdd_d} {trelease} {vdd_d} {trelease + 2n} 0)
RBYP BYPS BYP 1k

* COLUMN
XCOL PH VOUT VOUT ITEST IBIAS VRST VLOG ON OFF OFF ON ON ON ON OFF ON ON ON ON OFF OFF BYP VDD VDDA VDD_D 0 column
XPD PH 0 photodiode
* The pin carries its package capacitance alone: with the kit's pad cell on it the run had not passed
* the ramp after 30 minutes at tt, and the pad cell's own start-up belongs to the pad ring.
CPAD ITEST 0 15p
CADC VOUT 0 2p

* The judged nodes must be quiet over the last 5 us, which the post script checks.
* A maximum step above 10 ns stopped the ramp at ss with a time step too small.
.tran 10n 26u

.control
set num_threads=1
save i(vamp) i(vdd) v(vdd) v(vdd_d) v(on) v(off) v(byp) v(vout) v(xcol.vcm) v(xcol.nb)
+ v(xcol.xbias.nbd) v(xcol.xref.pr) v(xcol.xref.prd)
+ v(xcol.rsth) v(xcol.rstb) v(xcol.testh) v(xcol.testhb) v(xcol.shsh) v(xcol.shshb) v(xcol.shrh) v(xcol.shrhb)
+ v(xcol.xsh) v(xcol.xshb) v(xcol.azh) v(xcol.azhb) v(xcol.xfh) v(xcol.xfhb) v(xcol.winh) v(xcol.winhb)
+ v(xcol.g0h) v(xcol.g0hb) v(xcol.g1h) v(xcol.g1hb) v(xcol.g2h) v(xcol.g2hb) v(xcol.g3h) v(xcol.g3hb)
+ v(xcol.wloh) v(xcol.wlohb) v(xcol.byph) v(xcol.byphb) v(xcol.rsh) v(xcol.rshb)
run
write startup.raw
.endc
.end
