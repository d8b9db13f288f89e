.subckt wake VDD VSS EN ENA ENB FILT VNB VNC VPB VPC BAND FAST SLOW

* ENABLE BUFFER
XI1P ENX EN VDD VDD sg13_lv_pmos w=0.6u l=0.5u        ; small input load behind the 1 kOhm
XI1N ENX EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P ENA ENX VDD VDD sg13_lv_pmos w=2u l=0.5u         ; drives the enable gates of every cell
XI2N ENA ENX VSS VSS sg13_lv_nmos w=1u l=0.13u
XI3P ENB ENA VDD VDD sg13_lv_pmos w=2u l=0.5u
XI3N ENB ENA VSS VSS sg13_lv_nmos w=1u l=0.13u
CWA ENA VSS 10f                                       ; estimate, route to all cells
CWB ENB VSS 10f                                       ; estimate, route to all cells

* BAND BUFFER
* FAST = NAND(BAND, ENA), so in power-down the lpf takes the 1 MHz band's state whatever the pin
* does, and a floating pin draws no current through XB1N/XB2N.
XB1P FAST BAND VDD VDD sg13_lv_pmos w=0.6u l=0.5u     ; small input load, as the EN input
XB2P FAST ENA VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XB1N FAST BAND BX VSS sg13_lv_nmos w=0.5u l=0.13u
XB2N BX ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB3P SLOW FAST VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XB3N SLOW FAST VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; short L leaks less, SLOW is low in power-down
CWS FAST VSS 5f                                       ; estimate, route to lpf
CWT SLOW VSS 5f                                       ; estimate, route to lpf

* SUPPLY DETECTOR
* P rises once XGM copies more than the XGV sink, that is once the PMOS diode XGP carries half of
* the XGU sink, so the flag sets where VDD exceeds the VSG of XGP at about 0.25 uA plus the sink's
* VDS. XGP runs in strong inversion near its zero-temperature point, so the threshold moves with
* process much as the VDD that the core needs does, and little with temperature. IREF enters only through the
* square root of the sink current. A bias that is only partly on lowers the threshold a little,
* and Q holds the start until the bias is on.
XGT GV ENB VDD VDD sg13_lv_pmos w=1u l=0.5u           ; L = 0.5 um leaks least with VDD across it
XGP GK GK GV VDD sg13_lv_pmos w=0.5u l=13u            ; sets the threshold, 0.81 V at tt
XGU GK VNB VSS VSS sg13_lv_nmos w=1u l=8u             ; about half a unit
XGM P GK GV VDD sg13_lv_pmos w=1u l=13u ng=2          ; twice XGP against an equal sink, trips at half current
XGV P VNB VSS VSS sg13_lv_nmos w=1u l=8u
XA1P PA P VDD VDD sg13_lv_pmos w=1u l=1u
XA1N PA P VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; short L leaks less, PA is high in power-down
XA2P PG PA VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XA2N PG PA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA3P NB PG VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XA3N NB PG VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* BIAS PRESENT
* Q must fall well after P has settled, otherwise a bias that appears at low VDD sets the latch.
XQP Q VSS VDD VDD sg13_lv_pmos w=0.15u l=40u          ; weak pull-up, below 0.25 uA at every corner
XQE Q ENA QE VSS sg13_hv_nmos w=1u l=0.5u             ; hv, also holds Q high until VDD is above its threshold
XQN QE VNB VSS VSS sg13_lv_nmos w=1u l=8u             ; about half a unit
XQC Q VDD cap_cmim w=26u l=26u                        ; 1 pF to VDD, Q follows the supply ramp and falls in about 1 us

* FALLBACK DELAY
* W charges from a copy of the sense leg less a fixed sink and starts the preset about 5 us after
* EN, whether or not the flag has set. The sink holds W until XGP carries about a third of its
* current, because a preset taken far below the threshold on a slow supply ramp left the
* converter in its dead state.
XWP W GK GV VDD sg13_lv_pmos w=0.5u l=26u             ; half of XGP
XWS W VNB VSS VSS sg13_lv_nmos w=1u l=48u              ; about 1/12 of a unit
XWC W VSS cap_cmim w=26u l=26u                        ; 1 pF
XWE W ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XWQ W Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XWIP WB W VDD VDD sg13_lv_pmos w=0.5u l=1u
XWIN WB W VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; short L leaks less, WB is high in power-down

* START GATE
* T is high once the supply is good or the delay has run out, with the bias present and EN high.
XT1 T1 NB VDD VDD sg13_lv_pmos w=1u l=0.5u
XT1W T1 WB VDD VDD sg13_lv_pmos w=1u l=0.5u
XT2 T2 Q T1 VDD sg13_lv_pmos w=1u l=0.5u
XT3 T ENB T2 VDD sg13_lv_pmos w=1u l=0.5u
XT4 T NB T4 VSS sg13_lv_nmos w=0.3u l=0.13u
XT4W T4 WB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XT5 T Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XT6 T ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* START LATCH
* Set by T, reset by ENB or Q. The LB side is strong and the caps bias it, so the latch comes up
* reset on a supply ramp, where the logic is not valid below about 0.35 V.
XL1 L1 T VDD VDD sg13_lv_pmos w=2u l=0.13u            ; strong LB pull-up
XL2 LB L L1 VDD sg13_lv_pmos w=2u l=0.13u
XL3 LB T VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL4 LB L VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL5 L5 ENB VDD VDD sg13_lv_pmos w=0.3u l=1u           ; weak L pull-up
XL6 L6 Q L5 VDD sg13_lv_pmos w=0.3u l=1u
XL7 L LB L6 VDD sg13_lv_pmos w=0.3u l=1u
XL8 L ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL9 L Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL10 L LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XLC1 LB VDD cap_cmim w=5u l=5u
XLC2 L VSS cap_cmim w=5u l=5u

