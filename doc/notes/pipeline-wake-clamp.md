# Pipeline cells at wake-up: the bus clamp

**Seen.** In power-down the pipeline cells were reached only by their capacitors and off
switches, so the benches started them wherever ngspice's operating point left them (0.90 V on
both plates). On a chip they keep whatever leakage left after a long power-down, anywhere between
the rails. In the typ run at tt every first write after power-down shared that level with the
bus: the output common mode rose by up to 128.2 mV within the BX of each write edge (from 601.0 mV
to 729 mV), and by 55.2 mV at the edge where IS closes and the bus at 0.90 V joined the outputs
(`signoff sim signoff/lerix.toml typ --corner tt` on the landed design, extracted core, with the
write-edge measurement of the present typ deck). With the plates started at 0 and 1.8 V
alternately the wake figure was 4.07 us at tt (the design review's run), and at ss_cold five of ten mismatch samples missed
2 us (2.05 to 3.40 us, clean-clone CI run).

The outputs' power-down hold switches could not clear the cells. They let go when PD falls, two or
three BX before the controller leaves power-down, and at 23 to 39 kOhm on about 23 pF a side they
would take microseconds.

**Fix.** The pipeline has its own clamp from each bus to VCM, a transmission gate of W=3 um,
driven by a new controller output, CLAMP. Its resistance at VCM is 0.71 kOhm at ss_cold, 0.43 kOhm
at tt and 0.35 kOhm at ff_hot (scratch operating points of the gate alone at each corner).

| State | IS | Word lines | CLAMP |
|---|---|---|---|
| PD high, RST_N low, or the two BX of the wake-up synchroniser | open | all closed | closed |
| wake-up hold (NWAKE, 14 BX) | open | all open | closed |
| soft reset (BX 8 to 11 of a re-read or of the wake-up) | open | all open | closed |
| write and re-read BX 1 to 7 | as before | as before | open |

In power-down every cell is connected to the clamped bus, so both plates of every cell are at VCM
when writing starts, whatever they held. At ss_cold 32 cells and the bus are about 26 pF a side,
so a plate at a rail is within 1 mV of VCM in under 0.2 us (by hand, 7 time constants of 18 ns).
The word lines open at the first edge after the release, 17 BX before the clamp lets go, so no cell is left floating on a bus that is
about to move.

The clamp opens at the edge where IS closes rather than at the end of the wake-up hold. In a
first cut it opened when SOFT closed, four BX earlier. Its own channel charge then pulled the
floating bus from 600.0 to 586.0 mV, and after a re-read the bus kept the input node's level
(632.6 mV) through the soft reset. In both cases the outputs were pulled to the bus when IS closed,
by up to 26.7 mV. Holding the clamp through the soft reset puts the bus at VCM at every resumption
of writing, and its release charge goes into the outputs, which the OTA drives.

**Benches.** benches/lib/channel_bench.sp starts every cell's P plate low (0.05 to 0.825 V) and its
N plate high (0.975 to 1.75 V) by .ic, so every bench of the whole channel starts its cells apart.
Cells mixed on a bus without the clamp would keep 0.9 V of difference, so a clamp that never
closes shows in the differential output. The planted fault pipeline_clamp_off ties the clamp's
gates off. It gives 4.07 us in the wake bench at tt, with the differential output still 42 mV
from its settled level at BX 45 (`signoff sim signoff/lerix.toml wake --corner tt --samples 0` on
a patched copy). The wake bench's imbalance now stays on the core (IS is open until the soft reset
ends): the outputs swing 380 mV apart and 239 mV up in common mode at tt.

The droop bench found its write by the first fall of the cell's word line. With every word line
closed in power-down, that first fall is the release, so the bench now takes the second.

**Write-edge common mode.** The typ deck prints the largest move of the output common mode within
each BX against its level 3 ns before the edge, over every edge where a word line moves while IS
is closed (cm_step_mv, the own row cm_write_step, at most 10 mV), and apart from it the edge where
IS closes and SOFT opens (cm_resume_mv). At tt on the extracted core, both with the CMFB as landed
(the clamp row is the typ deck rerun by hand with the bus saved):

| Design | Write edges | Edge where writing resumes | Common mode while writing |
|---|---|---|---|
| landed, cells from the operating point | 128.2 mV | 55.2 mV | 601.0 mV |
| clamp, cells started apart | 5.1 mV | 26.8 mV | 611.5 mV |

With the clamp every write edge moves the common mode by 5.1 mV for a few nanoseconds, the kick
of the word-line switches, and it is back within 0.1 mV by the end of the BX. At the edge where
writing resumes no cell is connected. There the common mode drops 26.8 mV within 1 ns and is back
by 20 ns, in step with the bus, so the charge comes from the switches of that edge. The soft-reset
devices (W=0.42 L=20, about 55 fC of channel charge each at tt by hand) are the likely source. That is not
traced further.

The common mode while writing sits 10.5 mV higher with the clamp than before. A likely cause is
that in the landed design the first writes moved the input common mode through C1, and that the
output common mode follows the input's through the common-mode loop's finite gain. That is not
traced.

**Wake-up.** `signoff sim signoff/lerix.toml wake` on the extracted core with the clamp, ten
mismatch samples, first with the CMFB as landed and then with the CMFB of
doc/notes/cm-offset-mismatch.md (the clean-clone CI run of signoff/lerix.toml):

| Corner, CMFB | Nominal | Mismatch samples | Final common mode less VCM |
|---|---|---|---|
| tt, as landed | 1.090 us | 1.090 to 1.379 us | -14.6 to +25.4 mV (sigma 11.8 mV) |
| ss_cold, as landed | 1.379 us | 1.186 to 1.956 us | -11.8 to +28.2 mV (sigma 11.6 mV) |
| tt, CI run | 1.186 us | 1.090 to 1.282 us | -0.9 to +15.1 mV (sigma 5.1 mV) |
| ss_cold, CI run | 1.379 us | 1.186 to 1.956 us | +0.9 to +17.8 mV (sigma 5.3 mV) |

The slowest sample at ss_cold is set by a slow differential drift. In sample 10 of the CI run
(its deck rerun by hand with the inputs saved) the inputs sit 1.00 mV apart from the end of the
soft reset on, the OTA's own offset, while the differential output moves steadily from -1.32 mV
at BX 20 to -2.41 mV at BX 44, about 0.05 mV a BX. The soft reset leaves C1 empty, and the
pseudo-resistors then take the output toward the level the offset sets at DC with R·C1 of 39 us
at ss_cold, which over 3 us looks like a ramp. The ramp crosses the bench's 1 mV band at BX 20,
so the figure is 1.956 us, 2% inside the row at ss_cold. Its effect on the stored samples (a
pedestal that moves by about 0.05 mV a BX for the first microseconds of writing) was not measured.
That drift was later traced to charge reaching C1 through the pseudo-resistor strings' inner
nodes, and mended; doc/notes/wake-drift.md has the cause, the mend and the present figures.

In the CI run the typ bench reads 2.08 mV at the write edges and 24.6 mV at the edge where writing
resumes, with the same CMFB.
