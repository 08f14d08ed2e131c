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

**Settled level.** The last sampling instant (BX 45) was taken as the final level, but it is not
the settled one. Once writing resumes, the pseudo-resistors take the differential output on
toward its DC level with R·C1 (13 to 39 us at the corners), so at ss_cold it is -0.84 mV at BX 45
and -0.94 mV near 5.5 us before it returns, with a time constant of 32 us. The clock now stops
after its edge at BX 45, which leaves the controller in write with IS and one word line closed,
and the run goes on in that state to 200 us with a 100 ns step cap. benches/wake_post.py
(lerix/wake.py) takes the settled level from this tail. If what still moves there is an
exponential with a time constant of at most 100 us, twice the R·C1 row's upper limit, the level
lies between the tail's end value and that value plus 100 us times the slope of a line fitted over
the last 20 us. A band wider than 0.25 mV fails the run. A differential sample is out if it is
more than 1 mV from either end of the band, the common mode is judged against the tail's end
value, and the samples go on through the tail. The other rules are unchanged.

| Run | wake_us | Settled differential band | cm_end_mv | Analysis time (CPU) |
|---|---|---|---|---|
| tt | 1.186 us | -0.00001 to +0.00027 mV | 5.02 mV | 90.5 s |
| ss_cold | 1.186 us | -0.0024 to +0.0074 mV | 6.58 mV | 105.7 s |

The runs are `signoff sim signoff/lerix.toml wake --corner tt --samples 0` and the same at ss_cold,
on the extracted core. At both corners the figure is set by the common mode, whose last sample out
is at BX 14. At ss_cold the differential sample farthest from the band after 1.5 us is -0.937 mV at
5.72 us, so the drift stays inside by 0.055 mV. The earlier deck, with `rusage time` added and run
side by side with the new one, gave 1.186 us at tt and 1.379 us at ss_cold against the -0.84 mV of
BX 45, and took 153.5 and 178.9 s of analysis time. The analysis time varies from run to run on the
shared machine, from 70.8 to 117.8 s over three runs of the new deck at each corner.

Over the ten mismatch samples at ss_cold (`signoff sim signoff/lerix.toml wake --corner ss_cold
--samples 10`, same cells) the bench misses the wake_mismatch row in seven samples, at up to
43.97 us in sample 5, with settled levels from -4.13 to +2.59 mV. The old deck had passed all ten,
at up to 1.956 us. The cause and its mend are in doc/notes/wake-drift.md.
