.subckt cm_ctrl VDD VSS ID OUT VX VPED D3 VNB VNC VPB VPC ENA ENB

* DIVISOR INPUT
* same 1 uA per um density as the 3 Id copies in the core
XDV1 ID VNC DVK VSS sg13_lv_nmos w=7u l=1u ng=7
XDV0 DVK ID VSS VSS sg13_lv_nmos w=7u l=4u ng=7

* COMMON-MODE AMPLIFIER
* sized to sit near the gate-drive nodes D1/D2 at the 1 uA pedestal, so that all three sense devices see one VDS
XMI VX D3 MIS VDD sg13_lv_pmos w=2u l=1u
* opens the amplifier in power-down, so D3 can rest at VSS with no supply across the D3 sense device
XMIS MIS ENB VDD VDD sg13_lv_pmos w=4u l=0.5u
XCC ZC VDD cap_cmim w=28u l=28u
XRZC D3 ZC VSS rppd w=0.5u l=20u b=0
XMX VX VX VSS VSS sg13_lv_nmos w=8u l=1u ng=16

* PEDESTAL REFERENCE
XPR1 VPED VNC PRK VSS sg13_lv_nmos w=1u l=1u
XPR0 PRK VNB VSS VSS sg13_lv_nmos w=1u l=4u
XPD VPED VPED VDD VDD sg13_lv_pmos w=8u l=4u ng=16

* OUTPUT COPY
* 3/N of the master, less 3/N of the pedestal, N = 16
XOC1 OUT VNC OCK VSS sg13_lv_nmos w=1.5u l=1u ng=3
XOC0 OCK VX VSS VSS sg13_lv_nmos w=1.5u l=1u ng=3
XOP1 OUT VPC OPK VDD sg13_lv_pmos w=0.4u l=1u
XOP0 OPK VPED VDD VDD sg13_lv_pmos w=1.5u l=4u ng=3

* POWER-DOWN
XPDX VX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDP VPED ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
