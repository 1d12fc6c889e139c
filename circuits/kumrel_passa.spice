* kumrel_passa: analog power device, mirror of the buffer's VG diode
.subckt kumrel_passa VIN VG VREG

* 16 times the buffer's diode (32 fingers of 6 um against 2), L 0.3 as the diode, so DIBL
* moves the ratio by 10 to 20% between VIN ends. Carries the full share in saturation at
* ss_cold, VIN 1.62 V (2.1 mA at VSD 0.42 V) and 3.5 mA at ff_hot.
XMP VREG VG VIN VIN sky130_fd_pr__pfet_01v8 W=192 L=0.3 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86

.ends
