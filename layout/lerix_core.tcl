# Lerix preamplifier core from the kit's device generators (make layout)

# Devices, keyed like the schematic's instances
# MOS: model, total W, L, fingers, nets D G S B. Resistor: model, w, l, nets A B body.
# MIM: model, w, l, nets top bottom. A size change or a new device is one line here.
array set dev {
  Xota.XMtail   {pfet_01v8      224   1    56  {tail VBP VDDA VDDA}}
  Xota.XMinp    {pfet_01v8_lvt  1000  0.5  100 {dn INP tail tail}}
  Xota.XMinn    {pfet_01v8_lvt  1000  0.5  100 {dp INN tail tail}}
  Xota.XMcin    {pfet_01v8_lvt  800   1    80  {fn VSSA dn VDDA}}
  Xota.XMcip    {pfet_01v8_lvt  800   1    80  {fp VSSA dp VDDA}}
  Xota.XMfn     {nfet_01v8_lvt  32    0.5  8   {fn cmfb rfn VSSA}}
  Xota.XMsn     {nfet_01v8_lvt  96    0.5  24  {fn slow rsn VSSA}}
  Xota.XMfp     {nfet_01v8_lvt  32    0.5  8   {fp cmfb rfp VSSA}}
  Xota.XMsp     {nfet_01v8_lvt  96    0.5  24  {fp slow rsp VSSA}}
  Xota.XMncn    {nfet_01v8      50    2    25  {OTAN VCASN fn VSSA}}
  Xota.XMncp    {nfet_01v8      50    2    25  {OTAP VCASN fp VSSA}}
  Xota.XMpcn    {pfet_01v8      32    1    4   {OTAN VCASP pn VDDA}}
  Xota.XMpcp    {pfet_01v8      32    1    4   {OTAP VCASP pp VDDA}}
  Xota.XMpln    {pfet_01v8      16    1    4   {pn VBP VDDA VDDA}}
  Xota.XMplp    {pfet_01v8      16    1    4   {pp VBP VDDA VDDA}}
  Xota.XMct1a   {pfet_01v8      8     1    2   {ct1a VBP VDDA VDDA}}
  Xota.XMct1b   {pfet_01v8      8     1    2   {ct1b VBP VDDA VDDA}}
  Xota.XMct2a   {pfet_01v8      8     1    2   {ct2a VBP VDDA VDDA}}
  Xota.XMct2b   {pfet_01v8      8     1    2   {ct2b VBP VDDA VDDA}}
  Xota.XMca1    {pfet_01v8_lvt  80    0.5  8   {cmx OUTP ct1a VDDA}}
  Xota.XMca2    {pfet_01v8_lvt  80    0.5  8   {cmfb VCM ct1b VDDA}}
  Xota.XMcb1    {pfet_01v8_lvt  80    0.5  8   {cmx OUTN ct2a VDDA}}
  Xota.XMcb2    {pfet_01v8_lvt  80    0.5  8   {cmfb VCM ct2b VDDA}}
  Xota.XMcd     {nfet_01v8_lvt  15    0.5  4   {cmfb cmfb rd VSSA}}
  Xota.XMcx     {nfet_01v8_lvt  16    0.5  4   {cmx cmx rx VSSA}}
  Xota.XRfn1    {res_high_po_1p41  1.41  9.64  {rfn VSSA VSSA}}
  Xota.XRfn2    {res_high_po_1p41  1.41  9.64  {rfn VSSA VSSA}}
  Xota.XRsn1    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRsn2    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRsn3    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRsn4    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRsn5    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRsn6    {res_high_po_1p41  1.41  9.64  {rsn VSSA VSSA}}
  Xota.XRfp1    {res_high_po_1p41  1.41  9.64  {rfp VSSA VSSA}}
  Xota.XRfp2    {res_high_po_1p41  1.41  9.64  {rfp VSSA VSSA}}
  Xota.XRsp1    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRsp2    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRsp3    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRsp4    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRsp5    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRsp6    {res_high_po_1p41  1.41  9.64  {rsp VSSA VSSA}}
  Xota.XRd1     {res_high_po_1p41  1.41  9.64  {rd rd1 VSSA}}
  Xota.XRd2     {res_high_po_1p41  1.41  9.64  {rd1 VSSA VSSA}}
  Xota.XRd3     {res_high_po_1p41  1.41  9.64  {rd rd1 VSSA}}
  Xota.XRd4     {res_high_po_1p41  1.41  9.64  {rd1 VSSA VSSA}}
  Xota.XRx1     {res_high_po_1p41  1.41  9.64  {rx rx1 VSSA}}
  Xota.XRx2     {res_high_po_1p41  1.41  9.64  {rx1 VSSA VSSA}}
  Xota.XRx3     {res_high_po_1p41  1.41  9.64  {rx rx1 VSSA}}
  Xota.XRx4     {res_high_po_1p41  1.41  9.64  {rx1 VSSA VSSA}}
  Xota.XRdg1    {res_high_po_0p35  0.35  10    {ct1a ct1b VSSA}}
  Xota.XRdg2    {res_high_po_0p35  0.35  10    {ct2a ct2b VSSA}}
  Xota.XRdg3    {res_high_po_0p35  0.35  10    {ct1a ct1b VSSA}}
  Xota.XRdg4    {res_high_po_0p35  0.35  10    {ct2a ct2b VSSA}}
  Xota.XRlag    {res_high_po_0p35  0.35  600   {cmfb slow VSSA}}
  Xfb.XC1p1     {cap_mim_m3_1  6.92 6.92 {INN OUTP}}
  Xfb.XC1p2     {cap_mim_m3_1  6.92 6.92 {INN OUTP}}
  Xfb.XC1p3     {cap_mim_m3_1  6.92 6.92 {INN OUTP}}
  Xfb.XC1n1     {cap_mim_m3_1  6.92 6.92 {INP OUTN}}
  Xfb.XC1n2     {cap_mim_m3_1  6.92 6.92 {INP OUTN}}
  Xfb.XC1n3     {cap_mim_m3_1  6.92 6.92 {INP OUTN}}
  Xfb.XC2p1     {cap_mim_m3_1  6.92 6.92 {c2p OUTP}}
  Xfb.XC2p2     {cap_mim_m3_1  6.92 6.92 {c2p OUTP}}
  Xfb.XC2p3     {cap_mim_m3_1  6.92 6.92 {c2p OUTP}}
  Xfb.XC2n1     {cap_mim_m3_1  6.92 6.92 {c2n OUTN}}
  Xfb.XC2n2     {cap_mim_m3_1  6.92 6.92 {c2n OUTN}}
  Xfb.XC2n3     {cap_mim_m3_1  6.92 6.92 {c2n OUTN}}
  Xfb.XMc2pn    {nfet_01v8_lvt  2     0.15 1   {c2p csg INN VSSA}}
  Xfb.XMc2pp    {pfet_01v8_lvt  2     0.35 1   {c2p csb INN VDDA}}
  Xfb.XMc2nn    {nfet_01v8_lvt  2     0.15 1   {c2n csg INP VSSA}}
  Xfb.XMc2np    {pfet_01v8_lvt  2     0.35 1   {c2n csb INP VDDA}}
  Xfb.XMprr     {pfet_01v8_lvt  25.6  3    32  {IPR IPR prs prs}}
  Xfb.XMprp1    {pfet_01v8_lvt  0.8   3    1   {prp IPR prp1 VCM}}
  Xfb.XMprp2    {pfet_01v8_lvt  0.8   3    1   {prp1 IPR prp2 VCM}}
  Xfb.XMprp3    {pfet_01v8_lvt  0.8   3    1   {prp2 IPR prp3 VCM}}
  Xfb.XMprp4    {pfet_01v8_lvt  0.8   3    1   {prp3 IPR INN VCM}}
  Xfb.XMprn1    {pfet_01v8_lvt  0.8   3    1   {prn IPR prn1 VCM}}
  Xfb.XMprn2    {pfet_01v8_lvt  0.8   3    1   {prn1 IPR prn2 VCM}}
  Xfb.XMprn3    {pfet_01v8_lvt  0.8   3    1   {prn2 IPR prn3 VCM}}
  Xfb.XMprn4    {pfet_01v8_lvt  0.8   3    1   {prn3 IPR INP VCM}}
  Xfb.XMpsp     {nfet_01v8      0.42  0.5  1   {OUTP isg prp VSSA}}
  Xfb.XMpsn     {nfet_01v8      0.42  0.5  1   {OUTN isg prn VSSA}}
  Xfb.XMpxp     {nfet_01v8      0.42  0.5  1   {prp isb INN VSSA}}
  Xfb.XMpxn     {nfet_01v8      0.42  0.5  1   {prn isb INP VSSA}}
  Xfb.XMpx1p    {nfet_01v8      0.42  0.15 1   {prp1 isb INN VSSA}}
  Xfb.XMpx2p    {nfet_01v8      0.42  0.15 1   {prp2 isb INN VSSA}}
  Xfb.XMpx3p    {nfet_01v8      0.42  0.15 1   {prp3 isb INN VSSA}}
  Xfb.XMpx1n    {nfet_01v8      0.42  0.15 1   {prn1 isb INP VSSA}}
  Xfb.XMpx2n    {nfet_01v8      0.42  0.15 1   {prn2 isb INP VSSA}}
  Xfb.XMpx3n    {nfet_01v8      0.42  0.15 1   {prn3 isb INP VSSA}}
  Xfb.XMpy1p    {pfet_01v8      0.42  0.15 1   {prp1 isg INN VCM}}
  Xfb.XMpy2p    {pfet_01v8      0.42  0.15 1   {prp2 isg INN VCM}}
  Xfb.XMpy3p    {pfet_01v8      0.42  0.15 1   {prp3 isg INN VCM}}
  Xfb.XMpy1n    {pfet_01v8      0.42  0.15 1   {prn1 isg INP VCM}}
  Xfb.XMpy2n    {pfet_01v8      0.42  0.15 1   {prn2 isg INP VCM}}
  Xfb.XMpy3n    {pfet_01v8      0.42  0.15 1   {prn3 isg INP VCM}}
  Xfb.XMhp      {nfet_01v8      0.42  1    1   {OUTP pdg VCM VSSA}}
  Xfb.XMhn      {nfet_01v8      0.42  1    1   {OUTN pdg VCM VSSA}}
  Xfb.XMhr      {nfet_01v8      0.42  1    1   {IPR pdg VSSA VSSA}}
  Xfb.XMhs      {nfet_01v8      0.42  0.5  1   {prs pdb VCM VSSA}}
  Xfb.XMrpn     {nfet_01v8_lvt  6     0.15 1   {OUTP rsg INN VSSA}}
  Xfb.XMrpp     {pfet_01v8_lvt  6     0.35 1   {OUTP rsb INN VDDA}}
  Xfb.XMrnn     {nfet_01v8_lvt  6     0.15 1   {OUTN rsg INP VSSA}}
  Xfb.XMrnp     {pfet_01v8_lvt  6     0.35 1   {OUTN rsb INP VDDA}}
  Xfb.XMsp      {nfet_01v8_lvt  0.42  20   1   {OUTP sfg INN VSSA}}
  Xfb.XMsn      {nfet_01v8_lvt  0.42  20   1   {OUTN sfg INP VSSA}}
  Xfb.XMi1p     {pfet_01v8      1     0.15 1   {isb IS VDDD VDDD}}
  Xfb.XMi1n     {nfet_01v8      0.5   0.15 1   {isb IS VSSD VSSD}}
  Xfb.XMi2p     {pfet_01v8      1     0.15 1   {isg isb VDDD VDDD}}
  Xfb.XMi2n     {nfet_01v8      0.5   0.15 1   {isg isb VSSD VSSD}}
  Xfb.XMc1p     {pfet_01v8      1     0.15 1   {csb CS VDDD VDDD}}
  Xfb.XMc1n     {nfet_01v8      0.5   0.15 1   {csb CS VSSD VSSD}}
  Xfb.XMc2p     {pfet_01v8      1     0.15 1   {csg csb VDDD VDDD}}
  Xfb.XMc2n     {nfet_01v8      0.5   0.15 1   {csg csb VSSD VSSD}}
  Xfb.XMr1p     {pfet_01v8      4     0.15 1   {rsm RS VDDD VDDD}}
  Xfb.XMr3p     {pfet_01v8      4     0.15 1   {rsb PD rsm VDDD}}
  Xfb.XMr1n     {nfet_01v8      1     0.15 1   {rsb RS VSSD VSSD}}
  Xfb.XMr3n     {nfet_01v8      1     0.15 1   {rsb PD VSSD VSSD}}
  Xfb.XMr2p     {pfet_01v8      2     0.15 1   {rsg rsb VDDD VDDD}}
  Xfb.XMr2n     {nfet_01v8      1     0.15 1   {rsg rsb VSSD VSSD}}
  Xfb.XMs1p     {pfet_01v8      1     0.15 1   {sfb SOFT VDDD VDDD}}
  Xfb.XMs1n     {nfet_01v8      0.5   0.15 1   {sfb SOFT VSSD VSSD}}
  Xfb.XMs2p     {pfet_01v8      1     0.15 1   {sfg sfb VDDD VDDD}}
  Xfb.XMs2n     {nfet_01v8      0.5   0.15 1   {sfg sfb VSSD VSSD}}
  Xfb.XMd1p     {pfet_01v8      1     0.15 1   {pdb PD VDDD VDDD}}
  Xfb.XMd1n     {nfet_01v8      0.5   0.15 1   {pdb PD VSSD VSSD}}
  Xfb.XMd2p     {pfet_01v8      1     0.15 1   {pdg pdb VDDD VDDD}}
  Xfb.XMd2n     {nfet_01v8      0.5   0.15 1   {pdg pdb VSSD VSSD}}
  dummy.in      {pfet_01v8_lvt  20    0.5  2   {tail tail tail tail}}
  dummy.cm      {pfet_01v8_lvt  20    0.5  2   {VDDA VDDA VDDA VDDA}}
  dummy.c       {cap_mim_m3_1  6.92 6.92 {VSSA VSSA}}
}

