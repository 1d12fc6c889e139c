* kumrel_buffer: adaptive shunt buffer, pulls the analog share's bias from VG
.subckt kumrel_buffer VIN VSS IN OBAL VG VBN SAT

* TRANSCONDUCTOR
* Tail: three 5 uA units (W 4 L 1, the OTA's bias unit), 15 uA caps the full share
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pair: IN side spills to VIN, OBAL side feeds the fold. lvt for a low VGS, so the tail
* keeps about 0.15 V at ss_cold with OBAL near 0.85 V. The OBAL side is one finger of the
* IN side's two: the 2:1 moves the turn-off towards OUT = OBAL by about nVt ln 2, most when
* hot, where OUT has the least room above OBAL.
XMA VIN IN source_in VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB fold OBAL source_bal VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Degeneration, 1.8 and 4.9 kOhm: the OBAL side's larger drop keeps the half share below
* OBAL; 4.9 (not more) so that the top of the share is reached within 0.3 V under OBAL,
* the room OUT has at ss_cold, VIN 1.62 V
XRA source_in tail VSS sky130_fd_pr__res_high_po W=0.35 L=0.8
XRB source_bal tail VSS sky130_fd_pr__res_high_po W=0.35 L=4

* FOLD
* L 0.5: at ff_hot a short PMOS here leaks half a microampere into the mirror below
XMP1 fold fold VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMP2 mirror fold VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NMOS mirror 1:13 into VG, 13 for a full share of 1.25 units at ff_cold, VIN 1.98 V. L 0.3
* holds the ratio against DIBL at ff_hot (VG near 1.5 V at zero demand); the mirror node
* stays near VG's capacitance over the ratio, so both poles move together with the share.
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=8.45 L=0.3 nf=13 ad=1.3195 as=1.3195 pd=13.16 ps=13.16
* Mirror bleed, 0.1 uA from VBN. Below it the fold current leaves MN1 off, so after start-up
* the mirror node is pulled down at once instead of decaying as 1/t in weak inversion (13x on
* VG, which held the start-up at 1.15 us); it also keeps MN2 off at zero demand.
XMBL mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SHUNT DIODE
* PASSA is 16 of these (same finger, same L). L 0.3: at L 0.15 the diode (VSD = VSG) and
* PASSA (VSD = VIN - 1.2 V) differ by DIBL, 0.55x at ss_cold and 3.6x at ff_hot in subthreshold.
XMD VG VG VIN VIN sky130_fd_pr__pfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Minimum share: 0.1 to 0.15 uA from VBN keeps the diode on at zero demand. Small because
* PASSA multiplies it by 13 to 18 (1.3 to 2.6 uA of minimum share over corners).
XMS VG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SATURATION REPLICA
* One quarter of the transconductor: tail, pair and degeneration scaled by 4
XMRT replica_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRA replica_in IN replica_source_in VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB sense OBAL replica_source_bal VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRRA replica_source_in replica_tail VSS sky130_fd_pr__res_high_po W=0.35 L=3.2
XRRB replica_source_bal replica_tail VSS sky130_fd_pr__res_high_po W=0.35 L=16
* Ratio 20:3: sense falls once the OBAL side carries more than 87% of the replica's tail, which
* is 68 to 90% of the full share over corners (the share bends more than the leg near full)
XMQ1 replica_in replica_in VIN VIN sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMQ2 sense replica_in VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=20 ad=1.45 as=1.595 pd=15.8 ps=17.38

* SAT DRIVER
XMI1P sat_b1 sense VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N sat_b1 sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P sat_b2 sat_b1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N sat_b2 sat_b1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P SAT sat_b2 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N SAT sat_b2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
