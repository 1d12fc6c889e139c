* kumrel_buffer: adaptive shunt buffer, pulls the analog share's bias from VG
.subckt kumrel_buffer VIN VSS IN OBAL VG VBN SAT

* TRANSCONDUCTOR
* Tail: three 5 uA units (W 4 L 1, the OTA's bias unit), 15 uA caps the full share
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pair: IN side spills to VIN, OBAL side feeds the fold. lvt and W/L 16 for a low VGS, so the
* tail keeps about 0.15 V at ss_cold with OBAL near 0.8 V.
XMA VIN IN source_in VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMB fold OBAL source_bal VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* Degeneration, 1 and 7.5 kOhm: the OBAL side's larger drop moves the half share 50 mV below
* OBAL, so at ff_hot (OUT at most 0.3 V above OBAL) the share still falls to its minimum
XRA source_in tail VSS sky130_fd_pr__res_high_po W=0.35 L=0.8
XRB source_bal tail VSS sky130_fd_pr__res_high_po W=0.35 L=7.5

* FOLD
* L 0.5: at ff_hot a short PMOS here leaks half a microampere into the mirror below
XMP1 fold fold VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMP2 mirror fold VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* NMOS mirror 1:12 into VG. L 0.3 holds the ratio against DIBL at ff_hot (VG near 1.5 V at
* zero demand); the mirror node stays near VG's capacitance over the ratio, so both poles
* move together with the share.
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=7.8 L=0.3 nf=12 ad=1.131 as=1.3195 pd=11.28 ps=13.16

* SHUNT DIODE
* PASSA is 16 of these (same finger, same L). L 0.3: at L 0.15 the diode (VSD = VSG) and
* PASSA (VSD = VIN - 1.2 V) differ by DIBL, 0.55x at ss_cold and 3.6x at ff_hot in subthreshold.
XMD VG VG VIN VIN sky130_fd_pr__pfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Minimum share: 0.1 to 0.15 uA from VBN keeps the diode on at zero demand. Small because
* PASSA's wider VSD still multiplies it by about 3 at ff_hot (8 uA of minimum share).
XMS VG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SATURATION REPLICA
* One eighth of the transconductor: tail, pair and degeneration scaled by 8
XMRT replica_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRA replica_in IN replica_source_in VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRB sense OBAL replica_source_bal VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRRA replica_source_in replica_tail VSS sky130_fd_pr__res_high_po W=0.35 L=6.4
XRRB replica_source_bal replica_tail VSS sky130_fd_pr__res_high_po W=0.35 L=60
* Ratio 17:3: sense falls once the OBAL side carries more than 85% of the replica's tail
XMQ1 replica_in replica_in VIN VIN sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMQ2 sense replica_in VIN VIN sky130_fd_pr__pfet_01v8 W=8.5 L=0.5 nf=17 ad=1.305 as=1.305 pd=14.22 ps=14.22

* SAT DRIVER
XMI1P sat_b1 sense VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N sat_b1 sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P sat_b2 sat_b1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N sat_b2 sat_b1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P SAT sat_b2 VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N SAT sat_b2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
