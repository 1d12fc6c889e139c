* kumrel_comparator: StrongARM latch and NAND SR latch, Q high when INP is above INN; LO's and MID's cell
.subckt kumrel_comparator VIN VSS CLK INP INN Q QB

* DELAYED TAIL CLOCK
* The tail turns on two gate delays after CLK, once the precharge PMOS are off, so their Vth
* mismatch (0.075 um2 each) never reaches the pair's drains. Minimum inverters: light on CLK
XMDP1 CLKB CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 CLKD CLKB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL
* 3 um for CLK rise to Q under 1 ns at ss_hot with 10 mV
XMT TAIL CLKD VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* INPUT PAIR
* Standard Vth: Avt 3.4 mV um against 5.5 for lvt, less channel charge, and headroom enough at
* 1.14 V and ss_cold. 3.2 um2 each: 2.7 mV of sigma(Vos) from the pair, for LO's 5 mV. W/L 20
* for a low overdrive and for speed. Its channel charge, about 18 fC a side, is the kickback
* on T114 and T120.
XMINP XP INP TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XMINN XN INN TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* CROSS-COUPLED PAIRS
* DP falls when INP wins. NMOS L 0.3 for fast regeneration with no hysteresis; W 3 to stay
* near 30 uA (its channel charge is paid every cycle)
XMLNP DP DN XP VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMLNN DN DP XN VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMLPP DP DN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMLPN DN DP VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* PRECHARGE
* All four internal nodes to VIN while CLK is low, so no decision is remembered
XMPDP DP CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPDN DN CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPXP XP CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPXN XN CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFERS
* Two inverters a side, so DP and DN see the same load whatever the latch holds. The first
* inverter trips low (strong NMOS), so the common-mode fall of DP and DN before regeneration
* never sets and resets the latch together.
XMIP1 SP DP VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 SP DP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMIP2 SPB SP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 SPB SP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP3 SN DN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 SN DN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMIP4 SNB SN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN4 SNB SN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* Two NAND gates, set by SPB and reset by SNB (low when that side wins); both high during
* precharge, so Q holds.
XMQP1 Q SPB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP2 Q QB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN1 Q SPB MQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQN2 MQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 QB SNB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 QB Q VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 QB SNB MQB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 MQB Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
