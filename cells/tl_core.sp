.subckt tl_core VSS INP INN N3 SA SB G1 G2 YA YB VPF VDIV VNB VNC

* TRANSLINEAR LOOP
* The loop runs at three times the divisor, 7.5 to 67.5 uA at 30 uA of input. M3 carries
* Id_core alone, so VSG3 is compared with the mean of VSG1 and VSG2 at equal density.
XM1 INP G1 SA SA sg13_lv_pmos w=8u l=1u ng=2          ; W/L 8, 0.85 V of VSG at 67.5 uA fits ss_cold
XM2 INN G2 SA SA sg13_lv_pmos w=8u l=1u ng=2          ; same
XM3 N3 G3 SB SB sg13_lv_pmos w=8u l=1u ng=2           ; same

* GATE AVERAGING
XR1 G1 G3 VSS rhigh w=0.5u l=72u b=0                  ; 233 kOhm at tt (153 to 325 kOhm over the corners), driven from the gate followers
XR2 G2 G3 VSS rhigh w=0.5u l=72u b=0                  ; same
XC1 G1 G3 cap_cmim w=14u l=14u                        ; 0.3 pF, G3 follows the mean above the RC corner
XC2 G2 G3 cap_cmim w=14u l=14u                        ; same

* FOLLOWERS
* B is a half-scale copy of A, because M3 carries half of M1 plus M2 at zero input.
XFA YA VPF SA SA sg13_lv_pmos w=4u l=2u ng=2          ; 8 uA, 2 um fingers shared with follower B
XFB YB VPF SB SB sg13_lv_pmos w=2u l=2u               ; one 2 um finger of XFA
XFAN1 YA VNC FAK VSS sg13_lv_nmos w=8u l=1u ng=8      ; eight cascoded units
XFAN0 FAK VNB VSS VSS sg13_lv_nmos w=8u l=4u ng=8
XFBN1 YB VNC FBK VSS sg13_lv_nmos w=4u l=1u ng=4      ; four cascoded units
XFBN0 FBK VNB VSS VSS sg13_lv_nmos w=4u l=4u ng=4

* COMMON-MODE SINKS
* Each drain sinks 3 Id plus the 3 uA its sense device brings in.
XDP1 INP VNC DPK VSS sg13_lv_nmos w=21u l=1u ng=21    ; 1 um fingers, as the divisor diode
XDP0 DPK VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21   ; 3 Id
XDN1 INN VNC DNK VSS sg13_lv_nmos w=21u l=1u ng=21
XDN0 DNK VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21
XD31 N3 VNC D3K VSS sg13_lv_nmos w=21u l=1u ng=21
XD30 D3K VDIV VSS VSS sg13_lv_nmos w=21u l=4u ng=21
XBP1 INP VNC BPK VSS sg13_lv_nmos w=3u l=1u ng=3      ; three units, returns the sense current
XBP0 BPK VNB VSS VSS sg13_lv_nmos w=3u l=4u ng=3
XBN1 INN VNC BNK VSS sg13_lv_nmos w=3u l=1u ng=3
XBN0 BNK VNB VSS VSS sg13_lv_nmos w=3u l=4u ng=3
XB31 N3 VNC B3K VSS sg13_lv_nmos w=3u l=1u ng=3
XB30 B3K VNB VSS VSS sg13_lv_nmos w=3u l=4u ng=3
.ends tl_core
