.subckt ota INP INN OUT IB VDD VSS

* BIAS REFERENCE
XMB0   IB       IB       VSS      VSS  sg13_hv_nmos w=1.1u l=1u ng=1      $ 5 uA in, unit finger of every nmos mirror, long L for matching
XMB1   bias_p   IB       VSS      VSS  sg13_hv_nmos w=1.1u l=1u ng=1      $ 5 uA into the pmos reference
XMB2   bias_p   bias_p   VDD      VDD  sg13_hv_pmos w=3.5u l=1u ng=1      $ 5 uA, unit finger of every pmos mirror, gm/ID 6

* CASCODE BIASES
XMB3   cascode_p cascode_p pbot   VDD  sg13_hv_pmos w=2u l=0.4u ng=1      $ 5 uA, sets the pmos cascode gate one VSG below the bottom device
XMB4   pbot     cascode_p VDD     VDD  sg13_hv_pmos w=1.5u l=2u ng=1       $ triode, drops about 0.3 V as the headroom of M7 and M8
XMB5   cascode_p IB       VSS     VSS  sg13_hv_nmos w=1.1u l=1u ng=1      $ 5 uA
XMB6   cascode_n cascode_n nbot   VSS  sg13_hv_nmos w=3u l=0.45u ng=1     $ 5 uA, same current density as the nmos cascodes
XMB7   nbot     cascode_n VSS     VSS  sg13_hv_nmos w=1.5u l=5u ng=1       $ triode, drops about 0.47 V as the headroom of the sinks
XMB8   cascode_n bias_p  VDD      VDD  sg13_hv_pmos w=3.5u l=1u ng=1      $ 5 uA
XMB9   sink_n   bias_p   VDD      VDD  sg13_hv_pmos w=3.5u l=1u ng=1      $ 5 uA into the sink reference
XMBS   sink_n   sink_n   VSS      VSS  sg13_hv_nmos w=0.7u l=2u ng=1      $ one 22nd of XM3, own diode so the sinks run at lower gm/ID than IB
XCBS   sink_n   VSS      cap_cmim w=25.8u l=25.8u                          $ 1 pF, the sink gate carries the reference noise 22 times
XCBN   cascode_n VSS     cap_cmim w=25.8u l=25.8u                          $ 1 pF, filters the bias noise that the cascodes pass to the output
XCBI   IB       VSS      cap_cmim w=25.8u l=25.8u                          $ 1 pF, filters the noise of the bias block's mirror
XCBB   VDD      bias_p   cap_cmim w=25.8u l=25.8u                          $ 1 pF, as XCBI
XCBP   VDD      cascode_p cap_cmim w=25.8u l=25.8u                         $ 1 pF, as XCBN

* CLASS-AB BIASES
XMQP1  class_p1 class_p1 VDD      VDD  sg13_hv_pmos w=5u l=0.4u ng=1      $ replica of MPO, ratio trimmed for the drain voltage of MPO
XMQP2  class_p  class_p  class_p1 VDD  sg13_hv_pmos w=4u l=0.4u ng=1      $ replica of MABP at half its current density
XMQP3  class_p  IB       VSS      VSS  sg13_hv_nmos w=1.1u l=1u ng=1      $ 5 uA
XMQN1  class_n1 class_n1 VSS      VSS  sg13_hv_nmos w=1.25u l=0.45u ng=1  $ replica of MNO
XMQN2  class_n  class_n  class_n1 VSS  sg13_hv_nmos w=1u l=0.45u ng=1     $ replica of MABN at half its current density
XMQN3  class_n  bias_p   VDD      VDD  sg13_hv_pmos w=3.5u l=1u ng=1      $ 5 uA
XCQN   class_n  VSS      cap_cmim w=25.8u l=25.8u                          $ 1 pF, the class-AB gates pass their noise straight to the output devices
XCQP   VDD      class_p  cap_cmim w=25.8u l=25.8u                          $ 1 pF, as XCQN

* INPUT PAIR
XMT    tail     bias_p   VDD      VDD  sg13_hv_pmos w=77u l=1u ng=22      $ 120 uA tail, long L for common-mode rejection
XM1    fold_l   INN      tail     tail sg13_hv_pmos w=160u l=0.4u ng=16   $ gm/ID 14 for noise, bulk on the tail for headroom at V_CM
XM2    fold_r   INP      tail     tail sg13_hv_pmos w=160u l=0.4u ng=16   $ matched to XM1

* FOLDED CASCODE
XM3    fold_l   sink_n   VSS      VSS  sg13_hv_nmos w=15.4u l=2u ng=4    $ 110 uA sink, gm/ID 3.7 halves its noise against the pair, 60 mV above VDSAT at ff_hot
XM4    fold_r   sink_n   VSS      VSS  sg13_hv_nmos w=15.4u l=2u ng=4     $ matched to XM3
XM5    mirror   cascode_n fold_l  VSS  sg13_hv_nmos w=24u l=0.45u ng=4    $ 40 uA, gm/ID 14 puts the folding pole near 350 MHz
XM6    gate_n   cascode_n fold_r  VSS  sg13_hv_nmos w=24u l=0.45u ng=4    $ matched to XM5
XM7    top_l    mirror   VDD      VDD  sg13_hv_pmos w=6u l=0.5u ng=2     $ 45 uA, gm/ID 3.8 for noise, narrow so the mirror pole stays high
XM8    top_r    mirror   VDD      VDD  sg13_hv_pmos w=6u l=0.5u ng=2      $ matched to XM7
XM9    mirror   cascode_p top_l   VDD  sg13_hv_pmos w=28u l=0.4u ng=4     $ gm/ID 9, low-voltage cascode, half width for less mirror capacitance
XM10   gate_p   cascode_p top_r   VDD  sg13_hv_pmos w=28u l=0.4u ng=4     $ matched to XM9

* FLOATING CLASS-AB CONTROL
XMABP  gate_p   class_p  gate_n   VDD  sg13_hv_pmos w=16u l=0.4u ng=2     $ 20 uA, closes the translinear loop of MPO
XMABN  gate_p   class_n  gate_n   VSS  sg13_hv_nmos w=4u l=0.45u ng=1     $ 20 uA, closes the translinear loop of MNO

* OUTPUT STAGE
XMPO   OUT      gate_p   VDD      VDD  sg13_hv_pmos w=96u l=0.4u ng=24    $ about 125 uA quiescent, gm/ID 10
XMNO   OUT      gate_n   VSS      VSS  sg13_hv_nmos w=24u l=0.45u ng=24   $ same current, gm/ID 10

* MILLER COMPENSATION
XCMP   top_r    OUT      cap_cmim w=27.5u l=27.5u                         $ 1.13 pF, about 67 MHz in auto-zero at ff_hot, 66 deg there; settling pays (227 ns at ss_hot)
XCMN   fold_r   OUT      cap_cmim w=27.5u l=27.5u                         $ 1.13 pF, as XCMP
* No nulling resistor: the capacitors feed the cascodes' sources, so there is no right-half-plane zero
* to cancel. A series resistor put the capacitors' corner near 60 MHz and left the local loop through
* the cascode and the output device with almost no damping: it rang at 150 to 280 MHz in the hold
* between transfer and auto-zero and oscillated at ss_cold (notes/016).

.ends ota
