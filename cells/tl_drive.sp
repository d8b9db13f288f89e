.subckt tl_drive VDD VSS INP INN N3 SA SB G1 G2 YA YB VPF D3 VX VPED VNB VNC VPB VPC ENA ENB

* FOLLOWER SHUNTS
* The feeds enter the common sources outside the loop legs.
XSA SAF YA VDD VDD sg13_lv_pmos w=48u l=0.5u ng=8     ; 2 Icm up to 80 uA at about 0.1 V
XSB SBF YB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4     ; half of XSA
RWFA SAF SA 5                                         ; estimate
RWFB SBF SB 5                                         ; estimate
XKA ZA VDD cap_cmim w=62u l=62u                       ; 5.8 pF, follower A below the gate drives with the 400 um2 follower
XRZA YA ZA VSS rppd w=1u l=24u b=0                    ; 6 kOhm zero
XKHA YA VDD cap_cmim w=26u l=26u                      ; 1 pF rolls off the gain above the zero, which crossed 0 dB again near 50 MHz at ss_cold
XKB ZB VDD cap_cmim w=44u l=44u                       ; half of XKA
XRZB YB ZB VSS rppd w=0.5u l=24u b=0                  ; twice XRZA
XKHB YB VDD cap_cmim w=18u l=18u                      ; half of XKHA

* FOLLOWER REFERENCE
* 2 uA through 50 kOhm puts both common sources about 0.1 V below VDD.
XRPF VDD PF1 VSS rhigh w=1u l=40u b=0
XFR PF1 VPF VPF PF1 sg13_lv_pmos w=40u l=4u ng=4      ; four follower fingers, near the followers' density
XCPF VPF VDD cap_cmim w=40u l=40u                     ; 2.4 pF holds VPF against the followers' gate charge, without it the follower and common-mode loops kept 26 to 38 deg at ss_cold
XFRN1 VPF VNC FRK VSS sg13_lv_nmos w=2u l=1u ng=2     ; two cascoded units
XFRN0 FRK VNB VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* DRAIN SENSE REFERENCE
* VC is one sense-device VGS above the drain level, so INP, INN and N3 sit near 0.38 V.
XCRP VC VPB VDD VDD sg13_lv_pmos w=2u l=4u            ; one PMOS unit
XCR1 VC VC CR1 VSS sg13_lv_nmos w=1.33u l=1u          ; a sense device at its 0.75 uA per um
XCR0 CR1 CR1 VSS VSS sg13_lv_nmos w=1.3u l=4u         ; sets the drain level, 0.1 V above the sinks' compliance

* GATE DRIVE, M1
* A common-gate sense device holds INP and drives G1 through a source follower, which shifts
* the gate below the pin and supplies the averaging resistor current.
XC1S D1 VC INP VSS sg13_lv_nmos w=4u l=1u             ; 3 uA, so its 1/gm keeps the input pole above the drive crossover
XL1 D1 VPB VDD VDD sg13_lv_pmos w=12u l=8u ng=3       ; three PMOS units, 8 um long so D1 moves their current little
XB1 VDD D1 G1 VSS sg13_lv_nmos w=12u l=1u ng=2      ; 0.25 uA per um, so D1 stays clear of the rail and XL1 keeps its 3 uA when M1 nearly turns off at ff
XB1S G1 ENA B1K VSS sg13_lv_nmos w=2u l=0.13u         ; keeps the sink off VDD in power-down
XB1N B1K VNB VSS VSS sg13_lv_nmos w=3u l=4u ng=3      ; three units, uncascoded for G1 down to 0.1 V; two units left 47 deg on the G2 drive at ff_hot
XK1 Z1 VSS cap_cmim w=34u l=34u                       ; 1.7 pF dominant pole, for the 3 uA sense current and the 84 um2 loop gate
XRZ1 D1 Z1 VSS rppd w=0.5u l=16u b=0                  ; 8 kOhm zero

