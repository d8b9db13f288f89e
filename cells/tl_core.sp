.subckt tl_core VDD VSS INP INN VDIV VX VPED D3 VNB VNC VPB VPC ENA ENB

* TRANSLINEAR LOOP
* W/L = 8 keeps the loop in strong inversion up to 67.5 uA within the ss_cold headroom
XM1 INP G1 S1 SA sg13_lv_pmos w=8u l=1u ng=2
XM2 INN G2 S2 SA sg13_lv_pmos w=8u l=1u ng=2
XM3 N3 G3 S3 SB sg13_lv_pmos w=8u l=1u ng=2

* GATE AVERAGING
* 200 k is 40 times 1/gm of the loop devices; the driven gates supply its current
XR1 G1 G3 VSS rhigh w=0.5u l=72u b=0
XR2 G2 G3 VSS rhigh w=0.5u l=72u b=0
* matched bypass so that G3 follows the average above the RC corner
XC1 G1 G3 cap_cmim w=14u l=14u
XC2 G2 G3 cap_cmim w=14u l=14u

* FOLLOWER A, COMMON SOURCE OF M1/M2
XFA YA VPF SA SA sg13_lv_pmos w=4u l=2u ng=2
* shunt sized for 2 Icm up to 80 uA at about 0.15 V across it
XSA SAF YA VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8
XFAN1 YA VNC FAK VSS sg13_lv_nmos w=8u l=1u ng=8
XFAN0 FAK VNB VSS VSS sg13_lv_nmos w=8u l=4u ng=8
XKA ZA VDD cap_cmim w=44u l=44u
XRZA YA ZA VSS rppd w=1u l=12u b=0

* FOLLOWER B, SOURCE OF M3
* a half-scale copy of follower A, which carries twice the current at zero input
XFB YB VPF SB SB sg13_lv_pmos w=2u l=2u
XSB SBF YB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
XFBN1 YB VNC FBK VSS sg13_lv_nmos w=4u l=1u ng=4
XFBN0 FBK VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XKB ZB VDD cap_cmim w=31u l=31u
XRZB YB ZB VSS rppd w=0.5u l=12u b=0

* FOLLOWER REFERENCE
* 4 uA through 37.5 k puts both common sources about 0.15 V below VDD
XRPF VDD PF1 VSS rhigh w=1u l=40u b=0
XFR PF1 VPF VPF PF1 sg13_lv_pmos w=1u l=2u
XFRN1 VPF VNC FRK VSS sg13_lv_nmos w=2u l=1u ng=2
XFRN0 FRK VNB VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* DRAIN SENSE REFERENCE
* VC sits one Mc gate drive above the target drain voltage of M1 to M3
XCRP VC VPB VDD VDD sg13_lv_pmos w=2u l=4u
XCR1 VC VC CR1 VSS sg13_lv_nmos w=1u l=1u
XCR0 CR1 CR1 VSS VSS sg13_lv_nmos w=1.5u l=4u

* GATE DRIVE, M1
XC1S D1 VC INP VSS sg13_lv_nmos w=4u l=1u
XL1 D1 VPB VDD VDD sg13_lv_pmos w=8u l=4u ng=4
* follower: wide and short for a low VGS, so G1 reaches 0.6 V
XB1 VDD D1 G1 VSS sg13_lv_nmos w=4u l=1u
XB1S G1 ENA B1K VSS sg13_lv_nmos w=2u l=0.13u
XB1N B1K VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XK1 Z1 VSS cap_cmim w=18u l=18u
XRZ1 D1 Z1 VSS rppd w=0.5u l=10u b=0

* GATE DRIVE, M2
XC2S D2 VC INN VSS sg13_lv_nmos w=4u l=1u
XL2 D2 VPB VDD VDD sg13_lv_pmos w=8u l=4u ng=4
XB2 VDD D2 G2 VSS sg13_lv_nmos w=4u l=1u
XB2S G2 ENA B2K VSS sg13_lv_nmos w=2u l=0.13u
XB2N B2K VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XK2 Z2 VSS cap_cmim w=18u l=18u
XRZ2 D2 Z2 VSS rppd w=0.5u l=10u b=0

* DRAIN HOLD, M3
XC3S D3 VC N3 VSS sg13_lv_nmos w=4u l=1u
XL3 D3 VPB VDD VDD sg13_lv_pmos w=8u l=4u ng=4

* COMMON-MODE SINKS
* 3 Id into each drain, plus the 2 uA that its sense device brings in
XDP1 INP VNC DPK VSS sg13_lv_nmos w=21u l=1u ng=21
XDP0 DPK VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21
XDN1 INN VNC DNK VSS sg13_lv_nmos w=21u l=1u ng=21
XDN0 DNK VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21
XD31 N3 VNC D3K VSS sg13_lv_nmos w=21u l=1u ng=21
XD30 D3K VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21
XBP1 INP VNC BPK VSS sg13_lv_nmos w=4u l=1u ng=4
XBP0 BPK VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XBN1 INN VNC BNK VSS sg13_lv_nmos w=4u l=1u ng=4
XBN0 BNK VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
XB31 N3 VNC B3K VSS sg13_lv_nmos w=4u l=1u ng=4
XB30 B3K VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4
* excess current Icm - 3 Id plus a 1 uA pedestal, set by the common-mode loop
XEP1 INP VNC EPK VSS sg13_lv_nmos w=8u l=1u ng=16
XEP0 EPK VX VSS VSS sg13_lv_nmos w=8u l=1u ng=16
XEN1 INN VNC ENK VSS sg13_lv_nmos w=8u l=1u ng=16
XEN0 ENK VX VSS VSS sg13_lv_nmos w=8u l=1u ng=16
* pedestal returned at each input, so the loop never starves at zero input
XPP1 INP VPC PPK VDD sg13_lv_pmos w=2u l=1u
XPP0 PPK VPED VDD VDD sg13_lv_pmos w=8u l=4u ng=16
XPN1 INN VPC PNK VDD sg13_lv_pmos w=2u l=1u
XPN0 PNK VPED VDD VDD sg13_lv_pmos w=8u l=4u ng=16

* POWER-DOWN
* The common sources go to VDD, so the shunts carry nothing whatever YA and YB do, and the
* loop gates follow, so that no drain in the SA and SB wells is left above its well.
XPSA SA ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPSB SB ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPPF VPF ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPG1 G1 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPG2 G2 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPD1 D1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 D3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDC VC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* input clamps carry the driver's current to VSS while off
XCLP INP ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XCLN INN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u

* SOURCE WIRING (estimates)
* The followers sense at the common source node. Each loop device has an equal leg
* from it, so the legs drop alike at zero input, and the shunt feed sits outside the loop.
RWS1 S1 SA 1
RWS2 S2 SA 1
RWS3 S3 SB 1
RWFA SAF SA 5
RWFB SBF SB 5

* WIRE LOADS (estimates)
CWG1 G1 VSS 5f
CWG2 G2 VSS 5f
CWG3 G3 VSS 5f
CWSA SA VSS 10f
CWSB SB VSS 5f
CWN3 N3 VSS 5f
.ends
