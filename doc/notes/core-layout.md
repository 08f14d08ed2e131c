# Drawn core: layout script and first DRC

**Layout.** layout/lerix_core.tcl draws lerix_core with the kit's Magic generators. Every device
is one line of a size table keyed by the schematic's instance names (Xota.XMinp, Xfb.XC1p1), with
its nets, and the rows list places the table's entries from the bottom up. A device split into k
finger groups is written NAME/k. The input pair is a common centroid of four groups a side over two
rows (ABBA over BAAB) with a dummy at each row end and a VSSA guard ring around both rows. The two
CMFB pairs beside it are a common centroid over the same two rows, with dummies. C1 and C2 are two
rows of six interleaved units with a dummy unit at each end, drawn at the generator's smallest
contact coverage (doc/notes/mim-extraction.md). The drivers on VDDD and VSSD sit on a substrate cut
from VSSA's by isosub (81/53), since the two grounds would otherwise be one node through the
substrate.

Routing is explicit and follows one pattern. Each device's fingers are strapped (gate on met1,
drain and source on met2), and each terminal leaves on a met3 column to its net's met2 track in a
channel above the row, in the order drain, body, source, gate, so that the body column shields the
drain from the source. A net that is in several channels, and every port, has a met3 column at the
left that joins its tracks, and the ports are labelled there. The tracks and columns run in one
order that mirrors about the inputs: IPR (which has no partner) between INP and INN, then prn and
prp, then VDDA and VSSA as shields, then OUTP and OUTN, then c2p and c2n with a free track either
side, and the OTA's own pairs further out. Every channel with a signal of C1 carries both supplies,
and the two tracks of a pair run equally far. The PR switches XMpsp and XMpsn each have a C2
switch driven by csg as their left neighbour, so that no control edge reaches one PR node alone
(doc/notes/core-extracted-gain.md).

A change of size is an edit of the table. A new device (the PD clamp from each output to VCM, a
new CMFB device or PR replica) is one table line and its name in a row, with its nets as the
schematic gives them, and a new net needs a place in the track order. The script assumes the
devices of cells/ as they stand: no PD clamp, the CMFB of lerix_ota.spice (XMct1/2, XMca1/2,
XMcb1/2, XMcdc, XMcd, XMcx, the lag resistor XRlag) and one PR replica, XMprr.

**LVS schematic.** The schematics still carry their estimated wire loads (Cwip, Cwin, Cwop, Cwon in
lerix_core.spice, Cprg in lerix_feedback.spice), which LVS refuses as ideal elements. `make layout`
writes build/layout/lerix_core.lvs.spice, the three files without their C elements, and LVS
compares against it. Once the wire estimates leave cells/, as a drawn block's schematic should,
the configuration can name cells/ directly.

**Listing the drawn core.** For the benches of signoff/lerix.toml to simulate the drawn core,
its [library] lists lerix_core in place of lerix_ota and lerix_feedback, and the core gets its own
entry (the enc bench's cell then names lerix_core):

```
[library]
cells = ["lerix_core", "lerix_cell", "lerix_latch", "lerix_bias"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "lerix_core"
layout = "build/gds/lerix_core.gds"
schematic = "build/layout/lerix_core.lvs.spice"
extracted = "build/pex/lerix_core.spice"
ports = "INP INN OTAP OTAN OUTP OUTN VCM PD IS CS RS SOFT VBP VBN VCASP VCASN IPR VDDA VSSA VDDD VSSD"
```

signoff then drops the decks' own `.include $ROOT/cells/lerix_core.spice`, also where
benches/lib/channel.sp includes it, and simulates the own extraction in its place.

**First DRC.** The first GDS failed on three rules. The generator's lower gate contacts of the
L = 0.15 and 0.35 um switches were below the met1 minimum area (0.083 um2), the met3 at the via
stacks of the MIM exits was below the met3 minimum area (0.24 um2), and met3 in the MIM channels
came within 1.2 um of a bottom plate (capm.2b, capm.11 in Magic). The script now widens those gate
contacts, draws a larger met3 pad at each stack and keeps the MIM channels 2 um clear of the
plates. `signoff run signoff/lerix_core.toml` then passed DRC in both decks and LVS.

**Extraction trap.** With the `extracted` key set, `signoff extract` writes the project's own
netlist to build/extracted, not Magic's. Fed back to lerix/mimfix.py it would remove the plate term
twice (a C2 pair was left with 2.05 fF against a 5.24 fF term, which the script refused). make pex
therefore runs `signoff extract -D own=` into build/magic, and lerix/mimfix.py refuses a netlist
that is already an own extraction.

**Figures** (`signoff run signoff/lerix_core.toml`). 164.5 x 247.3 um, lerix_core.area_um2 40668.
DRC clean in the KLayout deck and in Magic, LVS 88 devices and 21 ports matched. The first cut,
with the input pair in one row, was 60032 um2. doc/lerix_core.png is made by layout/picture.py from
build/gds/lerix_core.gds (`make layout-picture`).
