# MISS for a trigger in power-down

**Seen.** The logic bench around the controller and the model found that a trigger while PD is
high (with the clock running), or in the two BX after PD falls while the wake-up synchroniser
releases, was dropped with no MISS. BUSY is high in both cases, and the plan answers a trigger
while BUSY with a one-BX MISS, so the readout would lose the event without being told.

**Cause.** MISS was one of the outputs that the `awake` synchroniser resets, so it stayed low for
as long as the controller was held in power-down.

**Fix.** MISS has a register of its own, reset only with the write pointer (RST_N through its
synchroniser), and is set to TRIG && !accept at every clock. accept is low outside the write mode,
so every trigger in power-down or wake-up gets its pulse. Two cases stay as they were, and the
datasheet says so: a trigger while RST_N is low and in the two BX after it rises gets no MISS,
and with the clock stopped the last value of MISS stays until the next edge.

**Run.** tests/logic/tb_lerix_ctrl.sv and tests/logic/tb_lerix_channel.sv both expect the new
behaviour (triggers while PD is high and in the first and second BX after it falls). Against the
old controller they fail 8 and 4 checks; against the new one they pass 801 and 5443
(`python3 -m pytest -q tests/test_ctrl.py tests/test_logic.py`, `signoff sim signoff/lerix.toml
logic`).
