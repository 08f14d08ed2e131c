# Re-read gain window on the extracted core

**Seen.** With the drawn core simulated from its own extraction, the re-read gain fell by about
4% at every corner against the schematic: 5.620, 6.516 and 7.418 mV/fC at ss_cold, tt and ff_hot,
against 5.848, 6.762 and 7.751 mV/fC on the schematic (`signoff sim signoff/lerix.toml reread
--samples 0`, with and without --schematic). The ss_cold figure sat 0.4% above its 5.6 mV/fC
limit while ff_hot kept 6% below 7.9 mV/fC.

**Cause.** The extraction adds about 9 fF between the inputs and the opposite outputs (1.4% of C1,
mostly inside the reset and soft-reset switches) and some capacitance on the input nodes, and the
gain goes as 1/C1 squared. C1 is not resized for it, since the MIM corners already use most of the
window and a change of C1 would also move the write gain and the noise.

**Fix.** The latch's hold capacitor Ch sets CL/(CL + Ch + Cg), a factor of the gain chain that no
other row depends on closely. Two MIM units of 5.65 um a side (0.135 pF) replace two of 6.92 um
(0.2 pF), which raises the gain by about 3% at every corner. The same reread runs on the extracted
core then give 5.834, 6.742 and 7.658 mV/fC, with 4.2% and 3.2% to the two limits. The latch's
kT/C term in the ENC estimate grows by about a fifth with the smaller Ch, which adds under 10 e to
the total.
