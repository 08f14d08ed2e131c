* Lerix latch: CDS capacitor, hold capacitor and source follower on each side, crossed

.subckt lerix_latch OUTP OUTN LS LR VLR AOUTP AOUTN VBP VDDA VSSA VDDD VSSD

* LS and LR drivers
XMs1p lsb LS VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs1n lsb LS VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2p lsbuf lsb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2n lsbuf lsb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr1p lrb LR VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n lrb LR VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMr2p lrbuf lrb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2n lrbuf lrb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* P side, from OUTN
* lvt in the LS gates, because pfet_01v8 (|Vth| near 1 V) does not conduct at 0.6 V
XMlsnp xap lsbuf OUTN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlspp xap lsb OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLp1 lp xap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; CL 2 pF in two plates, top on lp
XCLp2 lp xap sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XChp1 lp VSSA sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65  ; Ch 0.135 pF, sets the gain window's centre on the extracted core
XChp2 lp VSSA sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
XMlrp lp lrbuf VLR VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; L=0.5 for low leakage while holding
XMcbnp cbp lsbuf OUTN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcbpp cbp lsb OUTN VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBp cbp VSSA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; CB 1 pF
XMfp VSSA lp AOUTP AOUTP sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  ; gain near 0.96, bootstrapped gate adds under 10 fF
XMcsp AOUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9  ; 2 units, 20 uA

* N side, from OUTP
XMlsnn xan lsbuf OUTP VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlspn xan lsb OUTP VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLn1 ln xan sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLn2 ln xan sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XChn1 ln VSSA sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
XChn2 ln VSSA sky130_fd_pr__cap_mim_m3_1 w=5.65 l=5.65
XMlrn ln lrbuf VLR VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcbnn cbn lsbuf OUTP VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcbpn cbn lsb OUTP VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCBn cbn VSSA sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XMfn VSSA ln AOUTN AOUTN sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMcsn AOUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9

* Wire estimates
* xa also carries the bottom plate of CL, which the MIM model leaves out
Cwxap xap VSSA 20f
Cwxan xan VSSA 20f
Cwlp lp VSSA 3f
Cwln ln VSSA 3f
Cwcbp cbp VSSA 5f
Cwcbn cbn VSSA 5f
Cwop AOUTP VSSA 10f
Cwon AOUTN VSSA 10f

.ends lerix_latch
