* kumrel_unit: one digital power unit, VIN to VREG, on when EN is high
.subckt kumrel_unit VIN VSS EN VREG

* GATE DRIVER
* Inverter from VIN: EN high pulls the power gate to VSS. Sized for a <= 150 ps edge on the
* power device's ~25 fF gate at ss_hot.
XMDP gate EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMDN gate EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER DEVICE
* Minimum length for current per area; width set from the unit current table (>= 625 uA at
* ss, VIN 1.62 V, VREG 1.2 V).
XMP VREG gate VIN VIN sky130_fd_pr__pfet_01v8 W=11 L=0.15 nf=10 ad=1.595 as=1.914 pd=13.9 ps=16.68

.ends
