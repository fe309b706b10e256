AMILOG start-up of the whole column after a 10 us supply ramp, logic inputs at the sequencer's reset state
.include $ROOT/spice/column.spice
.include $ROOT/benches/include/photodiode.inc
.option abstol=1e-14

* SUPPLIES
* both supplies ramp from 0 over 10 us; the bench's 10 uA bias source is on from the start
VDD VDD 0 PWL(0 0 10u {vdd})
VDDD VDD_D 0 PWL(0 0 10u {vdd_d})
VRST VRST 0 PWL(0 0 10u 2.8)
VLOG VLOG 0 PWL(0 0 10u 3.0)
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 100meg

* LOGIC INPUTS
* the sequencer's outputs under reset, ramping with VDD_D: pixel reset on, row select and test off,
* the sampling switches and auto-zero closed, gain 1, window off, filter bypass on
VON ON 0 PWL(0 0 10u {vdd_d})
VOFF OFF 0 0

* COLUMN
XCOL PH VOUT ITEST IBIAS VRST VLOG ON OFF OFF ON ON ON ON OFF ON ON ON ON OFF OFF ON VDD VDD VDD_D 0 column
XPD PH 0 photodiode
* The pin carries its package capacitance alone: with the kit's pad cell on it the run had not passed
* the ramp after 30 minutes at tt, and the pad cell's own start-up belongs to the pad ring.
CPAD ITEST 0 15p
CADC VOUT 0 2p

.tran 10n 60u

.control
set num_threads=1
save i(vdd) v(vdd) v(vdd_d) v(on) v(vout) v(ph) v(vrst) v(itest) v(xcol.vcm) v(xcol.x) v(xcol.col) v(xcol.tline) v(xcol.vtb)
+ v(xcol.rsth) v(xcol.rstb) v(xcol.testh) v(xcol.testhb) v(xcol.shsh) v(xcol.shshb) v(xcol.shrh) v(xcol.shrhb)
+ v(xcol.xsh) v(xcol.xshb) v(xcol.azh) v(xcol.azhb) v(xcol.xfh) v(xcol.xfhb) v(xcol.winh) v(xcol.winhb)
+ v(xcol.g0h) v(xcol.g0hb) v(xcol.g1h) v(xcol.g1hb) v(xcol.g2h) v(xcol.g2hb) v(xcol.g3h) v(xcol.g3hb)
+ v(xcol.wloh) v(xcol.wlohb) v(xcol.byph) v(xcol.byphb) v(xcol.rsh) v(xcol.rshb)
run
write startup.raw
.endc
.end
