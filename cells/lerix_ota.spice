* Lerix preamplifier OTA: fully differential PMOS-input folded cascode with CMFB pair

.subckt lerix_ota INP INN OUTP OUTN SENP SENN VCM VBP VBN VCASP VCASN VDDA VSSA

* Tail source
XMtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=224 L=1 nf=56 ad=32.48 as=32.48 pd=240.24 ps=240.24  ; 56 bias units

* Input pair
* lvt and wide for gm near 3.1 mS a side at 170 uA; body on the tail keeps Vsg low at VCM 0.6 V
XMinp dn INP tail tail sky130_fd_pr__pfet_01v8_lvt W=1000 L=0.5 nf=100 ad=145 as=145 pd=1029 ps=1029
XMinn dp INN tail tail sky130_fd_pr__pfet_01v8_lvt W=1000 L=0.5 nf=100 ad=145 as=145 pd=1029 ps=1029

* Input cascodes
* Gate on VSSA, body on VDDA: the body effect holds the input drains near 0.6 to 0.9 V, and the
* pair's own low output resistance no longer loads the folding nodes. L=1 leaves room at ff_hot.
XMcin fn VSSA dn VDDA sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80 ad=116 as=116 pd=823.2 ps=823.2
XMcip fp VSSA dp VDDA sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80 ad=116 as=116 pd=823.2 ps=823.2

* Folding sinks
* All sink current is steered by the CMFB: a fast share on cmfb and a slow share behind the RC
* lag. The res_high_po degeneration (about 50 mV) lowers the sinks' noise below the input pair's.
* The fast share is a quarter of the sink, so the stronger CMFB pairs keep the light-load crossing
* where it was.
XMfn fn cmfb rfn VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMsn fn slow rsn VSSA sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96
XMfp fp cmfb rfp VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMsp fp slow rsp VSSA sky130_fd_pr__nfet_01v8_lvt W=96 L=0.5 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96
XRfn1 rfn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRfn2 rfn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn1 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn2 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn3 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn4 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn5 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsn6 rsn VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRfp1 rfp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRfp2 rfp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp1 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp2 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp3 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp4 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp5 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRsp6 rsp VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64

* NMOS cascodes
* About 0.8 uA/um. Their gate capacitance sets the folding-node pole: at 100 um the differential
* margin fell to 56.7 deg at ss, 85 C, 1.62 V (doc/notes/crossing-margin.md). VCASN comes from a
* replica at this density.
XMncn OUTN VCASN fn VSSA sky130_fd_pr__nfet_01v8 W=50 L=2 nf=25 ad=7.54 as=7.54 pd=61.54 ps=61.54
XMncp OUTP VCASN fp VSSA sky130_fd_pr__nfet_01v8 W=50 L=2 nf=25 ad=7.54 as=7.54 pd=61.54 ps=61.54

* PMOS cascodes
XMpcn OUTN VCASP pn VDDA sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.6 as=4.6 pd=35 ps=35
XMpcp OUTP VCASP pp VDDA sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.6 as=4.6 pd=35 ps=35

* PMOS loads
XMpln pn VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMplp pp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* CMFB pairs
* Each output is compared with VCM by its own pair. The pairs sense through SENP and SENN, tied to
* the outputs in the channel, so that a bench can break the common-mode loop at the outputs.
* Each pair has a split tail with a resistor between the sources, which holds the common-mode gm
* down so that with only C1 and wire on the outputs (about 0.4 pF) the loop still crosses below
* the folding-node and CMFB-diode poles. A cell on the outputs then only lowers the crossing.
* The pairs run at 20 uA a side into a diode of twice the width, with a seventh of the
* degeneration they had at 10 uA (5.5 against 37 kOhm). Offsets at the diode node (the diode and
* the VCM-side tails) reach the output divided by the pairs' gm over the diode's, so that ratio
* sets the common-mode spread under mismatch (doc/notes/cm-offset-mismatch.md).
XMct1a ct1a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMct1b ct1b VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMct2a ct2a VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMct2b ct2b VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMca1 cmx SENP ct1a VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMca2 cmfb VCM ct1b VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMcb1 cmx SENN ct2a VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMcb2 cmfb VCM ct2b VDDA sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* Two 11 kOhm units in parallel: a single snake this short fails the poly resistor contact rules
XRdg1 ct1a ct1b VSSA sky130_fd_pr__res_high_po w=0.35 l=10
XRdg3 ct1a ct1b VSSA sky130_fd_pr__res_high_po w=0.35 l=10
XRdg2 ct2a ct2b VSSA sky130_fd_pr__res_high_po w=0.35 l=10
XRdg4 ct2a ct2b VSSA sky130_fd_pr__res_high_po w=0.35 l=10

* CMFB diode
* Degenerated like the sinks but not cascoded: a VCASN cascode here winds the CMFB node up to
* 1.5 V while VCASN rises after PD falls (doc/notes/wake-cm-windup.md). Its drain then sits
* about 0.45 V above the sinks' drains, so it is 15 um rather than 16 um. At half the current the
* same choice was 7.5 um against 8: 8 um left the output common mode 15 to 22 mV above VCM, 7 um
* 13 to 24 mV below, 7.5 um within 2 mV at every corner. Its resistor is two parallel pairs in
* series, so its own spread is half that of a single unit.
XMcd cmfb cmfb rd VSSA sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=4 ad=2.175 as=2.175 pd=16.16 ps=16.16
XRd1 rd rd1 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRd2 rd1 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRd3 rd rd1 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRd4 rd1 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64

* Sense-side dummy
* The output-side drains see nearly the diode side's load, so the pairs stay balanced. It stayed at
* 8 um when the diode went to 7.5 um, and the output common mode was set with it in place. Both
* doubled with the pairs' current.
XMcx cmx cmx rx VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRx1 rx rx1 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRx2 rx1 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRx3 rx rx1 VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64
XRx4 rx1 VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=9.64

* Lag to the slow sinks
* The slow share acts below the lag's corner, so the fast loop sees only the small fast devices
* and keeps its phase margin, while the large share still holds the common mode at DC
XRlag cmfb slow VSSA sky130_fd_pr__res_high_po w=0.35 l=600

.ends lerix_ota
