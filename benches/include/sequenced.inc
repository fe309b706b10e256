* SEQUENCER ALONE
* The logic pass of a sequenced bench: the co-simulated RTL, its kit drivers, the route and the
* level shifters' input capacitance as its load. Needs .params tint, tint_later and tint_at
* (TINT 1 to 15), gain (1 to 4) and tclk, the .model amilog_seq_sim line and the sources STARTS,
* TEN, REGS, OSELS and WPOSS (modes.inc has them held).
.include benches/include/sequencer.inc

* CLOCK AND STATIC INPUTS
* The clock drives only the co-simulated RTL, so it is a digital source with 2 ns edges; an
* analog clock would force about 30 time steps a cycle on the whole column.
VCLKCTL CLKCTL 0 0.5
ACLK CLKCTL CLK bench_clock
.model bench_clock d_osc cntl_array=[0 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 rise_delay=2n fall_delay=2n
* logic levels through 1 kOhm, edges of 2 ns
VRSTN RSTNS 0 PWL(0 0 {2*tclk} 0 {2*tclk + 2n} {vdd_d})
RRSTN RSTNS RST_N 1k
RSTART STARTS START 1k
RTEN TEN TEST_EN 1k
RREG REGS REGION 1k
ROSEL OSELS OSEL 1k
RWPOS WPOSS WPOS 1k
VGA0 GA0 0 {(gain - 1 - 2*floor((gain - 1)/2))*vdd_d}
RGA0 GA0 GAIN0 1k
VGA1 GA1 0 {floor((gain - 1)/2)*vdd_d}
RGA1 GA1 GAIN1 1k
* TINT holds tint and changes to tint_later at tint_at, for a tester that sets it between regions
.func tbit(value, k) {(floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1)))*vdd_d}
VTI0 TI0 0 PWL(0 {tbit(tint, 0)} {tint_at} {tbit(tint, 0)} {tint_at + 2n} {tbit(tint_later, 0)})
RTI0 TI0 TINT0 1k
VTI1 TI1 0 PWL(0 {tbit(tint, 1)} {tint_at} {tbit(tint, 1)} {tint_at + 2n} {tbit(tint_later, 1)})
RTI1 TI1 TINT1 1k
VTI2 TI2 0 PWL(0 {tbit(tint, 2)} {tint_at} {tbit(tint, 2)} {tint_at + 2n} {tbit(tint_later, 2)})
RTI2 TI2 TINT2 1k
VTI3 TI3 0 PWL(0 {tbit(tint, 3)} {tint_at} {tbit(tint, 3)} {tint_at + 2n} {tbit(tint_later, 3)})
RTI3 TI3 TINT3 1k

XSEQ CLK RST_N START TEST_EN REGION OSEL WPOS GAIN0 GAIN1 TINT0 TINT1 TINT2 TINT3
+ RST_PX_DRV RS_DRV TEST_DRV SHS_DRV SHR_DRV XS_DRV AZ_DRV XFER_DRV G0_DRV G1_DRV G2_DRV G3_DRV WIN_DRV WLO_DRV
+ DEC0_DRV DEC1_DRV DONE_DRV BYP_DRV VDD_D 0 sequencer

.include benches/include/route.inc

* LOAD
* Each level shifter of spice/column.spice takes 21 fF of charge-equivalent capacitance at its
* input (the charge of a 0 to VDD_D edge over VDD_D, Miller included: 21.1 fF at tt, 19.2 fF at
* ss, 0 C, VDD_D 1.08 V, 22.8 fF at ff, 70 C, VDD_D 1.32 V), so the logic pass loads each route
* with a capacitor of that size instead of the shifters' 221 transistors. Over the whole test-mode
* sequence at tt the driver edges move by at most 31 ps against a pass with the shifters, and the
* pass takes 23 s (notes/018). Pass 2 has the real shifters.
VDDDL VDD_D 0 {vdd_d}
CLS_RST_PX RST_PX 0 21f
CLS_RS RS 0 21f
CLS_TEST TEST 0 21f
CLS_SHS SHS 0 21f
CLS_SHR SHR 0 21f
CLS_XS XS 0 21f
CLS_AZ AZ 0 21f
CLS_XFER XFER 0 21f
CLS_G0 G0 0 21f
CLS_G1 G1 0 21f
CLS_G2 G2 0 21f
CLS_G3 G3 0 21f
CLS_WIN WIN 0 21f
CLS_WLO WLO 0 21f
CLS_BYP BYP 0 21f
