* supply-good threshold on a slow supply ramp
.param iref=10u

* SUPPLY RAMP
* 0.024 V/us at 1.2 V, well below the slope that the supply-slope detector reacts to
VDD VDD 0 PWL(0 0 50u {vdd})
VREF REFS 0 {vdd}
IREF REFS IREF {iref}
REN VDD EN 1k

XFLD FLR FLR 0 0 sg13_lv_nmos w=7u l=4u ng=7
XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias
XWAKE VDD 0 EN ENA ENB FILT VNB VNC VPB VPC 0 FAST SLOW wake

* FILTER AS THE PRESET LOAD
* The load current follows the supply, so that no current is forced out of an unpowered node at t = 0.
IOUTC OUT 0 PWL(0 0 50u 0.4419u)
XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u
XLPF VDD 0 OUT IDL IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW lpf

.control
set num_threads=1
save v(vdd) v(xwake.nb)
tran 20n 50u 0 20n
* The logic is not valid below about 0.4 V, and the flag can drop again for a moment when the
* preset releases the bias lines, so the first fall after 20 us is taken.
let flag = v(xwake.nb) - v(vdd)/2
meas tran t_good when flag=0 fall=1 td=20u
meas tran threshold_v find v(vdd) at=t_good
print threshold_v
.endc
.end
