# Charge left on C1 by the hard and soft resets

The soft reset drains what the hard reset freezes on C1, but it leaves 522 e rms across the two C1,
not the 311 e of sqrt(2 kT C1). Most of the rest is the OTA's own series noise, frozen through the
input node's capacitance, and the ENC estimate now carries it: its reset term is 552 e at tt and
27 C (doc/notes/enc-reset.md). The hard reset alone leaves 2245 e rms, and here too the OTA
dominates.

The run is `make reset-noise`, which calls `python3 benches/reset_noise.py`. It ran at tt, 1.8 V and
27 C on the schematic netlists, with ngspice 45 set up as in the signoff runs, and with the cells at
md5 94c15382 (lerix_ota), fd1f5dda (lerix_feedback), f2df8854 (lerix_core) and 2f369d45
(lerix_bias), whose soft devices are the 0.42/20 low-Vt NMOS. The figures from the final cells,
which differ, are at the end of this note. The whole run takes two to four
minutes with two simulations at a time. Its decks, logs, per-seed residues (residues.csv) and
figures (summary.txt) are left in build/reset-noise/.

The bench holds the core with the bias block, the strip and dummy of benches/lib/stimulus.sp
(10 pF behind 50 ohm), 1.5 pF on each output and VCM at 0.6 V. IS and CS stay low, so the
pseudo-resistors are out and nothing but the switches under test acts on C1. RS is closed from the
start and opens at 300 ns. In the soft runs SOFT closes on the same edge and opens 4 BX
(384.6 ns) later. Every control has 1 ns edges behind 100 ohm.

ngspice devices make no noise in transient, so eight seeded sources stand in for the noisy devices.
One sits in series with each OTA gate, each RS transmission gate, each soft device and each strip
resistor. To place the first three, the bench builds its own copy of lerix_core and lerix_feedback
in which the OTA gates and the INN and INP terminals of the switches are on ports of their own. Each
source is a trrandom Gaussian of sigma s whose value is held for dt = 0.5 ns. Such a source has a
one-sided density of about 2 s^2 dt, flat up to 1/(2 dt) = 1 GHz, so s = sqrt(S / (2 dt)) for a
wanted density S. The densities come from .noise of the same circuit, once held in reset (RS
closed) and once in the soft state (SOFT closed, RS open). Each device's contribution to the
differential output is summed by group (the OTA group holds its poly resistors too), and dividing
by the power gain from the group's own source (from .ac) gives the source density. A flat density
is fitted to the output power between 1 and 10 MHz, the band around the soft corner (1.7 MHz) where
the soft release freezes its noise. The eight groups carry 100.0% of the output noise in that band
in both states.

| Source (each side) | Sized in | Density | Equivalent | sigma |
|---|---|---|---|---|
| OTA gate | reset | 2.46 nV/sqrt(Hz) | input-referred white level | 78 uV |
| RS transmission gate | reset | 1.70 nV/sqrt(Hz) | 4kTR with R = 174 ohm | 54 uV |
| Soft device | soft | 68.8 nV/sqrt(Hz) | 4kTR with R = 286 kohm | 2.18 mV |
| Strip resistor | reset | 0.91 nV/sqrt(Hz) | 4kTR with R = 50 ohm | 29 uV |

The OTA fitted in the soft state gives 2.78 nV/sqrt(Hz). The OTA's 1/f noise is left out on
purpose. Noise below 1 MHz changes little over the sequence, so it shifts the residue and the
samples written after it alike, and it belongs to the 1/f term of the ENC. As a check of the sources,
the differential output in reset shows 70.8 uV rms over the 20 transients, against 70.1 uV
predicted from the held sources through the .ac transfers.

The residue is read as charge. All noise stops 5 ns after the last switch has opened, and the
voltage across C1, (OUTP - INN) - (OUTN - INP), is averaged over 50 ns starting 200 ns later,
when the integrator has settled. Noise that went on after the opening would only add the samples'
own series noise, which through 12 pF at the input would swamp the residue. The same reading from
a noiseless run is subtracted, and Q = C1 dV with C1 = 299.9 fF, taken from an .ac of the cell's
own three MIM units. Seeds 1 to 20 are set with `.option seed`, and a seed repeats exactly. With
20 seeds an rms figure is good to about 16%.

