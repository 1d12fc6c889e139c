* kumrel_unit_half: half a digital power unit, VIN to VREG, on when EN is high
* The register's finest step (U1): SAT and HI move it, so the analog share spans half a unit.
.subckt kumrel_unit_half VIN VSS EN VREG

* GATE DRIVER
* Its own inverter from VIN, sized as kumrel_unit's: the gate here is half as large (~13 fF),
* so the edge is faster than the whole unit's and the half unit never lags it.
XMDP gate EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMDN gate EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER DEVICE
* Half of kumrel_unit's fingers at the same L and finger width (1.1 um): five fingers on six
* 0.29 um diffusion strips, three drains and three sources, so ad = as = 3 x 1.1 x 0.29.
XMP VREG gate VIN VIN sky130_fd_pr__pfet_01v8 W=5.5 L=0.15 nf=5 ad=0.957 as=0.957 pd=8.34 ps=8.34

.ends
