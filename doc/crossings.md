# Crossing runs

The signoff corners pair slow devices with heat and low supply, and fast devices with
cold and high supply. The specification's ranges also allow the crossings below, so we
ran each block's shortest bench once at each of them, outside CI. Every figure on this
page comes from schematic simulations (no layout is drawn). The cold-lock and relock
figures come from the phase-domain model, fed by the `model` bench's own schematic runs
at that crossing. They predate the walking search, and no crossing has been run since.
At the signoff corners the walking search takes cold lock 27 to 80% longer (`model`
bench, TT/SS/FF: 308/268/432 input cycles at 1.6 GHz and 228/228/264 at 3.2 GHz in the
signoff run in .ci/run on a clean clone of commit cb5f4b6, against 200/192/240 and
180/172/184 with the earlier search in that of commit 36c27ad). The crossings' cold-lock
counts below would grow alike; that is an estimate from the corners, not a run. The
relock counts moved by at most 4 cycles at those corners.

| crossing | process | temperature | supply | rscale, cscale | options of `signoff sim` |
|---|---|---|---|---|---|
| slow and cold | ss | −40 °C | 0.665 V | 1.15 | `--corner ss --at temp=-40` |
| fast and hot at low supply | ff | 125 °C | 0.665 V | 0.85 | `--corner ff --at temp=125 --at vdd=0.665` |
| fast devices, slow passives | ff | −40 °C | 0.735 V | 1.15 | `--corner ff --at cscale=1.15 --at rscale=1.15` |
| slow devices, fast passives | ss | 125 °C | 0.665 V | 0.85 | `--corner ss --at cscale=0.85 --at rscale=0.85` |

Each run is `signoff sim signoff/qdll.toml BENCH OPTIONS -j 1` on the working tree
from commit 918122f to c12bb74. The `line` bench holds no divider, and every `blocks`,
`model` and `div4` run had the static divider of the next section in place. The `blocks`
bench then measured rep against inv_fb and the divider, and has since been dropped. The
detector runs were already part of the `model` bench. The `div4` runs give the
temperature and supply as `--at` too (for example `--corner ss --at temp=-40 --at
vdd=0.665`), because the row `div4_ratio_crossings` would otherwise add its own sweep.

## Divider

The divider is two static master-slave flops (`msff_s1`) in a Johnson ring, clocked by
the complement of ck0 through one inv_s4, which stays the only load that div4 puts on
ck0. Both latches of each flop have clocked feedback, so no node floats while the
clock rests. The TSPC flops that it replaces left their dynamic nodes floating for a
whole half cycle, and at 1.6 GHz, FF, 125 °C and 0.665 V the slvt devices leaked them
away within the 312 ps. A copy of the `div4` bench with the TSPC divider gave a ratio
of 3 there, which fails the row `div4_ratio_crossings`.

The `div4` bench drives four copies of the divider at each rate from the clock source
through 50 Ω and `inbuf`, with stand-ins for line A, rep and clkdet on ck0. Each copy
starts from one of the four states of the Johnson pair and drives the kit buffer
BUFx2_ASAP7_75t_R that the controller's clock input sees. The post script counts the
falling ck0 edges in each ck_ctl period, so the ratio is an integer.

| figure | TSPC divider | static divider |
|---|---|---|
| ratio at 1.6 GHz, FF, 125 °C, 0.665 V | 3 | 4 |
| ratio at every corner and every `at` point | not run | 4 |
| ck0 fall to ck_ctl rise | 16 ps (TT) | 14 to 23 ps |
| power at 3.2 GHz, TT, from the divider's own supply | 4.07 µW | 3.81 µW |

The power figure leaves out the input charge of the clock inverter, which inbuf supplies
(about 0.8 µW at 3.2 GHz). Both dividers are well inside the 15 µW budgeted for div4. The static
divider also divides by 4 when the supply ramps up from zero with no initial state
given (a copy of the deck with a 100 ps supply ramp and no `.ic`), at SS, −40 °C,
0.665 V and at FF, 125 °C, 0.665 V.

## Results

