# MIM plate term in the extracted core

**Seen.** Magic's extraction of one kit cap_mim_m3_1 unit of 6.92 um with the kit's rules gives the
device and, beside it, a capacitor between the unit's own plates: 4.75656 fF at the generator's full
contact coverage (ccov 100), 2.91853 fF at ccov 50 and 1.74309 fF at ccov 20. The device model
already holds the whole plate, so the term counts the plate twice. On C1 (three units a side, about
300 fF) it adds 4.8% at ccov 100 and 1.7% at ccov 20, and each 1% of C1 costs about 2% of
re-read gain.

**Cause.** The extraction rules count the met4 top plate over the met3 bottom plate as an overlap
(84.03 aF/um2), the top plate's edges as fringe onto the bottom plate (70.52 aF/um with Magic's
arctangent halo) and the top plate's side wall against the bottom plate's met4 contact strip
(94.0 aF/um at 1 um, offset 0.57 um). None of these knows that the capm layer between the plates
is already the device.

**Fix.** C1 is not resized. The core's units are drawn at ccov 20, which the generator allows and
both DRC decks pass, so the term is 1.74 fF a unit. The core is signed off on the project's own
extraction: `make pex` takes Magic's netlist (`signoff extract` with the configuration's own
extraction unset) and lerix/mimfix.py removes, for each unit, the term computed from the layout's
geometry (top plate, bottom plate and contact strip of the unit, with the coefficients above).
Its known-answer test gives 4.787 fF for the default unit (Magic 4.757 fF, +0.6%) and 1.748 fF at
ccov 20 (Magic 1.743 fF, +0.3%). The rest of Magic's netlist stays, including the routes' coupling
between the plates' nets.

**Figures** (`make pex` and `signoff run signoff/lerix_core.toml` on the layout of the merged
schematic). 20.975 fF removed, 1.748 fF in each of the 12 units of C1 and C2. Magic's netlist holds
4438.1 fF of wiring capacitance and the own extraction 4417.1 fF, well over the half that signoff
requires. What is left between C1's nets in the own extraction is 4.30 fF from INN to OUTP and
4.61 fF from INP to OUTN, 1.5% of C1, mostly the reset and soft-reset switches across C1. The C2
switch nodes keep 1.32 fF to INN (c2p) and 1.79 fF to INP (c2n), which add to C1 while C2 is out,
and 21.5 and 20.8 fF to their own outputs, which add to C2 (and, in high range, to C1 + C2).
