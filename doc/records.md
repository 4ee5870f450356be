# SoloLock recorded runs

These runs are too long for CI. Each is a make target that appends what `signoff sim` printed,
failures too, to a file in `runs/`, under a line with the time, the commit and the command. A
commit marked `+changes` had uncommitted edits when the run started; the edits of this revision
at those times were to documents only, as the commits that followed show.

## 1. Crossings

`make crossings` runs each block's shortest benches once at the crossings of the specification's
ranges: slow transistors hot at the low supply, fast transistors cold at the high supply, fast
transistors hot at the low supply, and typical transistors with the passives high and low. The
configuration `runs/crossings.toml` adds the two passive corners to `signoff/sololock.toml`; the
others are its slow and fast corners with `--at temp` or `--at vdd`. The detector and pump are
the extracted cell. The table below gives the figures of the rows those benches carry, and the
crossing and delay of the detector and pump (commit 0466201, `runs/crossings/`).

| Figure | ss 1.62 V 85 C | ff 1.98 V -40 C | ff 1.62 V 85 C | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Pump mismatch, 0.5-1.1 V (%, at most 6) | 1.55 | 2.10 | 2.08 | 1.71 | 1.71 |
| Zero-charge crossing at 0.5 / 0.8 / 1.1 V (ps) | -18.2 / -5.2 / -2.6 | -10.2 / 1.0 / 7.3 | -1.9 / 7.3 / 4.2 | -10.4 / 2.8 / 3.5 | -10.5 / 2.7 / 3.5 |
| Detector delay d / stretch x (ps, `pd_char`) | 198 / 72 | 100 / 51 | 143 / 59 | 138 / 56 | 138 / 56 |
| VCO best band, f at 0.5 V (GHz, at most 0.85) | 0.678 | 0.801 | 0.695 | 0.723 | 0.650 |
| VCO best band, f at 1.1 V (GHz, at least 1.15) | 1.511 | 1.283 | 1.535 | 1.387 | 1.436 |
| VCO coverage margin (%, at least 3) | 20.2 | 5.8 | 18.2 | 15.0 | 23.5 |
| VCO start-up (ns, at most 20) | 0.65 | 0.34 | 0.42 | 0.58 | 0.52 |
| VCO control lag to 63% (ns, at most 0.5) | 0.34 | 0.18 | 0.31 | 0.28 | 0.29 |
| clk0 duty error (%, at most 1) | 2.73, missed | 1.06, missed | 0.29 | 0.01 | 0.01 |
| Qualifier: edges to set / cycles to clear | 5 / 4.17 | 5 / 3.83 | 5 / 3.97 | 5 / 3.95 | 5 / 3.95 |
| Qualifier: runt sets run / glitches | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| Filter R (Ohm) / C1 / C2 (pF, `lf_values`) | 1145 / 33.68 / 3.38 | 848 / 26.72 / 2.68 | 886 / 26.72 / 2.68 | 1131 / 33.68 / 3.38 | 856 / 26.72 / 2.68 |

Every block kept working at every crossing. The buffer missed the `clk0_duty` row at two of them,
and is listed in `signoff/pending` until it is mended. At fast and cold the VCO's Kvco fell to
0.9-1.0 GHz/V, against 1.2-2.0 GHz/V at the three corners, which lowers the loop's crossover there.

