* Lerix preamplifier feedback: C1, switched C2, pseudo-resistors, hard and soft reset

.subckt lerix_feedback INP INN OUTP OUTN VCM PD IS CS RS SOFT IPR VDDA VSSA VDDD VSSD

* C1, 3 units a side
* Top plate on the input, where the bottom plate's parasitic would add to the strip capacitance
XC1p1 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1p2 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1p3 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1n1 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1n2 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1n3 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C2, 3 units a side, switched at the input
XC2p1 c2p OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2p2 c2p OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2p3 c2p OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2n1 c2n OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2n2 c2n OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2n3 c2n OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMc2pn c2p csg INN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc2pp c2p csb INN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc2nn c2n csg INP VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc2np c2n csb INP VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Pseudo-resistor replica
* Replica W/L 100 against 0.042 in the resistor: IPR of 1 uA gives about 60 MOhm, R.C1 near 20 us
XMprr IPR IPR VCM VDDA sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 nf=5 ad=7.3 as=7.3 pd=57 ps=57
Cprg IPR VSSA 50f  ; wire estimate, replica line

* Pseudo-resistors and their IS switches
* The switch opens with IS, so nothing decays on C1 while a cell is re-read
XMprp OUTP IPR prp VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMprn OUTN IPR prn VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpsp prp isg INN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; long L for low off leakage
XMpsn prn isg INP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hard reset across C1
* Under 1 kOhm at ss_cold with the inputs near 0.6 V
XMrpn OUTP rsg INN VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMrpp OUTP rsb INN VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMrnn OUTN rsg INP VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMrnp OUTN rsb INP VDDA sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6

* Soft reset across C1
* A long low-Vt channel in triode: R C1 of 95 ns at tt and 143 ns at ss_cold, so the 4 BX that SOFT
* is on hold 2.7 time constants at ss_cold. The charge it freezes falls only as 1/sqrt(R C1), and
* the low Vt keeps the corner spread of R near 1.5 where the standard device gives 1.8.
XMsp OUTP sfg INN VSSA sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn OUTN sfg INP VSSA sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Local drivers
XMi1p isb IS VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n isb IS VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMi2p isg isb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n isg isb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMc1p csb CS VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1n csb CS VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMc2p csg csb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2n csg csb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMr1p rsb RS VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMr1n rsb RS VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p rsg rsb VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMr2n rsg rsb VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1p sfb SOFT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1n sfb SOFT VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMs2p sfg sfb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n sfg sfb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends lerix_feedback
