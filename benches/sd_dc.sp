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
XLPF VDD 0 OUTL IDL IOUT FILT VNB VNC VPB VPC ENA ENB lpf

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
.endc
.end
