# Re-read gain on the drawn core

**Seen.** With lerix_core listed by its layout and own extraction (a configuration that lists the
core as signoff/lerix.toml now does, `signoff sim CONFIG reread --corner ss_cold --samples 0`), the
first compact layout gave 5.48 mV/fC at ss_cold against 5.82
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

**Merged schematic.** The schematic then moved the IS switch to the output side (XMpsp from OUTP
to prp) and added a shorting switch from prp to the input (XMpxp). prp now follows OUTP while
writing and INN while re-reading, so its capacitance to either adds to C1. The first drawing of
that schematic kept prp beside INN, with the switches in the drivers' row and the resistor strings
in a row of their own, so prp's track ran the whole width of two channels: 12.6 fF from prp to INN
(12.2 fF prn to INP) in the own extraction, and 5.49 mV/fC at ss_cold against 5.85 mV/fC on the
schematic (`signoff sim signoff/lerix.toml reread --corner ss_cold`, and with --schematic). Each
side's switches and four resistor units now share one row, so prp lives in one channel and its
track runs only from XMpxp to XMprp1, with the strings' inner nodes between it and INN. prp to INN
fell to 0.84 fF and prn to INP to 0.62 fF.

**Figures on the final layout** (`signoff sim signoff/lerix.toml reread --corner C` on the own
extraction, --samples 0). 5.620 mV/fC at ss_cold, 6.516 mV/fC at tt and 7.418 mV/fC at ff_hot,
with the empty sample at -1.00, -1.51 and -1.79 mV. The same layout gives a 41.5 ns rise at
ss_cold alone (core_rise) and 42.18 ns in the channel (`signoff sim signoff/lerix.toml rise
--corner ss_cold`), and a differential phase margin of 60.40 deg in hard reset and 57.06 deg
common mode at tt (`signoff sim signoff/lerix.toml stability --corner tt`; 63.77 and 55.54 deg with --schematic).

**Rise after a wake at ss_cold.** core_rise first started in power-down (PD high from t = 0) and
gave 57.4 ns at ss_cold (9.5 mV step) on the own extraction and 44.9 ns (11.3 mV) on the schematic,
against 41.2 ns for the first drawn core. While RS held the core after the release, the output
common mode fell to 0.11 V at 1.0 us and the inputs followed it through RS. When RS opened the
outputs came back to VCM within 0.3 us, but the inputs only return through the pseudo-resistors
(R C1 near 23 us) and were still at 0.23 V (0.29 V on the schematic) at the hit, with the input
pair near the edge of saturation. Started from a running core, as the channel benches do (PD
raised after 5 ns), the inputs are near 0.4 V at the hit and the rise is 41.5 ns. The drop of the
common mode under RS at ss_cold is a property of the schematic, not of the layout.

**Still open.** The ss_cold gain is 0.4% above its limit, so every further femtofarad between an
input and the opposite output matters. The empty sample re-reads as -1.0 to -1.8 mV, which follows
sub-femtofarad differences at prp and prn (prp to isg 0.77 fF against prn 0.71 fF, prp to csg
0.32 fF against 0.17 fF).
