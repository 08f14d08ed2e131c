# Pseudo-resistor replica out of compliance at ss_cold

**Seen.** An operating point of lerix_bias and lerix_feedback with 50 mV across the
pseudo-resistor gave 189 pA at tt, 21 pA at ss_cold and 310 pA at ff_hot. IPR sat at 100 mV,
3.7 mV and 261 mV. At ss_cold the 1 uA sink under the replica had no drain voltage left, so the
resistor was nearly off and R.C1 went far above the architecture's 10 to 50 us.

**Cause.** Two things added up. The replica (W=50 L=0.5, body on VDDA) and the resistor (W=0.42
L=10) were different devices, so their ratio moved with the corner. The short replica also
carries far more current per square than the long resistor at the same gate voltage, and with the
body 1.2 V above the source the replica needed more than 0.6 V of source-gate voltage at ss_cold,
which put its gate below VSSA.

**Fix.** The replica and both resistors are now built from one unit, pfet_01v8_lvt W=1.5 L=3 with
its body on its own source side. Sixteen units in parallel make the replica and seven in series
make each resistor. The body on the source removes the body effect, and the short unit keeps the
replica and the resistor within the same drain-induced barrier lowering, so the small-signal
resistance follows the replica current over the corners. IPR comes from one unit of a 20-unit
NMOS mirror on the 1 uA branch (50 nA at tt, weak inversion). The replica current still comes
from VCM.

The replica units are separate instances, not one multi-finger device. The kit scales its corner
shift of the threshold with a device's whole width, so in a scratch run with L=1 units a replica
drawn as W=4 nf=8 gave 35% more resistance at ss_cold than eight W=0.5 instances. Longer units (L=3
against L=1) took the ratio of R.C1 at ss_cold to that at ff_hot from about 4.6 down to 3.3.

In power-down the feedback block pulls IPR to VSSA and cuts the replica from VCM. On release the
replica charges the line up from below, with its current growing exponentially with the distance
to go, where the 50 nA sink alone would slew the line down from VCM over several microseconds. In
a scratch transient of the two blocks IPR came within 10 mV of its final level 0.7 us after the
release at tt, 0.9 us at ff_hot and 3.4 us at ss_cold. Until then the resistor is stronger than
its final value, never weaker, and its switch stays open until the soft reset ends (about 1.5 us
after the release).

**Run.** `signoff sim signoff/lerix.toml prbias` (schematic), chord resistance over +-10 mV at
each output, C1 from the AC admittance to the input:

| Corner | IPR | Replica current | C1 | R.C1 |
|---|---|---|---|---|
| tt | 301 mV | 51.6 nA | 300 fF | 22.6 us |
| ss_cold | 117 mV | 29.0 nA | 343 fF | 41.8 us |
| ff_hot | 477 mV | 85.8 nA | 260 fF | 12.7 us |

At ss_cold the sink carries 94% of the current it carries with 0.4 V on its drain. The same deck
run by hand at the crossings gave 22.8 us (ss, 85 C), 25.3 us (ff, -30 C, 1.62 V), 22.6 us (sf) and
21.6 us (fs), all with typical passives, and 14.6 to 38.4 us with the passives swung against the
transistors. The lowest IPR seen was 52 mV, at sf and -30 C with 1.62 V (a case outside the
listed crossings), where R.C1 was still 29.5 us. Mismatch has not been run on this bench.
