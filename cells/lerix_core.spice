* Lerix preamplifier core: OTA and its feedback network, the block that is drawn
* OTAP and OTAN are the OTA's own outputs. OUTP and OUTN are the feedback and CMFB-sense side. The
* channel joins them, and the stability bench puts its probe between them.

.subckt lerix_core INP INN OTAP OTAN OUTP OUTN VCM PD IS CS RS SOFT VBP VBN VCASP VCASN IPR VDDA VSSA VDDD VSSD
Xota INP INN OTAP OTAN OUTP OUTN VCM VBP VBN VCASP VCASN VDDA VSSA lerix_ota
Xfb INP INN OUTP OUTN VCM PD IS CS RS SOFT IPR VDDA VSSA VDDD VSSD lerix_feedback

.ends lerix_core
