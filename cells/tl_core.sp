.subckt tl_core VSS INP INN N3 SA SB G1 G2 YA YB VPF VDIV VNB VNC

* TRANSLINEAR LOOP
* The loop runs at three times the divisor, 7.5 to 67.5 uA at 30 uA of input. M3 carries
* Id_core alone, so VSG3 is compared with the mean of VSG1 and VSG2 at equal density.
XM1 INP G1 SA SA sg13_lv_pmos w=26u l=3.25u ng=8      ; W/L 8 for the ss_cold headroom, 84 um2 so the loop offset has a sigma near 0.3 mV
XM2 INN G2 SA SA sg13_lv_pmos w=26u l=3.25u ng=8      ; same
XM3 N3 G3 SB SB sg13_lv_pmos w=26u l=3.25u ng=8       ; same

* GATE AVERAGING
XR1 G1 G3 VSS rhigh w=0.5u l=72u b=0                  ; 233 kOhm at tt (153 to 325 kOhm over the corners), driven from the gate followers
XR2 G2 G3 VSS rhigh w=0.5u l=72u b=0                  ; same
XC1 G1 G3 cap_cmim w=20u l=20u                        ; 0.6 pF, G3 follows the mean above the RC corner
XC2 G2 G3 cap_cmim w=20u l=20u                        ; same

* FOLLOWERS
* B is a half-scale copy of A, because M3 carries half of M1 plus M2 at zero input.
XFA YA VPF SA SA sg13_lv_pmos w=100u l=4u ng=10       ; 8 uA in weak inversion, where a sink ratio error moves VSG by n UT per unit, 400 um2
XFB YB VPF SB SB sg13_lv_pmos w=50u l=4u ng=5         ; half of XFA
XFAN1 YA VNC FAK VSS sg13_lv_nmos w=8u l=1u ng=32     ; one cascode finger over each string
XFAN0A FAK VNB FA3 VSS sg13_lv_nmos w=32u l=4u ng=32  ; 32 strings of four 1u/4u units in series, each a quarter unit at the unit's own density, 512 um2
XFAN0B FA3 VNB FA2 VSS sg13_lv_nmos w=32u l=4u ng=32
XFAN0C FA2 VNB FA1 VSS sg13_lv_nmos w=32u l=4u ng=32
XFAN0D FA1 VNB VSS VSS sg13_lv_nmos w=32u l=4u ng=32
XFBN1 YB VNC FBK VSS sg13_lv_nmos w=4u l=1u ng=16     ; half of the A sink
XFBN0A FBK VNB FB3 VSS sg13_lv_nmos w=16u l=4u ng=16
XFBN0B FB3 VNB FB2 VSS sg13_lv_nmos w=16u l=4u ng=16
XFBN0C FB2 VNB FB1 VSS sg13_lv_nmos w=16u l=4u ng=16
XFBN0D FB1 VNB VSS VSS sg13_lv_nmos w=16u l=4u ng=16

* COMMON-MODE SINKS
* Each drain sinks 3 Id plus the 3 uA its sense device brings in.
XDP1 INP VNC DPK VSS sg13_lv_nmos w=21.42u l=1u ng=63    ; one finger a string, as the divisor cascode
XDP0 DPK VDIV VSS VSS sg13_lv_nmos w=63u l=12u ng=63  ; 63 strings of the divisor's 1u/12u unit, 3 Id against its 21, 756 um2
XDN1 INN VNC DNK VSS sg13_lv_nmos w=21.42u l=1u ng=63
XDN0 DNK VDIV VSS VSS sg13_lv_nmos w=63u l=12u ng=63
XD31 N3 VNC D3K VSS sg13_lv_nmos w=21.42u l=1u ng=63
XD30 D3K VDIV VSS VSS sg13_lv_nmos w=63u l=12u ng=63
XBP1 INP VNC BPK VSS sg13_lv_nmos w=3u l=1u ng=6      ; one finger a string, returns the sense current
XBP0A BPK VNB BP1 VSS sg13_lv_nmos w=6u l=4u ng=6     ; six strings of two units in series, 3 uA from 48 um2
XBP0B BP1 VNB VSS VSS sg13_lv_nmos w=6u l=4u ng=6
XBN1 INN VNC BNK VSS sg13_lv_nmos w=3u l=1u ng=6
XBN0A BNK VNB BN1 VSS sg13_lv_nmos w=6u l=4u ng=6
XBN0B BN1 VNB VSS VSS sg13_lv_nmos w=6u l=4u ng=6
XB31 N3 VNC B3K VSS sg13_lv_nmos w=3u l=1u ng=6
XB30A B3K VNB B31 VSS sg13_lv_nmos w=6u l=4u ng=6
XB30B B31 VNB VSS VSS sg13_lv_nmos w=6u l=4u ng=6
.ends tl_core