# Rows, bottom to top; NAME/k is one of k equal finger groups of NAME. The input pair is a
# common centroid over two rows (ABBA over BAAB) inside a VSSA guard ring, between ( and ),
# and the two CMFB pairs are a common centroid beside it.
set rows {
  {Xfb.XMi1p Xfb.XMi1n Xfb.XMi2p Xfb.XMi2n Xfb.XMc1p Xfb.XMc1n Xfb.XMc2p Xfb.XMc2n
    Xfb.XMr1p Xfb.XMr3p Xfb.XMr1n Xfb.XMr3n Xfb.XMr2p Xfb.XMr2n Xfb.XMs1p Xfb.XMs1n Xfb.XMs2p Xfb.XMs2n
    Xfb.XMd1p Xfb.XMd1n Xfb.XMd2p Xfb.XMd2n Xfb.XMprr/4 Xfb.XMprr/4}
  {Xfb.XMc2pn Xfb.XMpxp Xfb.XMpsp Xfb.XMprp1 Xfb.XMprp2 Xfb.XMprp3 Xfb.XMprp4
    Xfb.XMpx1p Xfb.XMpx2p Xfb.XMpx3p Xfb.XMpy1p Xfb.XMpy2p Xfb.XMpy3p
    Xfb.XMc2nn Xfb.XMpxn Xfb.XMpsn Xfb.XMprn1 Xfb.XMprn2 Xfb.XMprn3 Xfb.XMprn4
    Xfb.XMpx1n Xfb.XMpx2n Xfb.XMpx3n Xfb.XMpy1n Xfb.XMpy2n Xfb.XMpy3n Xfb.XMc2pp Xfb.XMc2np}
  {Xfb.XMrpn Xfb.XMrpp Xfb.XMrnp Xfb.XMrnn Xfb.XMsp Xfb.XMsn Xfb.XMhp Xfb.XMhn Xfb.XMhr Xfb.XMhs
    Xfb.XMprr/4 Xfb.XMprr/4}
  {Xota.XRfn1 Xota.XRfn2 Xota.XRsn1 Xota.XRsn2 Xota.XRsn3 Xota.XRsn4 Xota.XRsn5 Xota.XRsn6
    Xota.XRsp6 Xota.XRsp5 Xota.XRsp4 Xota.XRsp3 Xota.XRsp2 Xota.XRsp1 Xota.XRfp2 Xota.XRfp1
    Xota.XRd1 Xota.XRd2 Xota.XRd3 Xota.XRd4 Xota.XRx1 Xota.XRx2 Xota.XRx3 Xota.XRx4
    Xota.XRdg1 Xota.XRdg3 Xota.XRdg4 Xota.XRdg2 Xota.XRlag}
  {Xota.XMfn Xota.XMsn Xota.XMsp Xota.XMfp Xota.XMcd Xota.XMcx}
  {Xota.XMncn Xota.XMncp}
  {Xota.XMpln Xota.XMpcn Xota.XMtail/2 Xota.XMtail/2 Xota.XMpcp Xota.XMplp
    Xota.XMct1a Xota.XMct1b Xota.XMct2b Xota.XMct2a}
  {Xota.XMcin/4 Xota.XMcip/4 Xota.XMcip/4 Xota.XMcin/4}
  {Xota.XMcip/4 Xota.XMcin/4 Xota.XMcin/4 Xota.XMcip/4}
  {dummy.cm Xota.XMca1/2 Xota.XMca2/2 Xota.XMcb2/2 Xota.XMcb1/2 dummy.cm
    ( dummy.in Xota.XMinp/4 Xota.XMinn/4 Xota.XMinn/4 Xota.XMinp/4 dummy.in}
  {dummy.cm Xota.XMcb1/2 Xota.XMcb2/2 Xota.XMca2/2 Xota.XMca1/2 dummy.cm
    ( dummy.in Xota.XMinn/4 Xota.XMinp/4 Xota.XMinp/4 Xota.XMinn/4 dummy.in )}
  {dummy.c Xfb.XC1p1 Xfb.XC2n1 Xfb.XC1n1 Xfb.XC2p1 Xfb.XC1p2 Xfb.XC2n2 dummy.c}
  {dummy.c Xfb.XC1n2 Xfb.XC2p2 Xfb.XC1p3 Xfb.XC2n3 Xfb.XC1n3 Xfb.XC2p3 dummy.c}
}

# Ports in the schematic's order
set ports {INP INN OTAP OTAN OUTP OUTN VCM PD IS CS RS SOFT VBP VBN VCASP VCASN IPR VDDA VSSA VDDD VSSD}

# Track order in every channel, from the row up. The pairs mirror about INP and INN, so each net
# of a pair sees its partner's neighbours. prn and prp, which sit at the inputs while writing, run
# beside them; VDDA and VSSA shield the inputs from the outputs; c2p and c2n, which follow the
# outputs while C2 is out, run beside the outputs, away from the inputs. IPR, the pseudo-resistors'
# gate, has no partner. It settles for microseconds after the wake-up, so it runs first, beside
# the row: both halves of every pair then cross it alike, and its own exits are short. VCM and VSSD
# keep it clear of the drivers' tracks, whose edges would kick it.
set order {IPR VCM VSSD IS CS RS SOFT PD isg isb csg csb rsg rsb rsm sfg sfb pdg pdb cmx slow rd rd1 rx rx1 tail
  cmfb VBP prs VCASP VDDD
  ct1b ct1a rsp rfp pp fp dp OTAP c2p OUTP VDDA prn prn1 prn2 prn3 INP INN prp3 prp2 prp1 prp VSSA
  OUTN c2n OTAN dn fn pn rfn rsn ct2a ct2b VCASN VBN}
set mirror {INP INN OUTP OUTN OTAP OTAN dp dn fp fn pp pn rfp rfn rsp rsn ct1a ct2a ct1b ct2b prp prn
  prp1 prn1 prp2 prn2 prp3 prn3 c2p c2n}
# A driver's two outputs switch in opposite directions, so a track that crosses both of them
# over the same length takes no net charge from an edge. The pseudo-resistors' inner nodes hold
# what they get for microseconds and leak it into the inputs, so the drivers in their channel
# run as pairs too.
set complement {isg isb csg csb}
set shields {VDDA VSSA}
# c2p and c2n keep an empty track to either side: in high range they sit at the inputs
set spaced {c2p c2n}

# Pitches (um)
set gap 2.0        ;# between devices: nwells of different nets stay 1.27 apart
set exitpitch 0.7  ;# m3 exits, with their via pads
set trackpitch 0.7
set mimccov 20     ;# small top contact: the plate overlap that Magic counts twice is smaller

# Drawing procedures, in um
namespace path ::tcl::mathop
proc g {v} {return [format %.3f [expr {round($v*200.0)/200.0}]]}
proc rect {layer x1 y1 x2 y2} {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}
set vias {}
proc via {kind x y} {lappend ::vias [list $kind $x $y]}
proc paintvia {kind x y} {
  switch $kind {
    v1v {rect m1 [- $x .13] [- $y .16] [+ $x .13] [+ $y .16]; rect m2 [- $x .13] [- $y .16] [+ $x .13] [+ $y .16]
         rect via1 [- $x .13] [- $y .13] [+ $x .13] [+ $y .13]}
    v1h {rect m1 [- $x .16] [- $y .13] [+ $x .16] [+ $y .13]; rect m2 [- $x .16] [- $y .13] [+ $x .16] [+ $y .13]
         rect via1 [- $x .13] [- $y .13] [+ $x .13] [+ $y .13]}
    v2  {rect m2 [- $x .185] [- $y .14] [+ $x .185] [+ $y .14]; rect m3 [- $x .165] [- $y .165] [+ $x .165] [+ $y .165]
         rect via2 [- $x .14] [- $y .14] [+ $x .14] [+ $y .14]}
    v3  {rect m3 [- $x .19] [- $y .16] [+ $x .19] [+ $y .16]; rect m4 [- $x .165] [- $y .165] [+ $x .165] [+ $y .165]
         rect via3 [- $x .16] [- $y .16] [+ $x .16] [+ $y .16]}
    mc  {rect m1 [- $x .13] [- $y .85] [+ $x .13] [+ $y .85]; rect mcon [- $x .085] [- $y .65] [+ $x .085] [+ $y .65]}
  }
}

# Terminals: net x y layer, where the exit starts (layer m3 or m4)
set terms {}
proc term {net x y layer} {lappend ::terms [list $net $x $y $layer]}

# One MOS finger group with its gate, drain and source straps and body contact; exits at
# x0 + 0.47, 1.17, 1.87, 2.57 for D, B, S, G. Returns its width and height.
proc mos {name model w l nf nets x0 y0} {
  lassign $nets nd ngt ns nb
  set fw [expr {$w/$nf}]
  box [g $x0]um [g $y0]um [g $x0]um [g $y0]um
  magic::gencell sky130::sky130_fd_pr__$model $name w [g $fw] l $l nf $nf viagt 100
  set p [expr {$l + 0.29}]
  set pmos [string match p* $model]
  set cb [expr {$pmos ? 0.83 : 0.785}]
  set wb [expr {$nf*$p + 1.14}]
  set hb [expr {$fw + ($pmos ? 1.66 : 1.57)}]
  set gy [expr {$fw + ($pmos ? 1.15 : 1.06)}]
  if {$nf == 1} {
    set yd [expr {$cb + $fw/2.0}]; set ys $yd
  } elseif {$fw >= 2.0} {
    set yd [expr {$cb + 0.25*$fw}]; set ys [expr {$cb + 0.75*$fw}]
  } else {
    # Narrow fingers: drain and source straps at the two ends, m2 spacing apart
    set yd [expr {$cb + 0.16}]; set ys [expr {$cb + $fw - 0.16}]
  }
  # The body exit runs between drain and source as a shield
  set xd 0.47; set xb 1.17; set xs 1.87; set xg 2.57
  # Drain on even columns, source on odd
  set lastd 0; set lasts 1
  for {set i 0} {$i <= $nf} {incr i} {
    set cx [expr {0.57 + $i*$p}]
    if {$i % 2 == 0} {via v1v [+ $x0 $cx] [+ $y0 $yd]; set lastd $cx} else {via v1v [+ $x0 $cx] [+ $y0 $ys]; set lasts $cx}
  }
  rect m2 [+ $x0 [- $xd .19]] [+ $y0 [- $yd .16]] [+ $x0 [+ $lastd .13]] [+ $y0 [+ $yd .16]]
  set s1 [expr {min(0.57 + $p - 0.13, $xs - 0.19)}]
  set s2 [expr {max($lasts + 0.13, $xs + 0.19)}]
  rect m2 [+ $x0 $s1] [+ $y0 [- $ys .16]] [+ $x0 $s2] [+ $y0 [+ $ys .16]]
  # Gate strap over the top poly contacts; the bottom ones are widened to the m1 minimum area
  set pw [expr {max($l - 0.04, 0.29)}]
  if {$pw < 0.37} {
    for {set i 0} {$i < $nf} {incr i} {
      set cx [expr {$x0 + 0.57 + ($i + 0.5)*$p}]
      rect m1 [- $cx .185] [+ $y0 0.395] [+ $cx .185] [+ $y0 0.625]
    }
  }
  set g1 [expr {min(0.57 + 0.5*$p - $pw/2.0, $xg - 0.16)}]
  set g2 [expr {max(0.57 + ($nf - 0.5)*$p + $pw/2.0, $xg + 0.16)}]
  rect m1 [+ $x0 $g1] [+ $y0 [- $gy .115]] [+ $x0 $g2] [+ $y0 [+ $gy .115]]
  # Body: the guard ring's top side
  rect m1 [+ $x0 0.025] [+ $y0 [- $hb .115]] [+ $x0 [expr {max($wb - 0.025, $xb + 0.16)}]] [+ $y0 [+ $hb .115]]
  via v1h [+ $x0 $xg] [+ $y0 $gy]
  via v1h [+ $x0 $xb] [+ $y0 $hb]
  foreach {net xx yy} [list $nd $xd $yd $ns $xs $ys $ngt $xg $gy $nb $xb $hb] {
    via v2 [+ $x0 $xx] [+ $y0 $yy]
    term $net [+ $x0 $xx] [+ $y0 $yy] m3
  }
  return [list [expr {max($wb, $xb + 0.3)}] $hb]
}

# Poly resistor: exits at x0 + 0.85 (bottom end), 1.6 (top end), 2.3 (body)
proc res {name model w l nets x0 y0} {
  lassign $nets na nb nbody
  box [g $x0]um [g $y0]um [g $x0]um [g $y0]um
  if {$model eq "res_high_po_0p35"} {
    # Snake of segments near 15 um, a multiple of four so both ends sit at the bottom, on li
    set nx [expr {4*max(1, round($l/60.0))}]
    # Magic's length of a snake: the segments, plus 0.227 um a bend, less 4.45 um at the end contacts
    set seg [g [expr {($l + 4.45 - 0.227*($nx - 1))/$nx}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $seg nx $nx snake 1 viagt 100
    set wb [expr {1.13 + ($nx - 1)*0.83 + 0.35}]
    set hb [expr {$seg + 1.13}]
    set xa 0.74; set ya 1.65
    set xe [expr {0.74 + ($nx - 1)*0.83}]
    via mc [+ $x0 $xa] [+ $y0 $ya]
    via mc [+ $x0 $xe] [+ $y0 $ya]
    via v1v [+ $x0 $xa] [+ $y0 $ya]
    via v1v [+ $x0 $xe] [+ $y0 $ya]
    set ends [list $na $xa $ya $nb $xe $ya]
    set xbody 1.6
  } else {
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l viagt 100
    set wb 2.54
    set hb [expr {$l + 5.29}]
    set yt [expr {$l + 3.64}]
    via v1v [+ $x0 0.85] [+ $y0 1.65]
    via v1v [+ $x0 1.6] [+ $y0 $yt]
    set ends [list $na 0.85 1.65 $nb 1.6 $yt]
    set xbody 2.3
  }
  via v1h [+ $x0 $xbody] [+ $y0 $hb]
  foreach {net xx yy} [concat $ends [list $nbody $xbody $hb]] {
    via v2 [+ $x0 $xx] [+ $y0 $yy]
    term $net [+ $x0 $xx] [+ $y0 $yy] m3
  }
  return [list $wb $hb]
}

# MIM unit: exits on met4 from the top plate and from the bottom plate's contact strip
proc mim {name w l nets x0 y0} {
  lassign $nets nt nbot
  box [g $x0]um [g $y0]um [g $x0]um [g $y0]um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l ccov $::mimccov
  term $nt [+ $x0 [expr {$w/2.0 + 0.2}]] [+ $y0 [expr {$l + 0.005}]] m4
  term $nbot [+ $x0 [expr {$w + 1.6}]] [+ $y0 [expr {$l + 0.34}]] m4
  return [list [expr {$w + 1.86}] [expr {$l + 0.4}]]
}

# VSSA guard ring of p-tap on its centre line, tied on its left side to a VSSA exit at height yc
proc guardring {x1 y1 x2 y2 yc} {
  foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
    rect psubdiff [- $a .205] [- $b .205] [+ $c .205] [+ $d .205]
    rect li [- $a .165] [- $b .165] [+ $c .165] [+ $d .165]
  }
  foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
    rect psc [- $a .085] [- $b .085] [+ $c .085] [+ $d .085]
  }
  via mc $x1 $yc
  via v1v $x1 $yc
  via v2 $x1 $yc
  term VSSA $x1 $yc m3
}

# Draw
load lerix_core
snap internal
set y 0.0
set chans {}
set xmax 0.0
set count 0
foreach row $rows {
  set ::terms {}
  set x 0.0
  set htop 0.0
  set mim 0
  set iso 0
  foreach item $row {
    # ( and ) bound the devices that the guard ring encloses
    if {$item eq "("} {lappend ringx [- $x 1.0]; if {![info exists ringy]} {set ringy [- $y 1.0]}; continue}
    if {$item eq ")"} {lappend ringx [- $x [- $::gap 1.0]]; set ringtop 1; continue}
    lassign [split $item /] key k
    if {$k eq ""} {set k 1}
    lassign $dev($key) model w l
    set nets [lindex $dev($key) end]
    set name [string map {. _} $key]_[incr count]
    # The digital drivers sit on their own substrate (VSSD), cut from VSSA's by isosub
    set body [lindex $nets end]
    set driver [expr {$body eq "VSSD" || $body eq "VDDD"}]
    if {$driver != $iso} {set x [expr {$x + $::gap}]; set iso $driver}
    if {[string match cap_mim* $model]} {
      lassign [mim $name $w $l $nets $x $y] dw dh
      set mim 1
    } elseif {[string match res_* $model]} {
      lassign [res $name $model $w $l $nets $x $y] dw dh
    } else {
      set nf [lindex $dev($key) 3]
      lassign [mos $name $model [expr {double($w)/$k}] $l [expr {$nf/$k}] $nets $x $y] dw dh
    }
    if {$driver} {rect isosub [- $x 1.0] [- $y 1.5] [expr {$x + $dw + 1.0}] [expr {$y + $dh + 1.0}]}
    set x [expr {$x + $dw + $::gap}]
    set htop [expr {max($htop, $dh)}]
  }
  set xmax [expr {max($xmax, $x)}]
  if {[info exists ringtop]} {
    guardring [tcl::mathfunc::min {*}$ringx] $ringy [tcl::mathfunc::max {*}$ringx] [expr {$y + $htop + 0.7}] [+ $y 2.0]
    unset ringtop
  }
  # Channel above the row
  set nets {}
  foreach t $::terms {if {[lsearch $nets [lindex $t 0]] < 0} {lappend nets [lindex $t 0]}}
  # A channel with a signal of C1 carries both shields
  foreach n {INP INN OUTP OUTN} {
    if {[lsearch $nets $n] >= 0} {
      foreach sh $shields {if {[lsearch $nets $sh] < 0} {lappend nets $sh}}
    }
  }
  set used {}
  foreach n $order {if {[lsearch $nets $n] >= 0} {lappend used $n}}
  foreach n $nets {if {[lsearch $used $n] < 0} {error "net $n is not in the track order"}}
  # m3 keeps 1.34 um from a MIM plate
  set ty [expr {$y + $htop + ($mim ? 2.0 : 1.2)}]
  set tracks {}
  foreach n $used {
    set pad [expr {[lsearch $spaced $n] >= 0 ? 1 : 0}]
    set ty [expr {$ty + $pad*$trackpitch}]
    dict set tracks $n $ty
    set ty [expr {$ty + (1 + $pad)*$trackpitch}]
  }
  lappend chans [list $tracks $::terms $x]
  set y [expr {$ty + 1.5}]
}

# Exits from the devices to their tracks
set span [dict create]
foreach ch $chans {
  lassign $ch tracks terms xend
  # Shields and IPR run the width of the channel, so every exit of either half crosses IPR
  foreach sh [concat $shields IPR] {if {[dict exists $tracks $sh]} {dict lappend span "[dict get $tracks $sh] $sh" 0.0 [- $xend $gap]}}
  foreach t $terms {
    lassign $t net tx ty layer
    set yt [dict get $tracks $net]
    rect $layer [- $tx .15] [- $ty .15] [+ $tx .15] [+ $yt .15]
    if {$layer eq "m4"} {
      # m3 minimum area at the stack
      rect m3 [- $tx .35] [- $yt .2] [+ $tx .35] [+ $yt .2]
      via v3 $tx $yt
    }
    via v2 $tx $yt
    dict lappend span "$yt $net" $tx
  }
}

# Feedthroughs at the left: one m3 column for each net in more than one channel, and each port
set count [dict create]
foreach ch $chans {dict for {n yy} [lindex $ch 0] {dict incr count $n}}
set feed {}
foreach n $order {
  if {([dict exists $count $n] && [dict get $count $n] > 1) || [lsearch $ports $n] >= 0} {lappend feed $n}
}
foreach n $ports {if {[lsearch $feed $n] < 0} {lappend feed $n}}
set xf [expr {-2.0 - $exitpitch*([llength $feed] + 2*[llength $spaced])}]
set fx [dict create]
foreach n $feed {
  set pad [expr {[lsearch $spaced $n] >= 0 ? 1 : 0}]
  set xf [expr {$xf + $pad*$exitpitch}]
  dict set fx $n $xf
  set xf [expr {$xf + (1 + $pad)*$exitpitch}]
}

# Tracks; the two nets of a pair, or of a driver, run equally far in each channel
foreach {a b} [concat $mirror $complement] {
  foreach ch $chans {
    set tracks [lindex $ch 0]
    if {[dict exists $tracks $a] && [dict exists $tracks $b]} {
      set ka "[dict get $tracks $a] $a"
      set kb "[dict get $tracks $b] $b"
      set both [concat [dict get $span $ka] [dict get $span $kb]]
      dict set span $ka $both
      dict set span $kb $both
    }
  }
}
dict for {key xs} $span {
  lassign $key yt net
  set x1 [tcl::mathfunc::min {*}$xs]
  set x2 [tcl::mathfunc::max {*}$xs]
  if {[dict exists $fx $net]} {set x1 [dict get $fx $net]}
  rect m2 [- $x1 .2] [- $yt .2] [+ $x2 .2] [+ $yt .2]
}
dict for {net xx} $fx {
  set ys {}
  foreach ch $chans {
    set tracks [lindex $ch 0]
    if {[dict exists $tracks $net]} {lappend ys [dict get $tracks $net]}
  }
  if {$ys eq ""} {set ys {0.0 2.0}}
  set y1 [tcl::mathfunc::min {*}$ys]
  set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 2.0)}]
  rect m3 [- $xx .15] [- $y1 .15] [+ $xx .15] [+ $y2 .15]
  foreach yy $ys {via v2 $xx $yy}
  dict set fy $net [list $y1 $y2]
}
foreach v $vias {paintvia {*}$v}

# Ports, labelled on the feedthroughs
set index 0
foreach n $ports {
  set xx [dict get $fx $n]
  lassign [dict get $fy $n] y1 y2
  box [g [- $xx .15]]um [g $y2]um [g [+ $xx .15]]um [g [+ $y2 .15]]um
  label $n c metal3
  port make [incr index]
}

# Write build/gds/lerix_core.gds, or LERIX_GDS
select top cell
puts "lerix_core: [format %.1f $xmax] um rows, [format %.1f $y] um high"
set out build/gds/lerix_core.gds
if {[info exists env(LERIX_GDS)]} {set out $env(LERIX_GDS)}
file mkdir [file dirname $out]
gds write $out
quit -noprompt
