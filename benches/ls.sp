AMILOG level shifter delay from 1.2 V logic into 0.2 pF of switch gates

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vdd_d 0 {vdd_d}

* INPUT
* a 1.2 V logic edge of 0.5 ns through the route from the sequencer (500 Ohm, 100 fF)
VIN in_drive 0 PULSE(0 {vdd_d} 100n 0.5n 0.5n 400n 1u)
RIN in_drive in 500
CIN in 0 100f

* SHIFTER AND LOAD
XLS in out outb vdd vdd_d 0 ls
COUT out 0 0.2p
COUTB outb 0 0.2p

.tran 0.1n 1.2u

.control
set num_threads=1
run
let half_in = v(vdd_d)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran t_out_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran t_out_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran t_outb_fall trig v(in) val=$&half_in rise=1 targ v(outb) val=$&half_out fall=1
meas tran t_outb_rise trig v(in) val=$&half_in fall=1 targ v(outb) val=$&half_out rise=1
meas tran out_high find v(out) at=450n
meas tran out_low find v(out) at=950n
let t_delay_ns = max(max(t_out_rise, t_out_fall), max(t_outb_fall, t_outb_rise)) * 1e9
let out_swing_v = out_high - out_low
print t_delay_ns out_swing_v
.endc
.end
