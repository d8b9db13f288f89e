* lpf time constant at the nominal output, in the 1 MHz band (band=0) or the 100 kHz band (band=1)
.param band=0
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 10u
VENA ENA 0 {vdd}
VENB ENB 0 0
VFAST FAST 0 {vdd*(1-band)}
VSLOW SLOW 0 {vdd*band}

* SQDIV OUTPUT COPY
* 7.07/16 uA drawn from OUT, with the AC test current on top
IOUTC OUT 0 DC 0.4419u AC 1
XIDD IDL IDL 0 0 sg13_lv_nmos w=7u l=4u ng=7
XFLD FLR FLR 0 0 sg13_lv_nmos w=7u l=4u ng=7

VIOUT IOUT IOD 0
XLOAD IOD IOD 0 0 sg13_lv_nmos w=4u l=1u

XBIAS VDD 0 IREF ENA ENB VNB VNC VPB VPC FLR bias
XLPF VDD 0 OUT IDL IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW lpf

.control
set num_threads=1
op
let iout_dc_ua = 1e6*i(viout)
print iout_dc_ua
ac dec 50 100 100meg
let gain = mag(i(viout))
let gain0 = gain[0]
meas ac f3db when gain=gain0/sqrt(2) fall=1
let tau_us = 1e6/(2*pi*f3db)
let dc_gain = gain0
print tau_us dc_gain
.endc
.end
