# Common-mode windup in the wake-up hold

**Seen.** In the typ deck at ss_cold (`signoff sim signoff/lerix.toml typ --corner ss_cold
--schematic`, rerun by hand with the core and bias nodes saved) the outputs sit at 0.67 V for
the first 300 ns after PD falls, then drop to 0.11 V at 0.8 us and stay there until about
1.2 us. RS holds the inputs to the outputs, so they follow. When RS opens at 1.4 us the outputs
are back at VCM, but the inputs are at 0.49 V, and only the pseudo-resistor (R.C1 near 38 us at
ss_cold) brings them back. At tt the same dip reaches 0.15 V and the inputs are back before RS
opens.

**Cause.** The CMFB diode is cascoded by VCASN, which rises slowly (about 10 uA into the OTA's
cascode gates, 0.5 us at ss_cold). While VCASN is low the diode does not conduct, the CMFB pairs
drive its node to 1.5 V, and the slow sinks' gate behind the RC lag follows to 1.19 V. Once VCASN
is up, the sinks carry far more than the folding nodes supply and pull the outputs down until the
lag discharges.

**Tried.** A faster VCASP alone (5 uA into the VCASP sink's gate) changed nothing. A lag four times
shorter brought the outputs back by 1.0 us but took the common-mode margin to 44 deg (scratch
stability runs at ss_cold). A VCASN source four times stronger, with its replica scaled to the same
density, moved the dip to 0.6 us and brought the inputs back to within 30 mV of VCM before RS
opens, but left a slow differential drift after the soft reset that took the ss_cold wake figure
to 2.05 us (`signoff sim signoff/lerix.toml wake --corner ss_cold`, extracted core). None of the
three was kept. A wake-up hold of 12 BX instead of 10 (the controller's NWAKE) gave 2.15 us there
and was not kept either.

**On the drawn core, before the fix.** On the extracted core the same windup failed the wake row at
ss_cold: 2.72 us against 2 us (`signoff sim signoff/lerix.toml wake --corner ss_cold`). The common
mode is back within its band by 1.5 us, but the differential output drifts by about 2.5 mV over the
next 3 us, as the inputs return to VCM through the two pseudo-resistors, whose drawn halves differ
by a fraction of a femtofarad. At tt the figure is 1.67 us, in all ten mismatch samples too.

**Fix.** Two changes together take the windup out (fifth attempt). (1) The CMFB diode lost its VCASN
cascode, so it conducts as soon as the CMFB tails do and its node no longer winds up while VCASN
rises. Its drain now sits about 0.45 V above the sinks' drains, so it is 7.5 um instead of 8 um. In
scratch runs of the wake deck at ss_cold, tt and ff_hot on the extracted core, 8 um left the output
common mode 15 to 22 mV above VCM, 7 um 13 to 24 mV below, and 7.5 um within 2 mV. (2) The VCASP
sink's gate is fed by one 10 uA VBP unit into a 1:1 diode (W=80 L=2) instead of 1 uA into a tenth of
it, so VCASP is down 0.2 us after PD falls instead of 0.9 us at ss_cold (the same scratch runs);
with (1) alone VCASP was the last bias to come up. Holding VCASP low during power-down instead of
high gave the same wake figures but drew 20 uA in power-down at ff_hot (the VCASP replica conducts),
so that clamp stays high.

Figures on the extracted core (`signoff sim signoff/lerix.toml BENCH --corner C`): wake 1.667 us
at ss_cold (was 2.72), 1.667 us at tt, 1.186 us at ff_hot; power-down 0.041 uA at ff_hot;
stability 60.84 / 60.34 / 61.06 deg differential and 50.36 / 56.88 / 59.91 deg common mode at
ss_cold / tt / ff_hot; typ 25.35 mV, power 1.376 mW and output common mode 0.14 mV peak to peak
at tt. These figures predate the narrower NMOS cascodes (doc/notes/crossing-margin.md); with them
the wake figure is 1.667 us at ss_cold, tt and ff_hot alike. The planted bias fault aimed at the
wake row can catch it again, since the row is met without it.

In the typ run at tt (`signoff sim signoff/lerix.toml typ --corner tt`, rerun by hand with the core
and bias nodes saved, on the final cells with 50 um NMOS cascodes) the outputs, with the inputs
through RS, now rise to 1.38 V at 0.72 us while the biases come up, pass VCM (0.6 V) near 1.05 us,
undershoot to 565 mV at 1.15 us and are within 12 mV of VCM by 1.39 us, when RS opens. After that
the output common mode stays within 589 to 729 mV in the write spikes of each BX and is flat late
in every BX; no ringing was seen.

**Left open.** With mismatch, the output common mode settles tens of millivolts from VCM. On the
final cells, in the clean-clone CI run, its final level over the ten tt samples ran from -24.3 to
+13.3 mV (sigma 11.8 mV). The wake bench gives a figure only within 30 mV. On the cells with the
cascoded diode it ran from -26.1 to +3.8 mV, and with the uncascoded diode but 100 um NMOS
cascodes from -29.5 to +7.7 mV (`signoff sim signoff/lerix.toml wake --corner tt`). The spread
was traced to the CMFB diode and the VCM-side CMFB tails and narrowed in
doc/notes/cm-offset-mismatch.md.

At ss_cold, which the wake_mismatch row does not cover, five of ten samples on the final cells miss
2 us: 3.40, 3.21, 2.34, 2.05 and 2.05 us (`signoff sim signoff/lerix.toml wake --corner ss_cold
--samples 10`, extracted core). With the 100 um NMOS cascodes two samples missed (3.40 and
3.21 us). In the two slowest samples, plotted from the earlier cells, the differential output at
the end of each BX moves by up to 2 mV from one cell to the next once writing resumes, as each cell
is first written after power-down, so it does not stay within 1 mV of its final level. The cells
kept their power-down history into those writes. The pipeline's bus clamp now clears them before
writing starts, and in the clean-clone CI run every sample at ss_cold meets 2 us
(doc/notes/pipeline-wake-clamp.md).
