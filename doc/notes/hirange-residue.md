# High-range residue on the drawn core

**Seen.** The hirange bench reads two empty samples in high range, one before and one after a
20 fC re-read, and the row hirange_memory takes their difference referred to the input. At tt
(`signoff sim signoff/lerix.toml hirange --corner tt`) the drawn core gave 0.198 fC against
0.005 fC on the schematic (`--schematic`). The empty re-reads read -1.68 and -2.33 mV at the
latch output on the drawn core, and 0.008 and -0.010 mV on the schematic.

**Cause.** We ran the bench's deck by hand on the extracted core with some of its capacitors
taken out. The extracted core's devices alone read like the schematic, and the residue followed
the CS driver's two tracks (csg and csb) into the pseudo-resistor strings:

| Capacitors kept in the extracted core | memory (fC) |
|---|---|
| all (the signoff run) | 0.198 |
| none | 0.005 |
| those on the six driver outputs (isg, isb, csg, csb, rsg, rsb) | 0.168 |
| every other one | 0.086 |
| csg and csb to supplies and other drivers only | 0.005 |
| csg and csb to INN and INP only | 0.005 |
| csg and csb to c2p and c2n only | 0.005 |
| csg and csb to prp, prn and the strings' inner nodes only (21 capacitors) | 0.116 |

In the channel above the C2 switch and pseudo-resistor row, csg ran from the left feedthrough
to XMc2nn in the middle of the row, while csb ran on to XMc2pp and XMc2np at the right end. The
m3 exits of prp1 to prp3 crossed both tracks (0.095 fF to each), but those of prn1 to prn3
crossed csb alone (0.132 fF each). The two tracks swing in opposite directions, so on the P side
an edge leaves no net charge, while each CS edge of a high-range re-read (steps 1 and 7) puts
about 0.24 fC on each inner node of the N string. These nodes sit between units of tens of
GOhm and hold the charge for microseconds, leaking it into INP. The charge of step 7 does not
cancel that of step 1 because part of it has leaked away in between.

The residue is therefore the tail of the previous re-read, not the hit. With the hit cut to
0.001 fC, the deck with only the 21 capacitors above still read -0.06 mV for the first empty
re-read (3.5 us after the last CS edge) and -0.45 mV for the last one (1.7 us after the 20 fC
re-read), the same as with 20 fC (-0.05 and -0.46 mV).

**Fix.** layout/lerix_core.tcl gives the drivers' output pairs (isg with isb, csg with csb) the
same rule as the mirrored signal pairs, so both tracks of a driver run equally far in each
channel. csg now reaches the right end of the row, every inner node of both strings crosses both
tracks, and what is left is 0.135 fF to csg against 0.095 fF to csb on prn1 to prn3 (the upper
track is partly screened by the lower one). The IS pair gives prp1 to prp3 0.144 fF to isg
against 0.095 fF to isb, before and after the fix, and is left as it is.

**Figures** (`make layout pex`, then `signoff sim` at tt on the extracted core; the reread
figure before the fix is the same deck run by hand on the old extraction).

| Run | Before | After |
|---|---|---|
| hirange_memory at tt, extracted core | 0.198 fC | 0.013 fC |
| hirange gain at tt, extracted core | 3.30 mV/fC | 3.29 mV/fC |
| reread gain at tt, extracted core | 6.689 mV/fC | 6.690 mV/fC |
| `signoff run signoff/lerix_core.toml` | | SIGNOFF PASS, 48716 um2 |

**Open.** A second, smaller effect remains, and the 0.013 fC rests partly on it cancelling the
rest. With the hit cut to 0.001 fC the fixed core reads -1.26 mV for the first empty re-read and
-0.94 mV for the last, about 0.1 fC apart. With 20 fC the first one moves by +0.37 mV (+0.42 mV
before the fix), because it is read while the core still holds the hit. Kept alone, the
extracted capacitors on c2p and c2n and those on the pseudo-resistor nodes each carry part of
that shift (0.03 and 0.05 fC of residue). It is not traced further. Note that the bench cannot
tell it from the sequence effect, since both land on the same difference.
