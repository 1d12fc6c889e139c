* kumrel_ota: error amplifier, OUT rises with INP (VREG) against INN (T120F)
.subckt kumrel_ota VIN VSS INP INN OUT OBAL IBIAS VBN

* BIAS
* The bench's 10 uA into two 5 uA units; every tail here and in the buffer copies the unit.
* W/L 4 keeps the copies' saturation voltage near 0.1 V for the buffer's tail at ss_cold.
XMB1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Gate filter, 20 kOhm: keeps the bench source's edges off the buffer's tails
XRB IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=21

* TAIL
* Six units, 30 uA: the output pole scales with the pair's gm at a given gain, but the
* quiescent row has no room for more
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIR
* nfet_01v8, 20 um2 each: its matching constant is 1.6 times better than lvt's, and its
* higher VGS leaves the pair about 0.14 V of VDS at ss_cold, VIN 1.62 V. Four fingers a side,
* for a cross-quad.
XMINN OUT INN tail VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMINP mirror_gate INP tail VSS sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* MIRROR LOAD
* L 0.25: the longest that keeps the pair out of triode at ss_cold; sigma(Vos) 2.2 mV with the
* pair (ota bench, tt, 12 samples). The diode closes through 15 kOhm, so its drain sits 0.3 V
* above its gate and OUT's balanced level matches OBAL below.
XMPD balance mirror_gate VIN VIN sky130_fd_pr__pfet_01v8 W=25 L=0.25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* Output side 7:5: OUT balances with VREG below T120F, which puts the band's minimum-share
* end at 1.203 to 1.212 V over corners, under HI's trip point
XMPO OUT mirror_gate VIN VIN sky130_fd_pr__pfet_01v8 W=35 L=0.25 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
XRL balance mirror_gate VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=15.8

* GAIN
* About 100 kOhm from OUT to the diode's drain sets the gain near 21 dB and the output pole near
* 155 MHz at tt; the devices' own output resistance would give about 31 dB and a 40 MHz pole
XRG OUT balance VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=100

* LAG NETWORK
* OUT to VSS through 120 kOhm and 0.7 to 0.8 pF of gate: above about 1.5 MHz OUT sees the gain
* resistor in parallel with 120 kOhm, so the gain falls about 3 dB there and the output pole
* rises by as much, while the DC gain, and with it the static error, stays. The loop's crossover
* then comes down from 33 to 27 MHz at ss, -40 C, VIN 1.98 V, where the drawn OTA and buffer
* left it under 50 degrees.
XRC OUT lag VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=120
* Gate over 100 um2, 0.69 pF at 0.7 V, OUT's lowest level (ss, -40 C)
XMC VSS lag VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* BALANCED LEVEL
* OBAL is a replica of one diode finger on half a bias unit (2.5 uA): the level OUT
* takes at balance, tracking VIN, process and temperature, but fixed against the pair's
* imbalance, so the share falls monotonically as VREG rises whatever the pair's state.
XMPR OBAL replica_gate VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR OBAL replica_gate VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=140
XMRS replica_gate VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
