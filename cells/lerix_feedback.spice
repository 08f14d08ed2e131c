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
* 32 units in parallel against four in series in each resistor, all the same device with no body
* effect: 58 nA of IPR gives R.C1 near 22 us. The L=3 units keep the replica and the resistors
* matched in drain-induced barrier lowering over the corners, and small units keep little charge
* in the resistor. Bodies at VDDA would need a gate below VSSA at ss_cold.
XMprr1 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr2 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr3 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr4 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr5 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr6 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr7 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr8 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr9 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr10 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr11 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr12 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr13 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr14 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr15 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr16 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr17 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr18 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr19 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr20 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr21 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr22 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr23 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr24 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr25 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr26 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr27 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr28 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr29 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr30 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr31 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprr32 IPR IPR prs prs sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18

* Pseudo-resistors and their IS switches
* The switch opens with IS, so nothing decays on C1 while a cell is re-read. It sits on the output
* side, and while it is open every node of the resistor is shorted to the input, so the string
* holds no memory of the re-read or of the wake-up hold to leak into the input once it closes. The
* units alone can't clear their inner nodes: with IPR high after the wake-up they are tens of GOhm
* and left the nodes 180 mV off for microseconds. The wells sit on VCM, the resistor's DC level,
* because on the output their channel and junction capacitance would sit across C1.
XMprp1 prp IPR prp1 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprp2 prp1 IPR prp2 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprp3 prp2 IPR prp3 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprp4 prp3 IPR INN VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprn1 prn IPR prn1 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprn2 prn1 IPR prn2 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprn3 prn2 IPR prn3 VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMprn4 prn3 IPR INP VCM sky130_fd_pr__pfet_01v8_lvt W=0.8 L=3 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMpsp OUTP isg prp VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; long L for low off leakage
XMpsn OUTN isg prn VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpxp prp isb INN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpxn prn isb INP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx1p prp1 isb INN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; least channel charge, the inner nodes pass some of it to the input
XMpx2p prp2 isb INN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx3p prp3 isb INN VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx1n prn1 isb INP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx2n prn2 isb INP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpx3n prn3 isb INP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpy1p prp1 isg INN VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; the complement cancels the NMOS gate's edge and part of its charge
XMpy2p prp2 isg INN VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpy3p prp3 isg INN VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpy1n prn1 isg INP VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpy2n prn2 isg INP VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpy3n prn3 isg INP VCM sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down hold
* With the OTA off, each output is held at VCM and, through RS, its input. IPR is pulled to VSSA
* and the replica cut from VCM, so on release the replica charges the line up from below, fast,
* instead of the 58 nA sink slewing it down from VCM.
XMhp OUTP pdg VCM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 23 to 39 kOhm, under 0.5 us on the input node
XMhn OUTN pdg VCM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhr IPR pdg VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhs prs pdb VCM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
* RS driver, a NOR with PD: the reset closes in power-down without the controller, so the inputs
* are held too
XMr1p rsm RS VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr3p rsb PD rsm VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr1n rsb RS VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3n rsb PD VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p rsg rsb VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMr2n rsg rsb VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1p sfb SOFT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1n sfb SOFT VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMs2p sfg sfb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n sfg sfb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMd1p pdb PD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1n pdb PD VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMd2p pdg pdb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n pdg pdb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends lerix_feedback
