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

## 2. Sign-dependent offset from swapped reset stacks

The first detector had the `up` reset stack with `ad` on top and `bd` at the bottom, and the `dn`
stack the other way round. The stack node that discharges first differs between the two, so `up`
and `dn` ended about 10 ps apart for the same reset (`pd_char`, typical), and the net width at
zero skew changed sign with the order of arrival. Both stacks now put `ad` on top and `bd` at the
bottom, and `pd_char` gave a net width of -5.8 ps at zero skew.

## 3. Input duty of the detector benches

A 50% pulse through the kit's clock buffer reached the detector at 52-55% duty, because the
buffer's rising and falling delays differ. The detector's sign range ends near min(h, T - h) for
an input high time h, so the benches measured a range that belonged to the driver. `pdcp.py`
now calibrates the source's pulse width, in two short runs, for 50% at the detector's inputs.

## 4. Sign range short of half a cycle

With the delayed inputs high for about half a cycle, the charge keeps its sign up to 450 ps of
error at typical, and not at 470-490 ps (`pdcp_gain`). There the reset window of the current
cycle is shorter than the reset needs, while a longer stretch would open a spurious window with
the previous cycle. The two differ by 2 (T/2 - e), so this is a resolution limit of the level
law near half a cycle. The row stays open.

## 5. Reference placement off by 36 ps

The first whole-PLL run from a start of -0.45 of a cycle gave a first error of -486 ps instead
of -450 ps (`pll_lock`, typical). The tuning runs hold `vctrl`, while in the lock run the pump
already acts on the ring's first settling edges, so the phase had moved before the first
settled error. The bench now makes up to three short free-running starts and corrects the
reference delay until the first settled error is within 5 ps of the asked start.

## 6. Runt pulse on the down switch

The detector-plus-pump zero-charge crossing sat at -6.6, -17.9 and -26.9 ps for `vctrl` = 0.5,
0.8 and 1.1 V (`pdcp_zero`, typical), and the whole PLL locked 26 ps early against the 25 ps
limit (`pll_lock`, typical). Pump mismatch was only 1% and scaling the switches moved the
crossing by 5 ps at most. Probing the pump's drains showed the cause. `dn` was a pass-gate copy
of a node that the weak stage before it pulled only to 1.62 V, with 60 ps edges, while `upb`
came from an inverter with full swing. The down switch conducts only above `nsnk` plus its
threshold (1.1-1.35 V, rising with `vctrl`), so it passed 5.1, 4.0 and 3.5 fC per pulse at the
three levels against 5.7 fC up. `dn` now comes from an inverter, one stage more than the up path,
and the pass gate drives the dummy's `dnb`. The stage before it ends the down pulse a little
early, which balances the charge: the crossing moved to -1.2, +1.8 and -1.3 ps, and the net
logic width at zero skew to +25.9 ps (`pd_char`, typical).
The early end of the down pulse is a compensation, not a cure: about 1 fC of extra down charge
per cycle, left once both switches had full-swing gates, has not been traced to its cause in
the pump. Single-sample `pdcp_zero` runs by `signoff sim` on the files of commit 42f169d put
the crossing at -0.9 to +6.6 ps at ss and -5.8 to +1.6 ps at ff over the three levels.
