* kumrel_ladder: reference string, 20 mV a segment from VREF
.subckt kumrel_ladder VREF VSS T122 T120 T114 T120F

* STRING
* 65 equal segments of about 1.33 kOhm, 15 uA from 1.3 V at tt. W 1.41 (three contacts a head)
* and L 4.69 give 6.6 um2 a segment: about 1.3% a segment, 0.5 mV of sigma on T120.
* VREF to T122, 4 segments
XR65 VREF N64 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR64 N64 N63 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR63 N63 N62 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR62 N62 T122 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
* T122 to T120
XR61 T122 T120 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
* T120 to T114, 3 segments
XR60 T120 N59 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR59 N59 N58 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR58 N58 T114 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
* T114 to VSS, 57 segments
XR57 T114 N56 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR56 N56 N55 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR55 N55 N54 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR54 N54 N53 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR53 N53 N52 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR52 N52 N51 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR51 N51 N50 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR50 N50 N49 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR49 N49 N48 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR48 N48 N47 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR47 N47 N46 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR46 N46 N45 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR45 N45 N44 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR44 N44 N43 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR43 N43 N42 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR42 N42 N41 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR41 N41 N40 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR40 N40 N39 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR39 N39 N38 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR38 N38 N37 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR37 N37 N36 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR36 N36 N35 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR35 N35 N34 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR34 N34 N33 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR33 N33 N32 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR32 N32 N31 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR31 N31 N30 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR30 N30 N29 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR29 N29 N28 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR28 N28 N27 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR27 N27 N26 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR26 N26 N25 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR25 N25 N24 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR24 N24 N23 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR23 N23 N22 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR22 N22 N21 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR21 N21 N20 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR20 N20 N19 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR19 N19 N18 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR18 N18 N17 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR17 N17 N16 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR16 N16 N15 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR15 N15 N14 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR14 N14 N13 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR13 N13 N12 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR12 N12 N11 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR11 N11 N10 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR10 N10 N9 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR9 N9 N8 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR8 N8 N7 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR7 N7 N6 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR6 N6 N5 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR5 N5 N4 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR4 N4 N3 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR3 N3 N2 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR2 N2 N1 VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XR1 N1 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.69

* END DUMMIES
* Same segment, shorted at each end of the string, so the first and last segments see the
* same neighbours as the taps.
XRDT VREF VREF VSS sky130_fd_pr__res_high_po W=1.41 L=4.69
XRDB VSS VSS VSS sky130_fd_pr__res_high_po W=1.41 L=4.69

* TAP CAPACITORS
* nfet_01v8 gate capacitance near Cox (the taps at 1.14 to 1.22 V hold the channel in strong
* inversion), about 8.3 fF/um2. Each comparator input takes its channel charge from its tap at
* every evaluation and returns it at precharge; the string is far too slow to help, so the tap
* capacitance alone sets the ripple. T122 feeds HI's fine pair (8 um2, about 45 fC): 60 pF.
* T120 and T114 feed the coarse pairs (3.2 um2): 40 pF. Settling through the string 250 to
* 370 ns.
XC122 VSS T122 VSS VSS sky130_fd_pr__nfet_01v8 W=600 L=12 nf=60 ad=87 as=89.9 pd=617.4 ps=638
XC120 VSS T120 VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=12 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
XC114 VSS T114 VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=12 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* FILTERED T120
* About 50 kOhm and 2 pF: 100 ns, so MID's kickback at 200 MHz reaches the OTA's reference
* attenuated by 30 dB or more. No DC current (OTA gate), so no DC drop.
XRF T120 T120F VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50
XCF VSS T120F VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=12 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends
