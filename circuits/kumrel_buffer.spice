* kumrel_buffer: adaptive shunt buffer, pulls the analog share's bias from VG
.subckt kumrel_buffer VIN VSS IN OBAL VG VBN SAT VREG

* TRANSCONDUCTOR
* Tail: four 5 uA units (W 4 L 1, the OTA's bias unit); 20 uA caps the full share at 1.8 to 3.8
* units of current over corners
XMT1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pair: IN side spills to VIN, OBAL side feeds the fold. lvt for a low VGS, so the tail
* keeps about 0.15 V at ss_cold with OBAL near 0.89 V. The OBAL side is one finger of the
* IN side's four: the 4:1 moves the turn-off towards OUT = OBAL by about nVt ln 4, so the
* minimum share is reached hot, where OUT has the least room above OBAL.
XMA VIN IN source_in VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMB fold OBAL source_bal VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Degeneration, 1.8 and 4.9 kOhm: the OBAL side's larger drop keeps the half share below
* OBAL; 4.9 (not more) so that the top of the share is reached within 0.3 V under OBAL,
* the room OUT has at ss_cold, VIN 1.62 V
XRA source_in tail VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=0.8
XRB source_bal tail VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=4

* FOLD
* L 0.5: a short PMOS here leaks half a microampere into the mirror below at ff_hot. W 3 keeps
* the OBAL-side device out of triode at the full share at ss_cold, VIN 1.62 V.
XMP1 fold fold VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 mirror fold VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* NMOS mirror 1:13 into VG. L 0.3 holds the ratio against DIBL at ff_hot (VG near 1.5 V at
* zero demand); the mirror node's pole moves with the share, as VG's does.
XMN1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Thirteen single fingers, as drawn: the kit bins a 0.65 um finger apart from an nf=13 device
XMN2a VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2b VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2c VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2d VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2e VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2f VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2g VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2h VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2i VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2j VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2k VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2l VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2m VG mirror VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.3 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* Mirror bleed, 0.1 uA from VBN: a fold current below it leaves MN1 off, so after start-up the
* mirror node is pulled down at once rather than decaying in weak inversion; it also keeps MN2
* off at zero demand.
XMBL mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SHUNT DIODE
* PASSA is 16 of these (same finger, same L). L 0.3 keeps DIBL between the diode (VSD = VSG)
* and PASSA (VSD = VIN - 1.2 V) to a ratio of 14.2 to 14.8.
XMD VG VG VIN VIN sky130_fd_pr__pfet_01v8 W=12 L=0.3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* Minimum share: 0.1 to 0.15 uA from VBN keeps the diode on at zero demand. Small because
* PASSA multiplies it (1.2 to 2.5 uA of minimum share over corners).
XMS VG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAT: SHARE AGAINST A UNIT REPLICA
* Enable: a quarter PASSA finger copies the share against half a bias unit (2.5 uA), so the
* replica below runs only above about 0.3 mA of share and the 0.1 mA quiescent point does not
* pay for it
XMSE enable VG VIN VIN sky130_fd_pr__pfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMES enable VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Three inverters, so the replica is fully on before the trip node is let go
XMEIP1 enable_1b enable VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIN1 enable_1b enable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIP2 enable_2 enable_1b VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIN2 enable_2 enable_1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIP3 enable_b enable_2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEIN3 enable_b enable_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Unit replica: one finger of a power unit (a tenth), gate low while enabled. Its drain is held
* at VREG by the cascode MC, whose gate sits one VSG under VREG on the diode MX; MX carries a
* seventh of the replica's current at a seventh of MC's width, so both VSG are equal. MC and MX
* have wells of their own, so neither sees body effect.
XMUR replica enable_b VIN VIN sky130_fd_pr__pfet_01v8 W=1.1 L=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMC replica_sink cascode replica replica sky130_fd_pr__pfet_01v8 W=42 L=0.3 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMX cascode cascode VREG VREG sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Cascode start. MC's gate is kicked up with the replica's drain when the replica turns on,
* and MC stays off until the gate comes down: 2.5 uA from VBN, switched in with the replica,
* brings it down within about 10 ns, well under the SAT hold. 0.1 uA keeps MX on at rest.
XMCS cascode VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCE cascode enable_2 cascode_sink VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB cascode_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror of the replica: 7 fingers in, 1 to MX, 3 (of 1.15 um) against the share copy.
* The trip is set here alone (U1): 3 x 1.15 um against 14 um, 0.25 of the replica, for half a
* unit's trip, where 3 x 1.9 um set a whole unit's. The trip moves faster than the width: 3 x 1.0
* um tripped at 0.53 units at ss_cold, VIN 1.62 V, under the 0.55 that C1 asks, and 3 x 1.2 um at
* 0.68 to 0.79 units over corners, more share than needed (buffer bench, nominal)
XMN3 replica_sink replica_sink VSS VSS sky130_fd_pr__nfet_01v8 W=14 L=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMN4 cascode replica_sink VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 trip replica_sink VSS VSS sky130_fd_pr__nfet_01v8 W=3.45 L=0.5 nf=3 ad=0.667 as=0.667 pd=5.76 ps=5.76
* Share copy: one PASSA finger, a 32nd of the share, against 0.25 of a tenth of a unit: SAT
* trips above the 1.1 half units that leave the analog path sourcing after a half-unit add
XMSC copy VG VIN VIN sky130_fd_pr__pfet_01v8 W=6 L=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Drain switch: the copy draws nothing while the replica is off (4 uA at 0.1 mA of share)
XMSS trip enable_b copy VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Held low while the replica is off, so SAT cannot rise on the share copy alone
XMTL trip enable_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAT DRIVER
XMI1P sat_b trip VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N sat_b trip VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P SAT sat_b VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N SAT sat_b VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
