# SoloLock design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that showed them.

## 1. Pump up current late after enable

The first pump had an enable nfet in the common source of the sink and the mirror leg. While
`en` was low the pfet mirror gate (about 3 pF of gate) floated towards vdd, and after `en` rose
the up current took 25-30 ns to reach full value while the sink started at once (pump bench at
all three corners). The loop would have seen about 25 down-only pulses, roughly 130 fC, at the
start of every lock. The pump now stays biased while `en` is low: the detector holds both main
switches off, so both currents flow through the dummies into `vpreset` and cancel there.
