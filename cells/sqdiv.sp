.subckt sqdiv VDD VSS INP INN ID OUT VNB VNC VPB VPC ENA ENB
XCORE VSS INP INN N3 SA SB G1 G2 YA YB VPF ID VNB VNC tl_core
XDRV VDD VSS INP INN N3 SA SB G1 G2 YA YB VPF D3 VX VPED VNB VNC VPB VPC ENA ENB tl_drive
XCTRL VDD VSS ID OUT VX VPED D3 SA SB VNB VNC VPB VPC ENA ENB cm_ctrl
.ends
