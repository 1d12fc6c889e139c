* kumrel_clkbuf: two-inverter clock buffer for the comparators and the controller
.subckt kumrel_clkbuf VIN VSS CLK_IN CLK_OUT

* FIRST STAGE
* Small input for the bench clock's source resistance; fanout of about 3 into the second stage
XMP1 CLKB CLK_IN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 CLKB CLK_IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT STAGE
* About 40 fF of load (three comparator clocks, the controller's clock pin, the route):
* edges under 200 ps at ss_hot
XMP2 CLK_OUT CLKB VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMN2 CLK_OUT CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Estimated wire load of the CLK_OUT route to the three comparators and the controller
CWIRE CLK_OUT VSS 5f

.ends
