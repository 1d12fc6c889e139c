* kumrel_clkbuf: clock buffer for the comparators and the controller, and MID's clock gated by SAT
.subckt kumrel_clkbuf VIN VSS CLK_IN SAT CLK_OUT CLK_MID

* FIRST STAGE
* Small input for the bench clock's source resistance; fanout of about 3 into the second stage
XMP1 CLKB CLK_IN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 CLKB CLK_IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT STAGE
* About 30 fF of load (LO's and HI's clocks, the gate below, the controller's clock pin, the
* route): edges under 200 ps at ss_hot
XMP2 CLK_OUT CLKB VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMN2 CLK_OUT CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Estimated wire load of the CLK_OUT route to the comparators and the controller
CWIRE CLK_OUT VSS 5f

* MID CLOCK GATE
* The controller uses MID only together with SAT (sat & mid), so MID is clocked only while SAT
* is high: at 0.1 mA it saves MID's 36 uA. SAT is latched while CLK is low, so CLK_MID carries
* whole pulses. A SAT edge at a rising CLK edge can leave the latch undecided and MID with a runt
* pulse; the controller sees mid only through its two-flop SAT synchroniser, which holds sat & mid
* low until two rising edges later, when MID has made a whole decision.
* Latch: transmission gate from SAT while CLK is low, minimum devices (a light load on SAT and on
* both clock phases)
XMTN SAT CLKB EN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP SAT CLK_OUT EN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper: a clocked inverter from ENB back to EN while CLK is high, off while the gate passes SAT
XMKP1 KP ENB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 EN CLKB KP VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 EN CLK_OUT KN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 KN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AND of CLK and the latched SAT: NAND and inverter; the inverter drives MID's clock (about
* 10 fF with its route) with edges like CLK_OUT's
XMAP1 NCK CLK_OUT VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 NCK EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN1 NCK CLK_OUT NA VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 NA EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP CLK_MID NCK VIN VIN sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMON CLK_MID NCK VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends
