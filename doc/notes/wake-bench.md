# Wake-up bench and the mismatch sample that missed

**Seen.** Sample 9 of the wake_mismatch row took 4.17 us at tt against 2 us (`signoff sim
signoff/lerix.toml wake --corner tt --samples 10`, schematic, before the power-down hold), while
the other samples settled in 1.28 to 1.67 us. In that sample the output common mode, taken at
the cell sampling instants, stayed at +5.62 mV from 1.9 us to the end of the run, and the
differential output sat steady at -0.73 mV. The nominal run ended at -1.4 mV of common mode.

**Cause.** The bench asked for the common mode within 5 mV of VCM. The common mode of a live core
settles a few millivolts away from VCM, by the offset of its CMFB pairs under mismatch and the
finite DC gain of the common-mode loop, so sample 9 was never inside that band and the bench
reported its last sample. The core itself had woken up at the same time as the others.

With the power-down hold, a second fault of the bench appeared. The hold keeps each output at VCM
while PD is high, so an imbalance set up in power-down is gone before the release, and a core
that never pulled anything back would pass.

**Fix.** The wake deck starts with PD high and releases it at 301 ns. 4 ns later, with RS still
closed, 3 pC into the strip and -1.5 pC into the dummy push the outputs about 390 mV apart and
150 mV up in common mode. The figure is the latest of the bias at 90%, the common mode within 5 mV
of its own final level and the differential output within 1 mV of its final level, all from the
release, with the outputs sampled 3 ns before each clock edge and the final levels taken at the
last sampling instant (BX 45). No figure is printed unless the differential output came back by
more than 100 mV, the common mode by more than 20 mV, and the final common mode lies within
30 mV of VCM.

**Runs.** `signoff sim signoff/lerix.toml wake` (schematic):

| Run | Figure | Final common mode |
|---|---|---|
| tt | 1.571 us | -0.7 mV |
| ss_cold | 1.571 us | -1.1 mV |
| ff_hot | 0.417 us | +0.2 mV |
| tt, 10 mismatch samples | 0.706 to 1.571 us | -4.9 to +5.0 mV |

At tt and ss_cold, and in seven of the ten samples, the figure is set by the common mode in the
soft-reset window. At tt the sampled common mode is within 5 mV of its final level from 1.01 us
(0.7 us after the release), and the differential output from 0.62 us (0.3 us after). During SOFT
the outputs carry no cell, and the common mode rings at about 94 MHz, 107 mV peak to peak (design
review, F1; the wake deck at tt rerun by hand with the whole waveform saved). The four sampling
instants of SOFT see it 27 to 41 mV below the final level, so the figure is one BX after SOFT ends.
Without the ringing it would be near 0.8 us, as in mismatch sample 9 (0.71 us). Earlier, in the
hold, the injected common mode swings by up to 560 mV peak to peak at 5 to 15 MHz and is back
within 5 mV by 0.7 us after the release.

The planted fault bias_pd_polarity (VBN clamped while PD is low) gives no figure: the common mode
runs to +298 mV and never comes back (`signoff sim` on a patched copy, tt).
