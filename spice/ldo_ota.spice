*------------------------------------------------------------------------------
* ldo_ota.spice : folded-cascode error amplifier referenced to VIN
*------------------------------------------------------------------------------
* OUT rises when INM rises above INP. The regulator ties INP to the reference
* and INM to FB, and the follower and pass stage supply the loop's inversion.
.subckt ldo_ota VIN VSS INP INM OUT IB EN

* enable inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bias diode, 1 uA from IB
XMBD IB  IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBO IB  EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 4 uA
XMT  TAIL IB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* Four fingers of 5 um x 2 um a side for under 1 mV of sigma offset, drawn in
* common centroid. Each finger is an instance of its own, so that each draws
* its own mismatch. The pair's n-well is tied to TAIL, so VIN ripple does not
* reach FB through the gate-to-body capacitance.
XM1a FL INM SL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b FL INM SL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1c FL INM SL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1d FL INM SL TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a FR INP SR TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b FR INP SR TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2c FR INP SR TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2d FR INP SR TAIL sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, about 10 kohm a side
* Holds the pair's effective gm near 23 uS at a 4 uA tail (typical), so Cc
* stays small enough for the wake-up travel.
XRSL TAIL SL VSS sky130_fd_pr__res_high_po w=1 l=30
XRSR TAIL SR VSS sky130_fd_pr__res_high_po w=1 l=30

* folding sinks, 4 uA each
* Four fingers of 6 um x 4 um a side, long for matching and wide for a low
* Vds,sat, so that the OTA keeps half its gain down to 0.26 V at slow_cold:
* their
* mismatch reaches the input multiplied by gm/gm1, about 4.
XMN1a FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1b FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1c FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1d FL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2a FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2b FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2c FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2d FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS cascodes, 2 uA each
* lvt at L 0.35 um, so the folding node's pole stays above 80 MHz at
* fast_hot (68 MHz with regular-threshold cascodes at L 0.5 um): the lower
* Vgs leaves the sinks deeper in saturation, where their large gates add
* little Cgd to FL and FR.
XMN3a XL VCN FL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3b XL VCN FL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4a OUT VCN FR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4b OUT VCN FR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-voltage PMOS cascode mirror to VIN
* Regular-threshold mirror, so its Vsg leaves XL high enough for MN3 at
* sf_cold; 40 um2 each for its share of the offset. lvt cascodes at W/L 16.
XMP1a PL XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1b PL XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1c PL XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1d PL XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2a PR XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2b PR XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2c PR XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2d PR XL VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3a XL VCP PL VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3b XL VCP PL VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4a OUT VCP PR VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4b OUT VCP PR VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBN, 1 uA into a quarter-size sink
XMB1 VBN IB  VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCN, a long narrow lvt diode at 0.5 uA
* Same threshold as the cascodes, and its higher current density puts VCN
* one Vds,sat plus about 100 mV above their own Vgs at sf_cold.
XMB4 VCN IB  VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VCP, an lvt diode at 0.5 uA
* Sized so that MP1 and MP4 share the room at the top, each at least 50 mV
* above Vds,sat from slow_cold to fs_hot (margins bench).
XMB6 VCP VCP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.85 l=4 ad=0.25 as=0.25 pd=2.3 ps=2.3
XMB7 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output held at VIN when off
XMPU OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_ota
