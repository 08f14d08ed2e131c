* lerix_core extracted and again from its schematic: a cell defined twice

.subckt lerix_core INP INN OTAP OTAN OUTP OUTN VCM PD IS CS RS SOFT VBP VBN VCASP VCASN IPR VDDA VSSA VDDD VSSD
X0 xota_dn INP xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=145 pd=1029 as=145 ps=1029 w=1000 l=0.5 nf=100
X1 xota_dp INN xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt ad=145 pd=1029 as=145 ps=1029 w=1000 l=0.5 nf=100
X2 INN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X3 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
X4 OUTP xfb_sfg INN VSSA sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=12
X5 OUTN xfb_sfg INP VSSA sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=12
C0 INP VSSA 61.3f
C1 INN VSSA 60.8f
C2 OTAP OUTP 1.2f
C3 OTAN OUTN 1.2f
.ends

* The schematic core as well, a second definition

.subckt lerix_core INP INN OTAP OTAN OUTP OUTN VCM PD IS CS RS SOFT VBP VBN VCASP VCASN IPR VDDA VSSA VDDD VSSD
Xota INP INN OTAP OTAN OUTP OUTN VCM VBP VBN VCASP VCASN VDDA VSSA lerix_ota
Xfb INP INN OUTP OUTN VCM PD IS CS RS SOFT IPR VDDA VSSA VDDD VSSD lerix_feedback

Cwip INP VSSA 60f
Cwin INN VSSA 60f
Cwop OUTP VSSA 40f
Cwon OUTN VSSA 40f
.ends lerix_core
