# Datasheet table and signoff's statistic rows

**Seen.** `python -m lerix.datasheet` stopped with "no values" on the values.csv of the clean-clone
CI run. The row wake_cm_spread judges a sigma over mismatch samples, and signoff writes its place
as "tt, sigma of 10 samples". The script took the first word as the corner, "tt," with its comma,
so the row matched no corner.

**Fix.** The corner is the leading word of the place, and a row with a statistic shows it in its
cell ("5.105 (sigma of 10)"). tests/test_datasheet.py has a sigma row at two corners and a row with
no place, which must fail.
