.subckt sqdiv VDD VSS INP INN ID OUT VNB VNC VPB VPC ENA ENB
XCORE VDD VSS INP INN ID VX VPED D3 VNB VNC VPB VPC ENA ENB tl_core
XCTRL VDD VSS ID OUT VX VPED D3 VNB VNC VPB VPC ENA ENB cm_ctrl
.ends
