# Block benches at the crossings

The three sign-off corners pair slow transistors with heat, low supply and worst-case passives, and
fast transistors with cold, high supply and best-case passives. A block can also fail where these
pairings are broken, so we ran the shortest bench of every block once more at the six crossings below.
The configuration is `benches/crossings.toml`. It lists the same cells and benches as
`signoff/javspecpll.toml` but has no rows of its own, and it is kept out of `signoff/` so that CI never
runs it.

This note is a generated record: its tables were written by a script from the logs of the runs named
here, and they will not follow later changes to the blocks.

## Crossings

| Crossing | Transistors | Supply (V) | Temperature (C) | Resistors, capacitors, bipolars |
|---|---|---|---|---|
| ss_cold_low | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |
| sf | sf | 1.2 | 27 | typical |
| fs | fs | 1.2 | 27 | typical |

## Runs

Every run was made in a clean clone of the commit named below, so that work not yet committed in the
shared tree could not enter it. The command was

```
signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/crossings/BENCH-CROSSING
```

Bench `blocks` ran with `SIGNOFF_BLOCKS_JOBS=1` and with the model built by `make -C model` in the
same clone.

| Benches | Commit |
|---|---|
| osc, pfd, mmd | 86660bd |
| lfbuf, bias, cp, sdfd, blocks | a4b8d93 |
| pfd again at ss_cold_low | 1b42cdb |

The pump, bias and discriminator were last changed in a4b8d93 and were unchanged after it while these
runs were made. The lfbuf bench began to take vpre from the bias block after 86660bd, so lfbuf was run
again at a4b8d93 and only that run is shown. The pfd bench changed after 86660bd only in its
tolerance, and the one crossing that missed was run again on it.

Each figure is judged against the rows of `signoff/javspecpll.limits.toml` and
`signoff/javspecpll.toml` that hold at every corner, at the crossing's own temperature. Rows limited to
named corners or made on mismatch samples do not apply here. The self-test error is set at tt and
ss_hot only and is shown for information. For bench `blocks` we also require the 2 MHz code to lie at
least two codes inside 0 to 15, that is at codes 2 to 13.

## Results

Bench figures at each crossing. The figures in a cell follow the order of its column heading.

| Crossing | osc: fmin / fmax, overlap | pfd: reset / dead zone / skew | cp: mismatch / 10 ns charge, power | mmd: N = 10, 19, 20 / R1 checks / 15-16 errors / latency | sdfd: density / blind / power | bias: settle / icp | lfbuf: preset | blocks: trim code / f3 / peaking at N = 10, 19 |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 0.266 / 1.44 GHz, 31 % (met) | 260 / 5 / 5.5 ps (missed pfd_reset) | 2.0 / 4.2 %, 159 uW (met) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 16 uW (met) | 0.13 us / 9.21 uA (met) | 395 ns (met) | 6, 6 / 2.14, 2.02 MHz / 1.04, 1.08 dB (met) |
| ff_hot_low | 0.379 / 2.17 GHz, 21 % (met) | 152 / 5 / 5.2 ps (met) | 4.2 / 5.6 %, 260 uW (missed cp_q10) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 18 uW (met) | 0.11 us / 10.53 uA (met) | 239 ns (met) | 4, 7 / 1.97, 1.95 MHz / 1.41, 1.43 dB (met) |
| ss_bcs | 0.340 / 1.45 GHz, 14 % (met) | 221 / 5 / 6.1 ps (met) | 4.4 / 4.3 %, 245 uW (met) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 17 uW (met) | 0.13 us / 11.60 uA (met) | 336 ns (met) | 10, 12 / 2.20, 2.09 MHz / 1.31, 1.36 dB (met) |
| ff_wcs | 0.279 / 2.41 GHz, 62 % (met) | 167 / 5 / 3.4 ps (met) | 1.4 / 7.0 %, 216 uW (missed cp_q10) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 21 uW (met) | 0.11 us / 8.45 uA (met) | 214 ns (met) | 4, 5 / 2.02, 1.94 MHz / 1.08, 1.11 dB (met) |
| sf | 0.327 / 1.91 GHz, 33 % (met) | 182 / 5 / 4.9 ps (met) | 1.7 / 5.2 %, 220 uW (missed cp_q10) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 19 uW (met) | 0.11 us / 10.16 uA (met) | 289 ns (met) | 6, 7 / 2.06, 2.18 MHz / 1.20, 1.16 dB (met) |
| fs | 0.306 / 1.92 GHz, 44 % (met) | 203 / 5 / 4.1 ps (met) | 1.4 / 6.5 %, 221 uW (missed cp_q10) | 10.000, 19.000, 20.000 / 1, 1 / 0 / 2 (met) | 0.500 / 0 / 19 uW (met) | 0.13 us / 9.28 uA (met) | 250 ns (met) | 4, 7 / 1.89, 2.12 MHz / 1.27, 1.18 dB (met) |

