# Drawn core: layout script and first DRC

**Layout.** layout/lerix_core.tcl draws lerix_core with the kit's Magic generators. Every device
is one line of a size table keyed by the schematic's instance names (Xota.XMinp, Xfb.XC1p1), with
its nets, and the rows list places the table's entries from the bottom up. A device split into k
finger groups is written NAME/k. The input pair is a common centroid of four groups a side over two
rows (ABBA over BAAB) with a dummy at each row end and a VSSA guard ring around both rows. The two
CMFB pairs beside it are a common centroid over the same two rows, with dummies. Their split tails
(XMct1a, XMct1b, XMct2a, XMct2b) sit at the end of the tail row, and the degeneration resistors
XRdg1 to XRdg4 (two in parallel for each pair) are snakes of four segments from the kit's
res_high_po_0p35 generator in the resistor row. C1 and C2 are two rows of six interleaved units
with a dummy unit at each end,
drawn at the generator's smallest contact coverage (doc/notes/mim-extraction.md). The drivers on
VDDD and VSSD sit on a substrate cut from VSSA's by isosub (81/53), since the two grounds would
otherwise be one node through the substrate.

**Pseudo-resistors.** Each side's IS switch, shorting switch and four resistor units sit in one
row, in the same order on both sides (C2 switch, XMpxp, XMpsp, XMprp1 to XMprp4, then the same for
the N side), so each device of one half has the same neighbours as its partner. prp and prn then
live in one channel only and their tracks run a few micrometres, not the width of the core. The
replica XMprr is drawn as four groups of eight fingers, two beside the drivers and two beside the
power-down hold switches.

**Routing** is explicit and follows one pattern. Each device's fingers are strapped (gate on met1,
drain and source on met2), and each terminal leaves on a met3 column to its net's met2 track in a
channel above the row, in the order drain, body, source, gate, so that the body column shields the
drain from the source. A net that is in several channels, and every port, has a met3 column at the
left that joins its tracks, and the ports are labelled there. The tracks and columns run in one
order that mirrors about the inputs: IPR (which has no partner) between INP and INN, then the
resistor strings' inner nodes with prp and prn outermost, then VDDA and VSSA as shields, then OUTP
and OUTN, then c2p and c2n with a free track either side, and the OTA's own pairs further out.
Every channel with a signal of C1 carries both supplies, and the two tracks of a pair run equally
far.

**Changing the core.** A change of size is an edit of the table. A new device is one table line
and its name in a row, with its nets as the schematic gives them, and a new net needs a place in
the track order. A snake resistor's segment length is set so that Magic's extracted length equals
the table's: Magic counts the segments, plus 0.227 um a bend, less 4.45 um at the two end contacts
(XRdg1 at l = 40 first extracted as 36.23 um and failed LVS). Fingers narrower than 2 um take their
drain and source straps at the two ends of the finger; at a quarter and three quarters of the
0.8 um replica fingers the two met2 straps came 0.08 um apart (m2.2).

**LVS schematic.** `make layout` writes build/layout/lerix_core.lvs.spice, the three cells less
any C element. Now that the wire estimates have left cells/, that file is the three cells as
they stand, and signoff/lerix.toml names it as the core's schematic.

**First DRC.** The first GDS failed on three rules. The generator's lower gate contacts of the
L = 0.15 and 0.35 um switches were below the met1 minimum area (0.083 um2), the met3 at the via
stacks of the MIM exits was below the met3 minimum area (0.24 um2), and met3 in the MIM channels
came within 1.2 um of a bottom plate (capm.2b, capm.11 in Magic). The script widens those gate
contacts, draws a larger met3 pad at each stack and keeps the MIM channels 2 um clear of the
plates.

**Extraction trap.** With the `extracted` key set, `signoff extract` writes the project's own
netlist to build/extracted, not Magic's. Fed back to lerix/mimfix.py it would remove the plate term
twice (a C2 pair was left with 2.05 fF against a 5.24 fF term, which the script refused). make pex
therefore runs `signoff extract -D own=` into build/magic, and lerix/mimfix.py refuses a netlist
that is already an own extraction.

**Figures** (`signoff run signoff/lerix_core.toml`, layout of the merged schematic). 180.6 x 273.2 um, lerix_core.area_um2 49360.
DRC clean in the KLayout deck and in Magic, LVS 109 devices (parallel ones as one), 64 nets and
21 ports matched. The first drawn core, before the split CMFB tails, the resistor strings and the
power-down hold, was 164.5 x 247.3 um (40668 um2). With the CMFB at twice the current
(doc/notes/cm-offset-mismatch.md) lerix_core.area_um2 is 55986 in the clean-clone CI run. doc/lerix_core.png is made by layout/picture.py
from build/gds/lerix_core.gds (`make layout-picture`).
