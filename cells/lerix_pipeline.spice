* Lerix pipeline: 32 cells on a differential bus, write and re-read switches

.subckt lerix_pipeline OUTP OUTN INP INN BUSP BUSN VCM IS SR CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDDD VSSD VSSA

* Cells
Xc0 BUSP BUSN WL0 VDDD VSSD VSSA lerix_cell
Xc1 BUSP BUSN WL1 VDDD VSSD VSSA lerix_cell
Xc2 BUSP BUSN WL2 VDDD VSSD VSSA lerix_cell
Xc3 BUSP BUSN WL3 VDDD VSSD VSSA lerix_cell
Xc4 BUSP BUSN WL4 VDDD VSSD VSSA lerix_cell
Xc5 BUSP BUSN WL5 VDDD VSSD VSSA lerix_cell
Xc6 BUSP BUSN WL6 VDDD VSSD VSSA lerix_cell
Xc7 BUSP BUSN WL7 VDDD VSSD VSSA lerix_cell
Xc8 BUSP BUSN WL8 VDDD VSSD VSSA lerix_cell
Xc9 BUSP BUSN WL9 VDDD VSSD VSSA lerix_cell
Xc10 BUSP BUSN WL10 VDDD VSSD VSSA lerix_cell
Xc11 BUSP BUSN WL11 VDDD VSSD VSSA lerix_cell
Xc12 BUSP BUSN WL12 VDDD VSSD VSSA lerix_cell
Xc13 BUSP BUSN WL13 VDDD VSSD VSSA lerix_cell
Xc14 BUSP BUSN WL14 VDDD VSSD VSSA lerix_cell
Xc15 BUSP BUSN WL15 VDDD VSSD VSSA lerix_cell
Xc16 BUSP BUSN WL16 VDDD VSSD VSSA lerix_cell
Xc17 BUSP BUSN WL17 VDDD VSSD VSSA lerix_cell
Xc18 BUSP BUSN WL18 VDDD VSSD VSSA lerix_cell
Xc19 BUSP BUSN WL19 VDDD VSSD VSSA lerix_cell
Xc20 BUSP BUSN WL20 VDDD VSSD VSSA lerix_cell
Xc21 BUSP BUSN WL21 VDDD VSSD VSSA lerix_cell
Xc22 BUSP BUSN WL22 VDDD VSSD VSSA lerix_cell
Xc23 BUSP BUSN WL23 VDDD VSSD VSSA lerix_cell
Xc24 BUSP BUSN WL24 VDDD VSSD VSSA lerix_cell
Xc25 BUSP BUSN WL25 VDDD VSSD VSSA lerix_cell
Xc26 BUSP BUSN WL26 VDDD VSSD VSSA lerix_cell
Xc27 BUSP BUSN WL27 VDDD VSSD VSSA lerix_cell
Xc28 BUSP BUSN WL28 VDDD VSSD VSSA lerix_cell
Xc29 BUSP BUSN WL29 VDDD VSSD VSSA lerix_cell
Xc30 BUSP BUSN WL30 VDDD VSSD VSSA lerix_cell
Xc31 BUSP BUSN WL31 VDDD VSSD VSSA lerix_cell

* Write switches, preamp output to bus
* Low resistance: with the cell gate they must settle 0.7 pF in the 85 ns word-line window
XMwpn OUTP isg BUSP VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMwpp OUTP isb BUSP VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMwnn OUTN isg BUSN VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMwnp OUTN isb BUSN VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Re-read switches, crossed
* BUSP goes to INN, the input that OUTP feeds back to, so the operating point cancels
XMrpn BUSP srg INN VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMrpp BUSP srb INN VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMrnn BUSN srg INP VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMrnp BUSN srb INP VDDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Bus clamp to VCM
* Closed with every word line in power-down, so every cell starts writing at VCM on both plates
* whatever it held, and on the bus alone through the wake-up hold and each soft reset. 0.71 kOhm at ss_cold on 32 cells and the bus (26 pF a
* side) clears a rail-to-rail plate to 1 mV in under 200 ns.
XMcpn BUSP clg VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMcpp BUSP clb VCM VDDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMcnn BUSN clg VCM VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMcnp BUSN clb VCM VDDD sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.6 ps=6.6

* Drivers
XMi1p isb IS VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n isb IS VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMi2p isg isb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n isg isb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMr1p srb SR VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n srb SR VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMr2p srg srb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2n srg srb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMc1p clb CLAMP VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1n clb CLAMP VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMc2p clg clb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2n clg clb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Wire estimates, bus along 32 cells
Cwbp BUSP VSSA 120f
Cwbn BUSN VSSA 120f
.ends lerix_pipeline
