# Re-read gain on the drawn core

**Seen.** With lerix_core listed by its layout and own extraction (a configuration like
signoff/lerix.toml with the lines of doc/notes/core-layout.md, `signoff sim CONFIG reread --corner
ss_cold --samples 0`), the first compact layout gave 5.48 mV/fC at ss_cold against 5.82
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
side. In the own extraction INN to OUTP fell from 6.39 to 3.94 fF and prp to OUTP from 6.57 to
0.15 fF, and INP and INN, and OUTP and OUTN, now carry the same capacitance within 3%. With these
changes the same run gave 5.62 mV/fC at ss_cold, but the empty sample still re-read as 6.1 mV.

**The remaining offset.** Taking the capacitance of prp, prn and IPR out of the extracted netlist
removed the empty-sample step (0.3 mV), while taking out that of c2p and c2n did not. prp and prn
sit at the inputs while writing and keep any charge for R·C1, so a fraction of a femtofarad from a
switching net to one of them is enough. Two such paths were found and removed: IPR ran beside OUTN
only (5.6 fF against 0.1 fF to OUTP) and now runs between the inputs, and the IS driver's gate
column stood beside prn's exit but not beside prp's (0.35 fF), so each PR switch now has a csg
column as its neighbour. The last runs give 5.64 mV/fC at ss_cold and 6.57 mV/fC at tt (schematic
5.82 and 6.76 in the same runs with --schematic), with the empty sample at -3.0 and -4.0 mV. The
channel's rise bench on the same configuration gives 43.4 ns at ss_cold (38.3 ns on the schematic
in the README's run of lerix.toml).

**Still open.** The ss_cold gain is 0.6% above its limit, so every further femtofarad between an
input and the opposite output matters. The write-level offset follows sub-femtofarad differences
at prp and prn; a mirrored placement of the two PR paths is the next step.
