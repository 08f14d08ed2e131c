* Lerix bias: constant-gm reference, start-up, power-down gate and the OTA, PR and latch lines

.subckt lerix_bias PD VBP VBN VCASP VCASN IPR VLR VDDA VSSA VDDD VSSD

* PD drivers
XMi1p pdb PD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n pdb PD VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi2p pdbuf pdb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2n pdbuf pdb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference
* The beta multiplier uses lvt PMOS so that Mn1 keeps 0.75 V of drain at 1.62 V. On pfet_01v8 that
* drain sat at 0.34 V at ss_cold, and .op found a second operating point with Mn1 in triode.
XMp1 refgate refgate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 VBN refgate refsource refsource sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4  ; K = 4, body on its source
XRref VDDA refsource VSSA sky130_fd_pr__res_high_po w=0.69 l=35.4  ; 17 kOhm, 10 uA at tt
XMn2 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; the VBN unit diode
XMn1 refgate VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP
XMvbp VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; the VBP unit diode
XMvbpn VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up
* The kick pulls VBN itself up. VBN carries about 2.5 pF of OTA gates, and a kick on the PMOS side
* let go long before VBN had charged, leaving the loop to creep up over several microseconds.
* The keeper and the kick are on only while idle is high, so nothing flows once VBN is up.
XMkick VBN kickb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense idle VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one VBN unit, ends the kick near 1 uA
XMkeep idle kickb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; 0.8 to 2.2 uA over corners
XMset idle pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnap1 kickb idle VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnap2 kickb pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnan1 kickb idle nandmid VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnan2 nandmid pdb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The two capacitors set the start-up state during the supply ramp, when the gates are not yet
* working and the sense drain would otherwise follow VDDA through its junction.
XCidle VDDA idle sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCkick kickb VSSA sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* VCASN
XMnsrc VCASN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnrep VCASN VCASN fold VSSA sky130_fd_pr__nfet_01v8 W=12.5 L=2 nf=5 ad=1.09 as=1.09 pd=10.9 ps=10.9  ; OTA cascode density, about 0.8 uA/um
* A triode device on a res_high_po ladder sets the fold level, like the OTA's degenerated sinks
XMnt1 fold VCASN foldmid VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRnr1 foldmid fr1 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRnr2 fr1 fr2 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRnr3 fr2 fr3 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRnr4 fr3 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64

* VLR
XMlrf VDDA VCASN VLR VSSA sky130_fd_pr__nfet_01v8 W=6.25 L=2 nf=1 ad=0.73 as=0.73 pd=13.1 ps=13.1  ; replica density, so VLR sits at the fold level
XMlrs VLR VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA, about 10 kOhm out

* VCASP
XMpt load VCASP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; triode, 0.26 to 0.54 V across the OTA loads
XMprep VCASP VCASP load VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; one 8 um OTA cascode finger at its density
XMpsink VCASP lowgate VSSA VSSA sky130_fd_pr__nfet_01v8 W=80 L=2 nf=20 ad=12.2 as=12.2 pd=90.1 ps=90.1  ; 10 uA from XMidio at its density, weak inversion, VCASP falls to 0.06 V at ss_cold

* VCASP sink gate
XMisrc lowgate VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one VBP unit, 10 uA: VCASP is down 0.2 us after PD falls at ss_cold (0.9 us with 1 uA)
XMidio lowgate lowgate VSSA VSSA sky130_fd_pr__nfet_01v8 W=80 L=2 nf=20 ad=12.2 as=12.2 pd=90.1 ps=90.1  ; 10 uA, 1:1 with the VCASP sink

* IPR
XMprsrc prgate VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1 uA
XMprdio prgate prgate VSSA VSSA sky130_fd_pr__nfet_01v8 W=72 L=6 nf=18 ad=10.4 as=10.4 pd=78 ps=78  ; 18 units
XMipr IPR prgate VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one unit, 58 nA in weak inversion, saturated above 0.1 V

* Power-down clamps
XMcrg refgate pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbp VBP pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMccp VCASP pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbn VBN pdbuf VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMccn VCASN pdbuf VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclr VLR pdbuf VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclg lowgate pdbuf VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcpg prgate pdbuf VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lerix_bias
