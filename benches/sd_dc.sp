* sqdiv DC transfer against Iin^2/(4 Id)
.include cells/sqdiv.sp
.include cells/tl_drive.sp
.include cells/cm_ctrl.sp
.include cells/lpf.sp
.include cells/bias.sp

VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 10u
VENA ENA 0 {vdd}
VENB ENB 0 0

* DIVISOR
* Id comes from the bench alone, so the floor and the lpf divisor copy go to dummy diodes
IDIV VDD ID 10u
XFLD FLR FLR 0 0 sg13_lv_nmos w=7u l=4u ng=7
XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7

* SIGNAL
ISIG INN INP 0
RSRC INN INP 100k

* OUTPUT INTO THE FILTER
VOUTM OUTL OUT 0
VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias
XSQ VDD 0 INP INN ID OUT VNB VNC VPB VPC ENA ENB sqdiv
XLPF VDD 0 OUTL IDL IOUT FILT VNB VNC VPB VPC ENA ENB ENA ENB lpf

.control
set num_threads=1
dc ISIG -30u 30u 1u
let iin = "i-sweep"
let iout = 16*i(voutm)
let id = 10u + 0*iin
let follower = v(xsq.sa) - v(xsq.sb)
let loss = (v(inn) - v(inp))/100k
let copy_vds = vecmin(v(xsq.xctrl.ock))
let casc_vds = vecmin(v(out) - v(xsq.xctrl.ock))
set wr_singlescale
set wr_vecnames
wrdata sd_dc.dat iin iout id
meas dc offset_at_10u find follower when iin=10u
let follower_offset_uv = offset_at_10u*1e6
meas dc loss_at_10u find loss when iin=10u
let input_loss_10u_pct = 100*loss_at_10u/10u
let copy_vds_min_mv = 1e3*copy_vds
let casc_vds_min_mv = 1e3*casc_vds
print follower_offset_uv input_loss_10u_pct copy_vds_min_mv casc_vds_min_mv

* SMALL DIVISORS
* Printed only: the offset at zero input and the error at Iin = +/-Id. A negative offset is
* clipped by the output copy, so the zero-input figure reads 0 and the error goes negative.
alter @idiv[dc]=5u
dc ISIG -6u 6u 0.25u
let iout5 = 16*i(voutm)
meas dc out0_5u find iout5 at=0
meas dc outp_5u find iout5 at=5u
meas dc outn_5u find iout5 at=-5u
let offset_id5_na = 1e9*out0_5u
let err_id5_pct = 100*((outp_5u + outn_5u)/2 - 1.25u)/1.25u
print offset_id5_na err_id5_pct
alter @idiv[dc]=2u
dc ISIG -3u 3u 0.1u
let iout2 = 16*i(voutm)
meas dc out0_2u find iout2 at=0
meas dc outp_2u find iout2 at=2u
meas dc outn_2u find iout2 at=-2u
let offset_id2_na = 1e9*out0_2u
let err_id2_pct = 100*((outp_2u + outn_2u)/2 - 0.5u)/0.5u
print offset_id2_na err_id2_pct
.endc
.end