* SUPPLY SLOPE
* RAMP is high while VDD rises faster than about 0.06 V/us. It holds the delay in reset during the
* pulse only, so the preset ends 2 us after the supply has settled and supply noise cannot restart it.
XSC VDD S cap_cmim w=36.5u l=36.5u                    ; 2 pF, 0.26 uA on a 10 us ramp
XSD S S VSS VSS sg13_lv_nmos w=0.5u l=2u
XSM RN S VSS VSS sg13_lv_nmos w=4u l=2u ng=8          ; 8 times the diode, beats the 1 uA pull-up on a 10 us ramp
XSP RN VPB VDD VDD sg13_lv_pmos w=2u l=4u             ; one PMOS unit
XSIP RAMP RN VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XSIN RAMP RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ONE-SHOT DELAY
XDP1 DC VPB VDD VDD sg13_lv_pmos w=0.5u l=4u          ; a quarter unit charges XDC
XDP2 D LB DC VDD sg13_lv_pmos w=0.5u l=0.5u
XDR D LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDH D RAMP DH VSS sg13_lv_nmos w=0.5u l=0.13u
XDHG DH DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; hold acts only before the delay has tripped
XDC D VSS cap_cmim w=29.5u l=29.5u                    ; 1.3 pF, about 2 us at tt
XDIP DB D VDD VDD sg13_lv_pmos w=0.5u l=1u
XDIN DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XG1 PN L VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XG2 PN DB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XG3 PN L G3 VSS sg13_lv_nmos w=0.5u l=0.13u
XG4 G3 DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGIP PULSE PN VDD VDD sg13_lv_pmos w=1u l=0.5u
XGIN PULSE PN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SWITCH DELAY
* The replica starts with PULSE, and the switch waits until E has fallen, so RD settles on its own
* small node before it meets C_F. E discharges from an NMOS unit, because VNB is back within
* 0.1 us of an EN glitch while VPB takes up to 2 us. PB is one gate ahead of PULSE at the end of
* the preset, so the switch opens before the replica's pull-ups turn on.
XEP E PULSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XES E PULSE EX VSS sg13_lv_nmos w=0.3u l=0.13u        ; short L leaks less, E is high in power-down
XEU EX VNB VSS VSS sg13_lv_nmos w=1u l=16u            ; about 0.4 uA at tt, read from the slope of E
XEC E VSS cap_cmim w=14.5u l=14.5u                    ; 0.32 pF, about 0.5 us at tt
XEIP EA E VDD VDD sg13_lv_pmos w=1u l=0.5u            ; trip near mid-supply, so the delay follows the sink
XEIN EA E VSS VSS sg13_lv_nmos w=0.3u l=1u
XS1 PB EA VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XS2 PB DB VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XS3 PB EA S3 VSS sg13_lv_nmos w=0.5u l=0.13u
XS4 S3 DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PRESET REPLICA
* Copy of the lpf filter branch at 34 times its current. 15 units over 34 is 0.441 uA each.
* While the switch is still open, RD is compensated by XRDC alone, and RG, which carries the gate
* charge of 34 fingers, slews down from VDD on the follower bias. Both are sized so that RD
* settles before the switch closes.
XRM RMID RG VDD VDD sg13_lv_pmos w=68u l=8u ng=34     ; 34 fingers of the lpf MF unit
XRC RD RG RMID VDD sg13_lv_pmos w=408u l=1u ng=34     ; 34 fingers of the lpf MC unit
XRF VDD RD RG VSS sg13_lv_nmos w=256u l=1u ng=32      ; lpf follower density, 32 um per uA
XRBS RG PULSE RB VSS sg13_hv_nmos w=8u l=0.5u         ; same drop as the lpf follower switch
XRBU RB VNB VSS VSS sg13_lv_nmos w=8u l=4u ng=8       ; eight units, RG reaches its level in about 0.2 us
XRKS RD PULSE RK VSS sg13_hv_nmos w=32u l=0.5u ng=8   ; hv, wide enough to leave the cascode headroom at ss_cold
XRKC RK VNC RKU VSS sg13_lv_nmos w=15u l=1u ng=15     ; 15 cascoded units, 15 uA
XRKU RKU VNB VSS VSS sg13_lv_nmos w=15u l=4u ng=15
XRDC RD VDD cap_cmim w=44.7u l=44.7u                  ; 3 pF, without it RD rang at about 5 MHz with the switch open
XRUD RD PULSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XRUG RG PULSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* PRESET SWITCH
XSW FILT PB RD VDD sg13_lv_pmos w=4u l=1u             ; lv for Ron at ss_cold, long L to keep its leakage out of FILT
CWF FILT VSS 5f                                       ; estimate, route to lpf

* POWER-DOWN
* Nodes that sit between two off devices are tied to the rail that they leak towards, so the
* operating point does not hang on leakage ratios and no clamp adds leakage.
XZGV GV ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZGK GK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZP P ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZQE QE ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZT1 T1 ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XZT2 T2 ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XZL5 L5 ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XZL6 L6 ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XZRN RN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZDC DC ENA VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XZEX EX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZRB RB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XZRK RK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends wake
