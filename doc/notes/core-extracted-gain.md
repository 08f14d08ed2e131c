# Re-read gain on the drawn core

**Seen.** With lerix_core listed by its layout and own extraction (a configuration like
signoff/lerix.toml with the lerix_core lines of doc/notes/core-layout.md; `signoff sim ... reread
--corner ss_cold --samples 0`), the first compact layout gave 5.48 mV/fC at ss_cold against 5.82
mV/fC on the schematic and the 5.6 mV/fC limit. The empty sample of the bench re-read as a 61 mV
step instead of 0.15 mV.

**Cause.** Runs of the same deck with parts of the extracted capacitance taken out showed three
causes. The channel tracks ran in one fixed order, so INN had VSSA beside it and INP did not, OUTN
ran beside c2p and VCM, and the two halves of the core differed by up to 30 fF; the write level
then carried a differential offset that the re-read turned into the 61 mV step. The drain and
source exits of the reset and soft-reset switches rose side by side to their channel, 6.0 fF from
INN to OUTP in those rows alone. And the prp track ran beside OUTP: prp sits at INN through the IS
switch while writing, so its 6.6 fF to OUTP added to C1 as well.

**Fix.** The track and column order now mirrors about INP and INN, with VDDA and VSSA between the
inputs and the outputs in every channel that carries either, and the two tracks of a pair run
equally far. Each MOS leaves in the order drain, body, source, gate, so the body column shields
the drain from the source. prp and prn run beside the inputs, which they follow while writing,
and c2p and c2n beside the outputs, which they follow while C2 is out, with a free track either
side. In the own extraction INN to OUTP fell from 6.39 to 3.90 fF, prp to OUTP from 6.57 to
0.15 fF, and each half of the core now carries the same capacitance within 1% on INP, INN, OUTP
and OUTN.

**Result.** The same run gives 5.62 mV/fC at ss_cold and 6.55 mV/fC at tt on the extracted core
(schematic 5.82 at ss_cold). The empty sample still re-reads as a 6.2 mV step at ss_cold, so a
small differential offset of the write level remains; the gain, which is taken between two
re-reads, does not carry it. The ss_cold figure is 0.4% above its limit, so every further femtofarad
between an input and the opposite output matters.
