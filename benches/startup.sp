AMILOG start-up after a 10 us supply ramp: amplifier current and level-shifter outputs
.include $ROOT/spice/bias.spice

* SUPPLIES
* both supplies ramp from 0 over 10 us; the bench's 10 uA bias source is on from the start
VDD VDD 0 PWL(0 0 10u {vdd})
VDDD VDD_D 0 PWL(0 0 10u {vdd_d})
VRST VRST 0 PWL(0 0 10u 2.8)
VLOG VLOG 0 PWL(0 0 10u 3.0)
IBIAS VDD IBIAS 10u
RBIAS VDD IBIAS 100meg
VAMM VDD VDDA 0  ; gain stage supply, for its current

* LOGIC INPUTS
* auto-zero closed, gain 1, everything else open; inputs ramp with VDD_D
VAZ AZ 0 PWL(0 0 10u {vdd_d})
VXFER XFER 0 0
VSHS SHS 0 0
VSHR SHR 0 0
VXS XS 0 PWL(0 0 10u {vdd_d})
VG G 0 PWL(0 0 10u {vdd_d})
VWIN WIN 0 0

* BLOCKS
XBIAS IBIAS NB IBO IBR IBT VTB VDD 0 bias
XREF IBR VCM VW VRW WINH WINHB VRST VLOG VDD 0 refgen
XCDS COL X VCM VW VRW SHSH SHSHB SHRH SHRHB XSH XSHB XFH XFHB VDD 0 cds
XGAIN X VCM VOUT AZH AZHB XFH XFHB GH GH GH GH GHB GHB GHB GHB IBO VDDA 0 gainstage
XLAZ AZ AZH AZHB VDD VDD_D 0 ls
XLXF XFER XFH XFHB VDD VDD_D 0 ls
XLSHS SHS SHSH SHSHB VDD VDD_D 0 ls
XLSHR SHR SHRH SHRHB VDD VDD_D 0 ls
XLXS XS XSH XSHB VDD VDD_D 0 ls
XLG G GH GHB VDD VDD_D 0 ls
XLWIN WIN WINH WINHB VDD VDD_D 0 ls
VCOL COL 0 1.5
CADC VOUT 0 2p

.tran 10n 60u

.control
set num_threads=1
save i(vamm) v(vdd) v(vdd_d) v(az) v(xfer) v(shs) v(shr) v(xs) v(g) v(win) v(azh) v(xfh) v(shsh) v(shrh) v(xsh) v(gh) v(winh) v(azhb) v(xfhb) v(shshb) v(shrhb) v(xshb) v(ghb) v(winhb)
run
write startup.raw
.endc
.end
