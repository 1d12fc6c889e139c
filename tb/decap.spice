* Bench load decoupling: nfet_01v8 gate capacitance, 500 pF at VREG 1.2 V (tt 500.6 pF,
* ss_cold 503.6 pF, ff_hot 496.4 pF, from a 1 MHz AC probe at 1.2 V)
.subckt bench_decap TOP VSS
XC1 VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 W=5000 L=13 nf=500 ad=1450 as=1450 pd=6000 ps=6000
.ends