Bench blocks in more detail. The trim code is the code whose f3 lies nearest 2 MHz.

| Crossing | Band N = 10, 19 | Preset f3 N = 10, 19 (MHz) | Trim code N = 10, 19 | f3 after trim N = 10, 19 (MHz) | Peaking N = 10, 19 (dB) | Self-test error N = 10, 19 (%) | Lock (us) | Verdict |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 2, 6 | 2.14, 2.02 | 6, 6 | 2.14, 2.02 | 1.04, 1.08 | 6.7, 1.0 | 13.5 | met |
| ff_hot_low | 0, 3 | 2.63, 1.74 | 4, 7 | 1.97, 1.95 | 1.41, 1.43 | 3.0, 2.1 | 14.9 | met |
| ss_bcs | 1, 5 | 1.50, 1.25 | 10, 12 | 2.20, 2.09 | 1.31, 1.36 | 8.8, 3.2 | 14.9 | met |
| ff_wcs | 0, 3 | 2.73, 2.23 | 4, 5 | 2.02, 1.94 | 1.08, 1.11 | 0.1, 2.0 | 14.9 | met |
| sf | 0, 4 | 2.06, 1.93 | 6, 7 | 2.06, 2.18 | 1.20, 1.16 | 5.9, 2.5 | 14.9 | met |
| fs | 1, 4 | 2.54, 1.88 | 4, 7 | 1.89, 2.12 | 1.27, 1.18 | 1.4, 3.6 | 14.9 | met |

## What missed

- **pfd_reset at ss_cold_low.** The reset overlap is 260 ps against at most 250 ps, and 265 ps on the
  pfd bench of 1b42cdb (`signoff sim benches/crossings.toml pfd --corner ss_cold_low --out
  build/crossings/pfd-ss_cold_low`). Dead zone and skew are met. The likely cause is that the rppd
  delay (XRD) is at wcs while the gates of the reset loop run slow at ss, 1.14 V and -40 C. At ss_bcs
  (the same supply, 125 C and bcs) the overlap is 221 ps. Over the six crossings it spans 152 to 260
  ps, more than the 100 ps window, so shortening XRD alone would push ff_hot_low (152 ps) below 150
  ps.
- **cp_q10 at ff_hot_low, ff_wcs, sf and fs.** The charge of a 10 ns pulse misses Icp times the width
  by 5.6, 7.0, 5.2 and 6.5 % against at most 5 % (`signoff sim benches/crossings.toml cp --corner
  ff_wcs --out build/crossings/cp-ff_wcs`). The worst case is always DN at code 15, while UP stays
  within 4.3 %. The DN shortfall grows with the code (about 3 % at code 0) and with NMOS speed (ss 4.2
  to 4.3 %, sf 5.2 %, fs 6.5 %, ff up to 7.0 %). The likely cause is charge lost by the DN switches at
  the switch-over, which grows with the NMOS gate overdrive. The dump node's excursion at code 15 is
  not the cause alone, because it is largest at ss_bcs (142 mV), which meets the row. We did not run
  anything to confirm it. Bench blocks measures the pump through the PFD's short pulses and meets
  every row at the same crossings.

Nothing else missed. The smallest margins are listed below.

- At ss_bcs the 2 MHz code is 12 at N = 19, one code inside the limit of 13, and the preset code gives
  only 1.25 MHz there.
- The bias gives icp = 8.45 uA at ff_wcs (row 8 to 12 uA).
- The band overlap is least at ss_bcs, 14 % (row at least 5 %).
- The self-test error is largest at ss_bcs N = 10, 8.8 %, within 15 % but above the 8 % stretch goal.

