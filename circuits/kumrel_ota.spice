* kumrel_ota: error amplifier, OUT rises with INP (VREG) against INN (T120F)
.subckt kumrel_ota VIN VSS INP INN OUT OBAL IBIAS VBN

* BIAS
* The bench's 10 uA into two 5 uA units; every tail here and in the buffer copies the unit.
* W/L 4 keeps the copies' saturation voltage near 0.1 V for the buffer's tail at ss_cold.
XMB1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Gate filter, 20 kOhm: keeps the bench source's edges off the buffer's tails
XRB IBIAS VBN VSS sky130_fd_pr__res_high_po W=0.35 L=21

* TAIL
* Six units, 30 uA
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* lvt, W*L = 10 um2 each; with the mirror, sigma(Vos) is 4.5 mV at tt, over the 2 mV budget
XMINN OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMINP mirror_gate INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* MIRROR LOAD
* L 0.18: short for a low VSG (about 0.95 V at ss_cold), long enough for 23 to 26 dB.
* The diode closes through 15 kOhm, so its drain (OBAL, the balanced output level) sits
* 0.22 V above its gate: at ss_cold, VIN 1.62 V, the buffer's pair then keeps about 0.15 V
* for its tail and OUT 0.35 V of swing below balance.
XMPD OBAL mirror_gate VIN VIN sky130_fd_pr__pfet_01v8 W=25 L=0.18 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* Output side 6:5: OUT sits at OBAL with VREG about 12 mV under T120F, which puts the
* band's minimum-share end (40 uA) at 1.198 to 1.204 V, under HI's worst-case trip
XMPO OUT mirror_gate VIN VIN sky130_fd_pr__pfet_01v8 W=30 L=0.18 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

XRL OBAL mirror_gate VSS sky130_fd_pr__res_high_po W=0.35 L=15.8

.ends
