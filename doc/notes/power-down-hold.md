# Power-down state of the core

**Seen.** With PD high the OTA is off, and with RS closed the core's inputs and outputs were
held by nothing but their capacitors. The wake and powerdown decks also released PD only after a
low start, so their operating point was taken with the inputs floating (IS, RS and SOFT all open
before the controller's first clock edge). ngspice had to step gmin to find it, and the first
review saw it fall back to a transient operating point in the wake deck.

**Fix.** lerix_feedback now has its own power-down hold, driven from PD through a local
two-inverter driver like its other switches:

| Device | Size | On in power-down |
|---|---|---|
| XMhp, XMhn | nfet_01v8 W=0.42 L=1, output to VCM | holds each output at VCM |
| RS driver | NOR of RS and PD | closes the hard reset, so each input follows its output |
| XMhr | nfet_01v8 W=0.42 L=1, IPR to VSSA | parks the replica line below its level |
| XMhs | nfet_01v8 W=0.42 L=0.5, VCM to the replica | opens in power-down, so the replica draws nothing |

The hold switches are small and long. When off they only leak between an OTA output and VCM,
which the OTA drives, so no input node and no stored sample sees them. The reset closing on PD
makes the power-down state independent of the controller's clock.

The wake and powerdown decks now start with PD high, so their operating point is the held state.

**Runs.** `signoff sim signoff/lerix.toml wake --corner tt --samples 10`, the same bench at
ss_cold and ff_hot, and `signoff sim signoff/lerix.toml powerdown` at tt, ss_cold and ff_hot
(schematic): no run.log holds ngspice's transient fallback ("Transient op finished"). Before the
hold, mismatch samples 3 and 4 of the wake deck fell back. Both decks now converge directly at
ss_cold and ff_hot, and at tt (nominal and the ten samples) complete dynamic gmin stepping,
because the cells, the bus and the latch nodes still float before the controller's first clock
edge. The power-down current at ff_hot is 0.0369 uA (0.0369 uA before the change) and the droop
at ff_hot 1.26 e (1.26 e before).
