# Reset residue in the ENC estimate

**Seen.** The first cut's ENC estimate carried only sqrt(2 kT C1), 311 e, for the charge that the
resets leave on C1, while the seeded reset-noise run of that cut left 839 e after the soft reset
(doc/notes/reset-noise.md). Every sample written within a few pseudo-resistor time constants after
a re-read or a wake-up carries that residue. Taking the whole output noise of the SOFT state instead
would count the plateau above the soft corner, which the release never freezes, and would not fall
as the soft path gets slower.

**Cause.** While SOFT is closed, the OTA holds its inputs at its own noise voltage, and the charge
that this puts on the input node can only come through the soft path. The path passes it to C1
below its corner 1/(2π R C1), so opening SOFT freezes C_in times the input noise, low-passed at that
corner. For a white density e_n this is C_in e_n / sqrt(4 R C1), so 5.8 nV/√Hz, 12 pF and 69 ns give
830 e. The strip resistors freeze charge the same way through the strip capacitance, and the soft
device itself leaves kT C1 on each side.

**Fix in the estimate.** benches/enc.py simulates a fourth state with SOFT closed and every other
switch open. A .noise run across the OTA inputs gives the input density (strip resistors apart). An
.ac run from the strip current gives the phasors at the strip's far end, at the inputs and across
C1, and a fit of the input node's current balance over 1 kHz to 30 MHz returns the soft path's
conductance, the feedback capacitance and the node's own capacitance (input pair, switches, wire),
with a misfit under 0.1%. The node capacitance is taken to ground only, with C1 apart, because C1's
share of the node charge returns through the output. The reset term is then the quadrature sum of
the frozen OTA noise (integrated from the pseudo-resistor corner, as in the write term), the frozen
strip noise and sqrt(2 kT C1). Counting the OTA's 1/f noise below the soft corner errs high by about
5%, since that part moves the sample's own noise alike. The figure is the first sample written after
a re-read, which carries the whole residue before the pseudo-resistor drains it.

At tt the soft state's inputs show 3.56 nV/√Hz at the soft corner and the input node holds
11.5 pF. The 5.8 nV/√Hz of the first cut's seeded run came from a fit band that took in the output
stage's noise above 20 MHz. Refitted around the soft corner, the seeded run on the current cells
agrees with each part of the term within its statistical error (doc/notes/reset-noise.md).

**Fix in the circuit.** The soft devices were 0.42/12 standard NMOS, with R C1 of 75 ns at tt and
132 ns at ss_cold. They are now 0.42/20 low-Vt NMOS. The lower threshold narrows the spread of the
triode resistance over corners from 1.8 to 1.5, so R C1 grows to 95 ns at tt while ss_cold stays at
143 ns, 2.7 time constants in the 4 BX window. The residue falls only as 1/sqrt(R C1).

| Soft devices | R C1 at tt, 27 / 85 C | ss_cold | ff_hot | Reset term, 27 / 85 C | ENC, 27 / 85 C |
|---|---|---|---|---|---|
| nfet_01v8 0.42/12 | 75 / 89 ns | 132 ns | 53 ns | 594 / 622 e | 1564 / 1718 e |
| nfet_01v8_lvt 0.42/20 | 95 / 118 ns | 143 ns | 71 ns | 552 / 574 e | 1549 / 1701 e |

The tt columns come from `make enc` (signoff sim signoff/lerix.toml enc at tt, schematic). The
ss_cold (-30 C, 1.62 V) and ff_hot (85 C, 1.98 V) time constants come from benches/enc.py run by
hand on those corners' headers. With the new devices `signoff sim signoff/lerix.toml typ --corner
tt` still gives 27.04 mV and 1.36 mW, `signoff sim signoff/lerix.toml wake --corner ss_cold
--samples 0` still gives 1.667 us, and the stability bench's SOFT state at tt keeps 73.9 deg on
the differential loop. In a scratch copy of the reread bench at tt, saving the core outputs, the
two samples written after the soft release differ by 0.1 uV in differential level, and their
common mode sits within 0.6 mV of its final level (2.3 mV with the old devices).

The ENC row is met at both temperatures and the 1500 e stretch is not. Without any reset term the
other terms alone give 1447 e at 27 C and 1601 e at 85 C, so the stretch at 85 C can't be reached
through the reset at all. A longer soft window would help little. Keeping 2.7 time constants at
ss_cold, 6 BX would allow R C1 of 143 ns at tt and bring the reset term to about 485 e and ENC to
about 1526 e at 27 C and 1680 e at 85 C (scaled as 1/sqrt(R C1)), for 192 ns more of wake-up.