* GATE DRIVE, M2
XC2S D2 VC INN VSS sg13_lv_nmos w=4u l=1u             ; as M1
XL2 D2 VPB VDD VDD sg13_lv_pmos w=12u l=8u ng=3
XB2 VDD D2 G2 VSS sg13_lv_nmos w=12u l=1u ng=2
XB2S G2 ENA B2K VSS sg13_lv_nmos w=2u l=0.13u
XB2N B2K VNB VSS VSS sg13_lv_nmos w=3u l=4u ng=3
XK2 Z2 VSS cap_cmim w=34u l=34u
XRZ2 D2 Z2 VSS rppd w=0.5u l=16u b=0

* DRAIN HOLD, M3
XC3S D3 VC N3 VSS sg13_lv_nmos w=4u l=1u              ; as XC1S, so N3 sits at the INP level
XL3 D3 VPB VDD VDD sg13_lv_pmos w=12u l=8u ng=3       ; as XL1

* EXCESS COPIES
* The inputs also sink the excess current, which the common-mode loop sets so that M3 carries
* exactly 3 Id.
XEP1 INP VNC EPK VSS sg13_lv_nmos w=8u l=1u ng=16     ; copy of the excess master XMX
XEP0 EPK VX VSS VSS sg13_lv_nmos w=4.8u l=7u ng=16    ; copy of the excess master XMX
XEN1 INN VNC ENK VSS sg13_lv_nmos w=8u l=1u ng=16
XEN0 ENK VX VSS VSS sg13_lv_nmos w=4.8u l=7u ng=16
XPP1 INP VPC PPK VDD sg13_lv_pmos w=2u l=1u           ; returns the 0.25 uA pedestal of the master
XPP0 PPK VPED VDD VDD sg13_lv_pmos w=16u l=8u ng=16   ; 1u/8u units, as XPD
XPN1 INN VPC PNK VDD sg13_lv_pmos w=2u l=1u
XPN0 PNK VPED VDD VDD sg13_lv_pmos w=16u l=8u ng=16

* OVERLOAD ESCAPE
* A starved loop device cannot take its pin's current, so the pin rises. About 0.15 V above its
* level the pin current spills into the excess master, so an overloaded cell gives more output
* the harder it is driven, and the loop climbs out of a divisor at the floor.
XOFN VDD VC VT1 VSS sg13_lv_nmos w=16u l=1u ng=4      ; sense-device fingers at 1/16 of their density, VT1 sits about 0.14 V above the pins
XOFD VT1 VOG VOG VT1 sg13_lv_pmos w=64u l=0.5u ng=8   ; eight spill devices, so a spill device carries 30 nA at VT1
XOFS VOG VNB VSS VSS sg13_lv_nmos w=1u l=16u          ; a quarter unit
XOFP SPN VOG INP INP sg13_lv_pmos w=8u l=0.5u ng=2     ; own well at the pin, so no body effect moves the threshold
XOFM SPN VOG INN INN sg13_lv_pmos w=8u l=0.5u ng=2

* SPILL RETURN
* The spill enters the master through two mirrors, so the spill devices never see VX. At the
* hot corners VX rises above the pins at full input, and a spill device wired to VX conducted
* backwards from the master into the pin.
XSPN SPN SPN VSS VSS sg13_lv_nmos w=1u l=0.13u
XSPC SPP SPN VSS VSS sg13_lv_nmos w=1u l=0.13u
XSPP SPP SPP VDD VDD sg13_lv_pmos w=2u l=0.5u
XSPX VX SPP VDD VDD sg13_lv_pmos w=2u l=0.5u

* POWER-DOWN
* The common sources go to VDD and YA, YB to VSS, so the shunts carry nothing, and the loop
* gates follow the sources, so that no drain in the SA and SB wells is left above its well.
XPSA SA ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPSB SB ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPPF VPF ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPG1 G1 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPG2 G2 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPYA YA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPYB YB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD1 D1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 D2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 D3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPDC VC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCLP INP ENB VSS VSS sg13_lv_nmos w=2u l=0.13u        ; carries the driver's 20 uA to VSS
XCLN INN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
XPOG VOG ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPSP SPP ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPT1 VT1 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPN3 N3 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPPP PPK ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XPPN PNK ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u

* WIRE LOADS (estimates)
CWG1 G1 VSS 5f
CWG2 G2 VSS 5f
CWSA SA VSS 10f
CWSB SB VSS 5f
CWN3 N3 VSS 5f
.ends tl_drive
