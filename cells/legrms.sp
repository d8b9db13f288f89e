.subckt legrms VDD VSS INP INN IREF EN BAND IOUT
XBIAS VDD VSS IREF ENA ENB VNB VNC VPB VPC ID bias
XWAKE VDD VSS EN ENA ENB FILT VNB VNC VPB VPC BAND FAST SLOW wake
XSQ VDD VSS INP INN ID OUT VNB VNC VPB VPC ENA ENB sqdiv
XLPF VDD VSS OUT ID IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW lpf
.ends
