* Lerix channel: bias, preamplifier core, pipeline and latch

.subckt lerix_channel INP INN AOUTP AOUTN VCM PD IS SR CS RS SOFT LS LR CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDDA VSSA VDDD VSSD
Xbias PD vbp vbn vcasp vcasn ipr vlr VDDA VSSA VDDD VSSD lerix_bias
Xcore INP INN outp outn outp outn VCM PD IS CS RS SOFT vbp vbn vcasp vcasn ipr VDDA VSSA VDDD VSSD lerix_core
Xpipe outp outn INP INN busp busn VCM IS SR CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VDDD VSSD VSSA lerix_pipeline
Xlatch outp outn LS LR vlr AOUTP AOUTN vbp VDDA VSSA VDDD VSSD lerix_latch

* Wire estimates, bias lines across the macro
Cwvbp vbp VDDA 100f
Cwvbn vbn VSSA 100f
.ends lerix_channel
