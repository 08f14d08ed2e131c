Lerix reread: re-read gain of the whole channel, 4 fC
* A +4 fC hit in BX 31 leaves a 4 fC level in the sample of BX 31, and a -4 fC hit in BX 32 takes
* the preamplifier back. The trigger at edge 40 (LAT 8) re-reads BX 31, the one at edge 53 (LAT 22)
* re-reads the empty BX 30 before the hit. The gain is the difference of the two held steps over
* 4 fC, so the pedestal drops out. The empty sample is taken before the hit, because the one after
* the -4 fC hit still holds the part of the +4 fC level that the pseudo-resistor decayed in one BX
* (1% at R.C1 of 10 us), which would read the gain high.

.include $ROOT/benches/lib/channel.sp
.include $ROOT/benches/lib/reread_pattern.sp
.include $ROOT/benches/lib/reread_measure.sp
.end
