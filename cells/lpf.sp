.subckt lpf VDD VSS OUT ID IOUT FILT VNB VNC VPB VPC ENA ENB FAST SLOW

* FILTER BRANCH
* The filter diode is driven from FILT through the follower XSF. The follower drops the gate about
* 0.2 V below FILT, so the common-gate drain keeps its headroom above OUT at 3.2 times the nominal
* current on a 1.08 V supply, which a plain PMOS diode cannot do.
* Two bands share C_F. In the 1 MHz band (FAST high) all ten common-gate units feed FILT, and the
* diode is XMF/XMC with XSM/XSC, one lpf unit in all. In the 100 kHz band (SLOW high) nine units
* feed FD instead, where XMF/XMC become a diode of their own through the follower XDF, and XSM/XSC
* alone, a tenth of the unit at the same density, take a tenth of the current into FILT. FD then
* sits where FILT sits, so the nine units see the drain voltage of the tenth: the kit's NMOS
* gains about 1% of current for 0.1 V more drain at L = 20 and 40 um, and nine units draining to
* VDD took 7% from XCGA. FILT and GATE sit where they sit in the 1 MHz band for the same output,
* so the copies need no switch, and gm, and with it 1/tau, falls by ten.
XCGA FILT VCG OUT VSS sg13_lv_nmos w=1u l=20u          ; the unit that always feeds FILT; moderate inversion at 44 nA, 20 um2 for the 1:9 split
XCGB FD VCG OUT VSS sg13_lv_nmos w=9u l=20u ng=9       ; nine units, FILT through XBF in the 1 MHz band, FD alone in the 100 kHz band
XMF MID MG VDD VDD sg13_lv_pmos w=1.8u l=8u            ; nine tenths of the MF unit (W/L 0.25 at 0.442 uA, Vov near 0.2 V)
XMC FD MG MID VDD sg13_lv_pmos w=10.8u l=1u            ; nine tenths of the MC unit, self-cascode as in the copies
XSM SMID GATE VDD VDD sg13_lv_pmos w=2.05u l=80u       ; a tenth of the MF unit by length, 2.5% wider for the kit's weaker long channel (0.969 to 0.978 of a tenth at tt, ss -20 C, ff 85 C)
XSC FILT GATE SMID VDD sg13_lv_pmos w=3.6u l=3u        ; a tenth of the MC unit at W/L 1.2
XSF VDD FILT GATE VSS sg13_lv_nmos w=64u l=1u ng=8    ; 32 um per uA keeps the shift near 0.2 V, the wake replica uses the same density
XSS GATE ENA SBN VSS sg13_hv_nmos w=2u l=0.5u         ; hv, blocks the follower bias leg in power-down
XSB SBN VNB VSS VSS sg13_lv_nmos w=2u l=4u ng=2       ; two units, so GATE follows FILT during the preset
XCF1 FILT VDD cap_cmim w=57.5u l=57.5u                ; four plates give 20 pF, tau about 5.6 us at tt and 4.5 us at ff_cold
XCF2 FILT VDD cap_cmim w=57.5u l=57.5u
XCF3 FILT VDD cap_cmim w=57.5u l=57.5u
XCF4 FILT VDD cap_cmim w=57.5u l=57.5u

* BAND SWITCHES
* FD carries only the difference of XCGB and XMF/XMC in the 1 MHz band, so XBF needs no low
* resistance. FD and MG sit near FILT and GATE in both bands, so a change of band moves little
* charge onto C_F.
XBF FD SLOW FILT VDD sg13_lv_pmos w=1u l=1u            ; FD to FILT in the 1 MHz band; L = 1 um for its leakage into FILT in the 100 kHz band
XG1N MG FAST GATE VSS sg13_lv_nmos w=1u l=0.13u        ; MG to GATE in the 1 MHz band
XG1P MG SLOW GATE VDD sg13_lv_pmos w=1u l=0.13u
XG2N MG SLOW GD VSS sg13_lv_nmos w=1u l=0.13u          ; MG to the FD follower in the 100 kHz band
XG2P MG FAST GD VDD sg13_lv_pmos w=1u l=0.13u
XDF VDD FD GD VSS sg13_lv_nmos w=32u l=1u ng=4         ; the density of XSF at one unit of bias, so FD sits at FILT
XDS GD ENA DBN VSS sg13_hv_nmos w=2u l=0.5u            ; as XSS; the bias stays on in both bands, so GD is ready at a change
XDB DBN VNB VSS VSS sg13_lv_nmos w=1u l=4u             ; one unit
XFD FD VDD cap_cmim w=11.5u l=11.5u                    ; 0.2 pF puts the FD loop's crossover near 2.5 MHz, below the follower's pole near 16 MHz

