# Pseudo-resistor replica out of compliance at ss_cold

**Seen.** An operating point of lerix_bias and lerix_feedback with 50 mV across the pseudo-resistor
gave 189 pA at tt, 21 pA at ss_cold and 310 pA at ff_hot (design review, F3). IPR sat at 100 mV,
3.7 mV and 261 mV. At ss_cold the 1 uA sink under the replica had no drain voltage left, so the
resistor was nearly off and R.C1 went far above the architecture's 10 to 50 us.

**Cause.** Two things added up. The replica (W=50 L=0.5, body on VDDA) and the resistor (W=0.42
L=10) were different devices, so their ratio moved with the corner. The short replica also
carries far more current per square than the long resistor at the same gate voltage, and with the
body 1.2 V above the source the replica needed more than 0.6 V of source-gate voltage at ss_cold,
which put its gate below VSSA.

**Fix.** The replica and both resistors are now built from one unit, pfet_01v8_lvt W=0.8 L=3,
with no body effect. 32 units in parallel make the replica, with the body on its source, and four
in series make each resistor, with the well on VCM. Removing the body effect gives the
compliance, and the L=3 unit keeps the replica and the resistor within the same drain-induced
barrier lowering, so the small-signal resistance follows the replica current over the corners.
IPR is one unit of an 18-unit NMOS mirror (W=4 L=6 units) on its own 1 uA branch, 58 nA at tt in
weak inversion. The replica current still comes from VCM.

Four details came out of the runs:

- The replica units are separate instances, not one multi-finger device. The kit scales its corner
  shift of the threshold with a device's whole width, so in a scratch run with L=1 units a replica
  drawn as W=4 nf=8 gave 35% more resistance at ss_cold than eight W=0.5 instances. L=3 units
  instead of L=1 took the ratio of R.C1 at ss_cold to that at ff_hot from about 4.6 to 3.
- The first IPR mirror hung on the gate of the VCASP sink. Its new diode moved that gate, and with
  it VCASP, and the typ power fell from 1.360 to 1.30 mW (`signoff sim signoff/lerix.toml typ`, tt)
  with the OTA off its operating point. IPR now has its own branch and the typ power is back.
- With the wells on the outputs, the resistor's channel and junction capacitance added 5 fF across
  C1 in write (seven W=1.5 units, 304.5 against 299.9 fF at tt in an AC run of the two blocks), and
  the re-read gain at ff_hot fell from 7.70 to 7.64 mV/fC (`signoff sim signoff/lerix.toml reread
  --corner ff_hot`).
- A resistor with much more capacitance than the old single device keeps charge. With the IS switch
  on the input side, seven W=1.5 units followed the re-read step while open and dumped it into the
  input when they closed, and the channel's pattern error at ff_hot rose from 0.055 to 0.18 fC
  (`signoff sim signoff/lerix.toml channel --corner ff_hot`). With the switch on the output side
  and a second switch that shorts the resistor's far end to the input while IS is low, they dumped
  the written level into the input during the re-read instead: hirange_memory went from 0.044 to
  0.118 fC (`signoff sim signoff/lerix.toml hirange --corner tt`), with the core output drifting by
  0.75 mV through the CDS window of a re-read taken 33 mV from baseline. Four W=0.8 units, with
  under a third of the gate and junction area, give 0.012 fC there and 0.019 fC of pattern error at
  ff_hot. The short also keeps the far end from floating when IS is open, without which the typ
  deck's operating point fell back to a transient one.

In power-down the feedback block pulls IPR to VSSA and cuts the replica from VCM. On release the
replica charges the line up from below, with its current growing exponentially with the distance
to go, where the 58 nA sink alone would slew it down from VCM over several microseconds. In a
scratch transient of the two blocks IPR came within 10 mV of its final level 1.2 us after the
release at tt, 0.6 us at ff_hot and 3.5 us at ss_cold, approaching from below, so the resistor is
stronger than its final value until then. A large common-mode swing on the inputs also moves IPR
through the resistors' gates: in the wake deck at tt it reached 395 mV in the hold before settling
at 310 mV. Either way the resistor's switch stays open until the soft reset ends, about 1.5 us
after the release.

**Run.** `signoff sim signoff/lerix.toml prbias` (schematic), chord resistance over +-10 mV at
each output, C1 from the AC admittance to the input:

| Corner | IPR | Replica current | C1 | R.C1 |
|---|---|---|---|---|
| tt | 310 mV | 58.0 nA | 300 fF | 21.6 us |
| ss_cold | 117 mV | 34.0 nA | 343 fF | 37.6 us |
| ff_hot | 492 mV | 93.6 nA | 260 fF | 12.6 us |

At ss_cold the sink carries 95% of the current it carries with 0.4 V on its drain.

The same deck run by hand at the crossings gave 21.7 us (ss, 85 C), 24.5 us (ff, -30 C, 1.62 V),
22.3 us (sf) and 20.1 us (fs) with typical passives, and 13.5 to 35.9 us with the passives swung
against the transistors (tt, ss and ff at both temperature ends). The lowest IPR seen was 54 mV,
at sf with -30 C and 1.62 V (outside the listed crossings), where R.C1 was still 28.4 us but the
sink is near the edge of its compliance. Twenty seeded mismatch draws of the same deck by hand
gave 18.9 to 26.2 us at tt, 31.6 to 47.0 us at ss_cold and 11.4 to 14.7 us at ff_hot. The row
itself runs without mismatch.

The faster resistor (about 22 us against some 130 us before, at tt) moved the other rows little,
all from `signoff sim signoff/lerix.toml` on the schematic:

| Row | Corner | Before | Now |
|---|---|---|---|
| gain | ss_cold | 5.805 mV/fC | 5.808 mV/fC |
| gain | ff_hot | 7.742 mV/fC | 7.769 mV/fC |
| function (pattern error) | ff_hot | 0.055 fC | 0.019 fC |
| hirange_memory | tt | 0.044 fC | 0.012 fC |
| function_typ | tt | 27.04 mV | 27.04 mV |
| power | tt | 1.360 mW | 1.362 mW |
| enc | tt, 85 C | 1637 e | 1625 e |

The ENC figure is from the 19-unit mirror (R.C1 5% higher than now), with the resistor corner at
7.6 kHz.