The `--only` option keeps some sources on and silences the rest, with the same seeds, which splits
each residue by cause. The last column is the matching part of the enc bench's reset term
(`make enc`, tt, 27 C, schematic).

| Noise on | After RS alone (e rms) | After SOFT (e rms) | ENC estimate (e) |
|---|---|---|---|
| all sources | 2245 | 522 | 552 |
| OTA gates only (`--only gp gn`) | 2180 | 440 | 436 |
| RS switches only (`--only rsp rsn`) | 535 | 3.5 | |
| soft devices only (`--only sfp sfn`) | 1.8 | 305 | 311 |
| strip resistors only (`--only stp stn`) | 770 | 132 | 130 |

With the previous soft devices (0.42/12 standard NMOS, R C1 75 ns) the same run leaves 524 e after
SOFT and 2190 e after RS alone. The estimate expects the slower devices to take 7% off the residue,
which 20 seeds can't resolve.

The noiseless run leaves no differential charge, since the circuit is symmetric, and the means over
the seeds (152 e after RS, -62 e after SOFT) lie inside their standard errors of 500 e and 117 e.

The soft devices on their own leave 305 e, which is sqrt(2 kT C1) within the statistical error, so
the bench gets the textbook answer where one exists. The hard reset's residue does not come from the
switch's kT/C. While RS is closed, the loop holds the input node and puts the switch noise on the
output, so the RS thermal noise freezes only 535 e. The input node instead follows the OTA's own
noise over the wide bandwidth of the reset loop, and opening RS freezes C_in times that voltage on
C1. The soft path works the same way at a lower bandwidth. While SOFT is closed, C1 follows the
OTA noise only through R C1, so opening it freezes about C_in e_n / sqrt(4 R C1), where e_n is the
differential density across the inputs. With 11.5 pF, e_n = 3.5 nV/sqrt(Hz) and R C1 = 95 ns the
white part alone is about 400 e, and the run shows 440 e. Four BX are 4.0 time constants at tt, so
about 40 e of the hard residue is left. The hard-reset column is from sources fitted at 1 to 10 MHz.
The reset loop passes noise up to about 70 MHz, where the OTA's input-referred density is higher,
so that column reads low.

The first cut's run (soft devices 0.42/12 standard NMOS, R C1 69 ns) left 839 e after SOFT, with the
sources fitted from 1 MHz to 1 GHz. That band sized the OTA gate sources for the output stage's noise
above 20 MHz, which a gate source can't stand for. On the current cells the wide band gives
3.53 nV/sqrt(Hz) a side and 679 e after SOFT, against 2.46 nV/sqrt(Hz) and 522 e with the narrow one,
and only the narrow one agrees with the .noise estimate term by term.

## On the final cells

After the CMFB diode lost its cascode and the NMOS cascodes went to 50 um, the same run (cells at
md5 bd6f7122 lerix_ota, 4db901b2 lerix_feedback, f2503a98 lerix_core, eb7d147d lerix_bias; since
then only comments changed, to a2a24897 lerix_ota and 1c37d67b lerix_bias) fitted
2.46 nV/sqrt(Hz) for the OTA gates, 177 ohm for RS and 290 kohm for the soft devices, nearly the
values above, but left less charge after SOFT. The last column is the enc bench's reset term in the
clean-clone CI run on the same cells (tt, 27 C, extracted core).

| Noise on | After RS alone (e rms) | After SOFT (e rms) | ENC estimate (e) |
|---|---|---|---|
| all sources | 2333 | 423 | 549 |
| OTA gates only | 1825 | 315 | 433 |
| RS switches only | 661 | 5.1 | |
| soft devices only | 1.1 | 243 | 312 |
| strip resistors only | 569 | 151 | 129 |

The estimate is now 30% above the run. The soft devices alone leave 243 e, 22% under
sqrt(2 kT C1), where the same seeds gave 305 e on the earlier cells, which is more than the 16%
that 20 seeds resolve. This is not traced yet. The ENC figure keeps the larger estimate.
