.subckt testin ITEST TLINE TSTG TEST TESTB IB VTB VDD VSS
* BIAS
* both mirror branches are cut outside test mode, so testin then draws only IB
XMB IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA diode, long L to match XMBM
XMBM PD IB EN VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA into the pmos diode
XMEN EN TEST VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; enable, 2 mV drop at 5 uA
XMENH EN TEST VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1  ; holds the cut branch high outside test mode, else it floats on leakage
XMPD PD PD VDD VDD sg13_hv_pmos w=4u l=2u ng=1  ; pmos reference, 5 uA
XMOFF PD TEST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; holds the loads off outside test mode, gate load only

* REGULATED CASCODE
* The loop crosses at A gm_MC / C_pin, which moves a thousandfold with the tester current.
* A (about 200) sets the pin time constant at 20 pA, and the amplifier's own pole (about 4 MHz) the margin at 20 nA.
* Keep AMP short: 20 fF more on it costs about 14 degrees at 20 nA.
XMPL AMP PD VDD VDD sg13_hv_pmos w=8u l=2u ng=1  ; amplifier load, 10 uA, long L so XMA sets the gain
XMA AMP ITEST VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; gm 90 uS at 10 uA, L 2 for a gain of 200, its VGS (0.7 to 0.9 V) is the pin level
XMC TLINE AMP ITEST VSS sg13_hv_nmos w=2u l=0.45u ng=1  ; cascode, weak inversion from 20 pA to 20 nA, small gate keeps the amplifier pole high
XMAOFF AMP TESTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; turns XMC off outside test mode, so the idle pin is cut from the line
Cw_AMP AMP VSS 5f  ; local wire, amplifier output

* TEST GATE
* the pixel's test switch gate sits at VTB in test mode and at ground otherwise
XNTG VTB TEST TSTG VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; static gate load, minimum size
XPTG VTB TESTB TSTG VDD sg13_hv_pmos w=1u l=0.45u ng=1
XNOFF TSTG TESTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; grounds TSTG outside test mode

* IDLE LEVELS
* outside test mode the line and the pin carry no current and would float; the line is held at VTB,
* which keeps every test switch firmly off, and the pin at ground, so every node has an operating point
XKEEP TLINE TESTB VTB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; static, minimum size
XPOFF ITEST TESTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends testin