| crossing | bench | figures | works | rows |
|---|---|---|---|---|
| slow and cold | line | Dmin 32.4 ps, coarse step 10.8 ps, spare steps 4.22 low and 11.6 high, largest fine step 1.25 LSB, rise minus fall −0.76 ps | yes | range_low, range_high met |
| slow and cold | blocks | rep minus inv_fb −1.14 ps, div4 ratio 4 at 1.6 and 3.2 GHz | yes | none of its own |
| slow and cold | model | detector offset 0.39 ps, window 0.03 ps, time constant 3.3 ps, cold lock 168 and 208 cycles, relock 48 and 56 cycles, periodic sign agrees | yes | cold_lock, relock and periodic_detector met, random_jitter not printed |
| slow and cold | div4 | ratio 4 at 1.6 and 3.2 GHz, ck_ctl 19.5 ps after ck0 falls, 2.99 µW at 3.2 GHz | yes | div4_ratio, div4_ratio_crossings met |
| fast and hot at low supply | line | Dmin 32.0 ps, coarse step 8.58 ps, spare steps 5.38 low and 8.53 high, largest fine step 1.11 LSB, rise minus fall −1.69 ps | yes | range_low, range_high met |
| fast and hot at low supply | blocks | rep minus inv_fb −0.98 ps, div4 ratio 4 at 1.6 and 3.2 GHz | yes | none of its own |
| fast and hot at low supply | model | detector offset 0.24 ps, window 0.06 ps, time constant 4.7 ps, cold lock 172 and 208 cycles, relock 44 and 56 cycles (3.2 and 1.6 GHz) | yes | cold_lock and relock met, random_jitter not printed |
| fast and hot at low supply | div4 | ratio 4, ck_ctl 17.5 ps after ck0 falls, 4.74 µW | yes | div4_ratio, div4_ratio_crossings met |
| fast devices, slow passives | line | Dmin 25.5 ps, coarse step 7.55 ps, spare steps 6.98 low and 5.69 high, largest fine step 1.21 LSB, rise minus fall −0.71 ps | yes | range_low, range_high met |
| fast devices, slow passives | blocks | rep minus inv_fb −0.75 ps, div4 ratio 4 | yes | none of its own |
| fast devices, slow passives | model | detector offset 0.27 ps, window 0.06 ps, time constant 2.6 ps, cold lock 192 and 220 cycles, relock 48 and 68 cycles | yes | cold_lock and relock met, random_jitter not printed |
| fast devices, slow passives | div4 | ratio 4, ck_ctl 14.6 ps after ck0 falls, 4.77 µW | yes | div4_ratio, div4_ratio_crossings met |
| slow devices, fast passives | line | Dmin 38.8 ps, coarse step 11.4 ps, spare steps 3.47 low and 12.7 high, largest fine step 1.15 LSB, rise minus fall −1.30 ps | yes | range_low, range_high met |
| slow devices, fast passives | blocks | rep minus inv_fb −1.40 ps, div4 ratio 4 | yes | none of its own |
| slow devices, fast passives | model | detector offset 0.36 ps, window 0.06 ps, time constant 5.4 ps, cold lock 180 and 208 cycles, relock 36 and 48 cycles | yes | cold_lock and relock met, random_jitter not printed |
| slow devices, fast passives | div4 | ratio 4, ck_ctl 22.2 ps after ck0 falls, 3.57 µW | yes | div4_ratio, div4_ratio_crossings met |

The line runs took 734 to 1101 CPU seconds each (most at slow and cold), the `blocks`
runs about 2.5 minutes on two cores, the `model` runs 543 to 666 CPU seconds where they
finished, and each `div4` run about 90 CPU seconds.

## What these runs leave open

- The `model` bench first did not finish at slow and cold. Its fine line run stalled at
  its first time steps under KLU, where the same deck with the default solver finished in
  about 2 CPU minutes. The bench's line runs now start on the default solver, and the
  slow and cold row above comes from a run of that bench (`signoff sim signoff/qdll.toml model --corner
  ss --at temp=-40 --at vdd=0.665 -j 1`, 606 CPU seconds).
- The `line` bench prints no `glitches` figure, because the code walk through every
  coarse boundary is the sweep `make line-walk`. It was not run at any crossing.
- The `model` bench prints no `random_jitter_ps` yet, so that row is not measured at any
  crossing.
- rep stays 0.75 to 1.4 ps faster than inv_fb at every crossing, by design. The
  combined lock-point figure (`pd_offset_ck_ps`) stays within 0.4 ps.
