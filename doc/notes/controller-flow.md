# Controller through the ORFS flow

**Seen.** The first run of lerix_ctrl through the stock sky130hd flow gave a setup slack of
-0.19 ns at the slow corner (`python3 flow/run_flow.py`), on a controller whose deepest clocked
path takes about 11 ns of a 96.15 ns BX.

**Cause.** RST_N and PD had been given the same input delay as the synchronous pins, a fifth of
the BX, and the flow timed them into the asynchronous clear pins of the two synchronisers as if
they were data launched on the BX edge, against the recovery check of the same edge.

**Fix.** Both pins have no phase to the BX. flow/constraint.sdc gives them an input delay of zero
and bounds the route from each pin to the clear pins with a max delay of a tenth of the BX, clock
latency ignored; only their removal check is dropped. The slack is then 8.81 ns at the slow
corner and the hold slack 0.134 ns at the fast one (LAT[2] to read_address), with no route
violation (`signoff sim signoff/lerix.toml flow`). That max-delay bound is what sets the setup
figure; the synchronous paths keep at least 55.5 ns.

**Power.** The flow's own report uses OpenROAD's default switching activity, which gives 164 uW at
the fast corner (flow bench) for a controller that mostly moves a one-hot word line once a BX. The flow bench therefore
also runs the routed netlist in Icarus with the kit's cell models for 500 BX of normal writing
(a trigger every 50 BX) and reads that activity back: 90.3 uW at tt, 42.4 uW of it in the
registers' clock pins and 32.5 uW in the clock tree. Annotating from an RTL run instead reached
only 52 of 1888 pins (2.8%), because the routed netlist keeps few RTL names.
