# Differential margin at the crossings

**Seen.** The first `make crossings` run on the drawn core gave a differential loop margin under
60 deg at four crossings: 56.69 deg at ss, 85 C, 1.62 V with res and cap high (ss_hot), 58.57 deg
at ff, 85 C, 1.62 V, 59.71 deg at ss, -30 C, 1.62 V with res and cap low, and 59.91 deg at fs. The
worst states were the hard reset and the wake-up hold, where RS puts the strip and its dummy on the
outputs and the loop crosses at 32 to 51 MHz. At the three signed-off corners the worst was
60.34 deg (tt, wake-up hold, `signoff sim signoff/lerix.toml stability` on the same cells), so
the row was met with almost nothing to spare.

**Cause.** The folding-node pole. Each NMOS cascode was W=100 L=2 at about 40 uA (four 10 uA load
units), a low density at which more width adds gate capacitance on the folding node faster than
transconductance. Halving the width raised the margin by 7 deg and cost 2.2 dB of loop gain
(table below).

**Tried.** Scratch runs of the stability bench at ss_hot and ss_cold on the schematic core
(`signoff sim crossings/lerix_crossings.toml stability --corner ss_hot --schematic`, and the
same with signoff/lerix.toml at ss_cold), with VCASN's replica and the VLR follower scaled to the
new density each time:

| NMOS cascode | Differential margin, ss_hot | Loop gain at 1 kHz, wake-up hold, ss_hot | Common-mode margin, ss_cold |
|---|---|---|---|
| W=100 L=2 (before) | 60.37 deg | 8746 | 49.51 deg |
| W=50 L=1 | 74.91 deg | 5392 | 47.78 deg |
| W=50 L=2 (kept) | 67.20 deg | 6818 | 47.67 deg |

L=1 gave the most margin but 4.2 dB less open-loop gain. We kept L=2, because the re-read
transfer, with the strip on the input, depends on that gain; the re-read gain with L=1 was not
simulated.

**Result.** On the extracted core with W=50 L=2 (`signoff sim signoff/lerix.toml BENCH --corner
C`), the differential margin is 66.17 to 66.70 deg and the common-mode margin 48.33 to 59.97 deg
over ss_cold, tt and ff_hot. The common-mode loop lost about 2 deg at ss_cold, where it is still
3.3 deg above its 45 deg limit.