* OUTPUT MIRROR
* The mirror's gate GOUT is GATE through XRO1 (and XRO2 in the 100 kHz band) against the mirror's
* own gate capacitance, a second pole on the output alone: the divisor copy stays on GATE, so the
* loop keeps its one pole. Halving the ripple at half each band's frequency needs the pole near
* the band's frequency.
XOM OMID GOUT VDD VDD sg13_lv_pmos w=29.92u l=8u ng=16 ; 16 MF fingers 6.5% narrower, which centres the squarer's law and tracking errors over the corners
XOC IOUT GOUT OMID VDD sg13_lv_pmos w=179.52u l=1u ng=16 ; 16 MC fingers narrowed by the same 6.5%
* The squarer reads about 3 points lower at 100 to 300 kHz than at 1 MHz (-3.2% against -0.5% in
* the 1 MHz band at tt), so the 100 kHz band's output carries 3% more through XOT/XOU, and a
* 1 MHz signal reads that much higher in the 100 kHz band. XOT/XOU conduct in both bands, because
* switching them on moved the charge of their channels onto GOUT, and IOUT stood 7.9% high for a
* microsecond after a change to the 100 kHz band.
XOT OTM GOUT VDD VDD sg13_lv_pmos w=0.9u l=8u          ; 3% of XOM
XOU OTD GOUT OTM VDD sg13_lv_pmos w=5.4u l=1u          ; 3% of XOC
XOS IOUT FAST OTD VDD sg13_lv_pmos w=1u l=0.5u         ; into IOUT in the 100 kHz band
XOD OTD FAST VSS VSS sg13_hv_nmos w=1u l=0.5u          ; to VSS in the 1 MHz band; hv, an lv device would leak some nA of IOUT at ff_hot
XRO1 GATE GM VSS rhigh w=0.5u l=46u b=0                ; 150 kOhm at tt
XRO2 GM GOUT VSS rhigh w=0.5u l=416u b=0               ; 1.35 MOhm at tt, ten times XRO1 in all
XOBN GM FAST GOUT VSS sg13_lv_nmos w=1u l=0.13u        ; shorts XRO2 in the 1 MHz band
XOBP GM SLOW GOUT VDD sg13_lv_pmos w=2u l=0.13u

* DIVISOR COPY
XDM DMID GATE VDD VDD sg13_lv_pmos w=32u l=8u ng=16   ; 16 fingers of the MF unit
XDC ID GATE DMID VDD sg13_lv_pmos w=192u l=1u ng=16   ; 16 fingers of the MC unit

* COMMON-GATE BIAS
* OUT sits at the LVL diode voltage because XBR runs at the same density as XCGA and XCGB at 0.442 uA.
XBP VCG VPB VDD VDD sg13_lv_pmos w=1u l=4u            ; half a PMOS unit, 0.5 uA
XBR VCG VCG LVL VSS sg13_lv_nmos w=11u l=20u ng=11    ; eleven common-gate units at 0.5 uA, near their density at 0.442 uA
XBL LVL LVL VSS VSS sg13_lv_nmos w=0.5u l=10u         ; long diode at the density it had at 1 uA, sets OUT near 0.47 V at tt

* POWER DOWN
XPF FILT ENA VDD VDD sg13_hv_pmos w=0.5u l=0.5u       ; hv, its off leakage would land in the filter current
XPG GATE ENA VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; turns every copy off
XPO GOUT ENA VDD VDD sg13_lv_pmos w=0.5u l=0.5u       ; the output mirror at once, not after XRO1
XPV VCG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; short L leaks less in this kit

* WIRE LOAD ESTIMATES
CWG GATE VDD 10f                                      ; estimate, gate route across the filter units and the divisor copy
CWU GOUT VDD 5f                                       ; estimate, gate route across the output mirror
CWF FILT VDD 5f                                       ; estimate, route to wake
CWO OUT VSS 5f                                        ; estimate, route to sqdiv
CWI IOUT VSS 5f                                       ; estimate
CWD ID VSS 5f                                         ; estimate
.ends lpf
