* ============================================================================
* ldo_ilim.spice  replica current limit with integrating clamp
* ============================================================================

.subckt ldo_ilim VIN VSS SENSE VOUT CLAMP ILIM0 ILIM1 ILIM2 IB EN NREP

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMENP  ENB   EN    VIN  VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMENN  ENB   EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC0P  ILIMB0 ILIM0 VIN VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC0N  ILIMB0 ILIM0 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1P  ILIMB1 ILIM1 VIN VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1N  ILIMB1 ILIM1 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2P  ILIMB2 ILIM2 VIN VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC2N  ILIMB2 ILIM2 VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------
* The IB sink is cut from the diode in power-down, so an enabled bias block
* draws nothing through this pin.
XMBD   PBIAS PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBE   PBIAS EN    IB    VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU   PBIAS EN    VIN   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NMOS bias for the VOUT diode, 1:1 from IB
XMNP   NBIAS PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMND   NBIAS NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNZ   NBIAS ENB   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SENSE held at VOUT
* ----------------------------------------------------------------------------
* Diode and common gate are lvt in their own wells (body at source). The
* common gate is 16 diode units, so both run at one current density near
* 16 uA of replica current.
XMSD   VCG   VCG   VOUT  VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSS   VCG   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSG1  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG2  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG3  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG4  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG5  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG6  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG7  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG8  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG9  NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG10 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG11 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG12 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG13 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG14 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG15 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSG16 NREP  VCG   SENSE SENSE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Replica mirror, 8 to 1 down
* Long and wide, because the output device's mismatch sets the limit's
* spread from part to part.
* ----------------------------------------------------------------------------
XMRD   NREP  NREP  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRO   INT   NREP  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Threshold, (code + 1) x 0.6 uA
* ----------------------------------------------------------------------------
* The top code must stay well above the 0.5 mA load at sf_cold with the
* output in regulation, where the limit is lowest, and as low as that allows
* hot and fast, so an overload's release has little charge to undo.
XMT0   INT   PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1   T1    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS1   INT   ILIMB0 T1   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT2   T2    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2   INT   ILIMB1 T2   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT3   T3    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS3   INT   ILIMB2 T3   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Integrating node
* ----------------------------------------------------------------------------
* Returned to VIN, so the clamp gate holds its Vsg under rail ripple.
* About 1 pF: half of the first 2 pF, which had the limit engage 3.9 us
* after EN_AMP at typical. 1 pF puts the limit loop's crossover at 0.62 to
* 2.07 MHz over codes 0 and 7 and the three corners (ilim_loop bench).
XCI    INT   VIN  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMIU   INT   EN    VIN   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Clamp
* ----------------------------------------------------------------------------
* About 7 uA from MKC. The source resistor degenerates the clamp device so
* that its transconductance, not a bare device's 20 to 40 uS, sets the limit
* loop gain; with the 1 pF integrator the loop crosses at 0.62 to 2.07 MHz
* with 68 to 95 degrees of margin (ilim_loop bench, three corners).
XMKC   KC    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XRK    KC    KR    VIN  sky130_fd_pr__res_high_po_0p35 l=2
XMKS   CLAMP INT   KR    VIN  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Release clamp
* ----------------------------------------------------------------------------
* After an overload the limit current charges the 50 pF load at tens of
* V/us, far faster than the OTA can move CLAMP. VOUT's rise is coupled onto
* the diode node RN, and once it passes about 1 V/us the detector outruns
* its keeper and XMRU pulls the OTA output up, so the output comes back at
* a limited slew. It is idle in regulation, where the keeper holds RP at VIN.
XMRB   RN    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRK   RP    PBIAS VIN   VIN  sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRN   RN    RN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS   RP    RN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR    VOUT  RN   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRU   CLAMP RP    VIN   VIN  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRE   RP    EN    VIN   VIN  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_pbias  PBIAS VSS 5f
Cw_nbias  NBIAS VSS 2f
Cw_vcg    VCG   VSS 2f
Cw_nrep   NREP  VSS 3f
Cw_int    INT   VSS 3f
Cw_kc     KC    VSS 2f
Cw_kr     KR    VSS 2f
Cw_enb    ENB   VSS 1f
Cw_rn     RN    VSS 2f
Cw_rp     RP    VSS 2f

.ends ldo_ilim
