.subckt testin ITEST TLINE TSTG TEST TESTB IB VTB VDD VSS
* BIAS
* both bias branches are cut outside test mode, so testin then draws only IB
XMB IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA diode, long L to match XMBM
XMBM PD IB EN VSS sg13_hv_nmos w=10u l=2u ng=1  ; 5 uA into the pmos diode
XMEN EN TEST VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1  ; enable, 2 mV drop at 5 uA
XMENH EN TEST VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1  ; holds the cut branch high outside test mode, else it floats on leakage
XMPD PD PD VDD VDD sg13_hv_pmos w=4u l=2u ng=1  ; pmos reference, 5 uA
XMOFF PD TEST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; holds the loads off outside test mode, gate load only

* REGULATED CASCODE
* The tester sinks 1000 times the node current (20 nA to 20 uA) and the pin is held near one VGS of XMA.
* XMC's gm moves about 300-fold over that range, so the amplifier's gain is held down where XMC's gm
* is large: XMG shares XMC's gate and source, carries a fixed tenth of the pin current and loads AMP
* with a tenth of XMC's gm. Keep AMP short: its capacitance sets the second pole. More current in
* the amplifier lowers AMP's resistance faster than it raises XMA's gm, so the second pole moves out
* more than the crossover: at 10 uA the loop kept 59.7 deg at ss_cold with bcs passives (20 nA,
* 12 pF), at 12.5 uA 61.9 deg.
XMPL AMP PD VDD VDD sg13_hv_pmos w=10u l=2u ng=1  ; amplifier load, 12.5 uA for the second pole, see above
XMA AMP ITEST VSS VSS sg13_hv_nmos w=10u l=2u ng=1  ; gm 98 uS at 12.5 uA, its VGS (0.7 to 0.9 V) is the pin level
XMC DIN AMP ITEST VSS sg13_hv_nmos w=18u l=2u ng=9  ; cascode, nine fingers of 2/2 um, L 2 so its drain moves the split little
XMG AMP AMP ITEST VSS sg13_hv_nmos w=2u l=2u ng=1  ; one finger of XMC, so it takes a tenth of the pin current
XMAOFF AMP TESTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; turns XMC and XMG off outside test mode, so the idle pin is cut from the line
Cw_AMP AMP VSS 5f  ; local wire, amplifier output

* DIVIDER
* 1000:1 in three ratios (XMC to XMG 9:10, pmos 25:1, nmos 36:1). Each output is one finger of its
* input, so both sides run at equal current density at every pin current and a ratio error is the same
* at every decade. The two stages give the same matching as one 1000:1 mirror for a tenth of the area.
XMPI DIN DIN VDD VDD sg13_hv_pmos w=100u l=4u ng=25  ; 25 fingers of 4/4 um, 0.7 nA to 0.7 uA a finger
XMPO NM DIN VDD VDD sg13_hv_pmos w=4u l=4u ng=1  ; one finger of XMPI
XMPCUT DIN TEST VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  ; holds the divider off outside test mode
XMNI NM NM VSS VSS sg13_hv_nmos w=72u l=4u ng=36  ; 36 fingers of 2/4 um, 20 pA to 20 nA a finger
XMNO NK NM VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; one finger of XMNI
XMNK TLINE IB NK VSS sg13_hv_nmos w=2u l=1u ng=1  ; cascode at one VGS, so XMNO's drain sits near XMNI's (7% ratio error without it)
XMNCUT NM TESTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; holds the output off outside test mode

* TEST GATE
* the pixel's test switch gate sits at VTB in test mode and at ground otherwise
XNTG VTB TEST TSTG VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; static gate load, minimum size
XPTG VTB TESTB TSTG VDD sg13_hv_pmos w=1u l=0.45u ng=1
XNOFF TSTG TESTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; grounds TSTG outside test mode

* IDLE LEVELS
* Outside test mode the line is held at IB, one VGS above ground, which keeps every test switch off
* (gate at ground) and sits below the line's level in test mode. The line then starts from below, where
* the reset pixel's test switch pulls it up as a follower, instead of slewing down on the node current.
* The pin is held at IB as well, near its test level, so the tester's current at the start of test
* mode does not pull the pad below ground (a pin held at ground stalled the testmode bench on the
* pad's protection diode).
XKEEP TLINE TESTB IB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  ; static, minimum size
XPOFF ITEST TESTB IB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends testin
