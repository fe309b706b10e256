.subckt ls IN OUT OUTB VDD VDD_D VSS

* INPUT INVERTER
XMLN inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; speed, drives one hv gate
XMLP inb IN VDD_D VDD_D sg13_lv_pmos w=1u l=0.13u ng=1      ; speed, balances the nmos

* LATCH
XMN1 a IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4            ; speed, overpowers MP1 with 1.08 V gate drive
XMN2 b inb VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4           ; speed, overpowers MP2 with 1.08 V gate drive
XMP1 a b VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1              ; weak pull-up, flips down to VDD_D 0.8 V at ss_cold
XMP2 b a VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1              ; weak pull-up, flips down to VDD_D 0.8 V at ss_cold

* The keeper pulls b low while a is high and is off in the other state, so it adds no static
* current. It breaks the symmetry, so power-up with VDD_D low or an unknown IN gives OUT low.
XMK b a VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1               ; power-up state, weak against MN1 and MP2

* OUT DRIVER
XMN3 out_pre b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       ; speed, light load on the latch
XMP3 out_pre b VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1        ; speed, light load on the latch
XMN4 OUT out_pre VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2     ; speed, 0.2 pF of switch gates
XMP4 OUT out_pre VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2      ; speed, 0.2 pF of switch gates

* OUTB DRIVER
XMN5 outb_pre a VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      ; speed, light load on the latch
XMP5 outb_pre a VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1       ; speed, light load on the latch
XMN6 OUTB outb_pre VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2   ; speed, 0.2 pF of switch gates
XMP6 OUTB outb_pre VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2    ; speed, 0.2 pF of switch gates

.ends ls
