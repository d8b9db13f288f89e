* divisor floor current with the IP enabled
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 10u
* EN rises after t = 0, so that the operating point is the power-down state, which has no latch
* to resolve.
VEN EN 0 PULSE(0 {vdd} 100n 10n 10n 1 2)

* DIVISOR INPUT
VFLR FLR FLD 0
XDIV FLD FLD 0 0 sg13_lv_nmos w=7u l=4u ng=7

XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias
XWAKE VDD 0 EN ENA ENB FILT VNB VNC VPB VPC 0 FAST SLOW wake

* FILTER AS THE PRESET LOAD
IOUTC OUT 0 0.4419u
XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u
XLPF VDD 0 OUT IDL IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW lpf

.control
set num_threads=1
save i(vflr)
tran 10n 4u 0 10n
meas tran iflr avg i(vflr) from=3u to=4u
let floor_na = 1e9*iflr
print floor_na
.endc
.end
