# qdll datasheet

qdll delays a 1.6 to 3.2 GHz input clock by a quarter of its period, for the receive
sampling clock of a source-synchronous interface. It is built on the ASAP7 predictive
7 nm PDK for 0.7 V ±5% and −40 to 125 °C. A digital DLL holds the delay against supply
and temperature, and keeps its codes through standby, so a wake-up costs a short
correction instead of a new search.

Nothing is drawn, so every figure here comes from schematic simulations, from the
phase-domain model fed by them, or from the controller's RTL and its routed netlist.
Each table and plot names the run it comes from and which of these it is. The generated
parts are written by `make results` from a finished `signoff run`.

## Design

```
 ck_in ─[inbuf]─ ck0 ─┬─[line A]─ ck90 ─┬─[line B]─ ck180 ─[inv_fb]─ ckfb ──D─┐
                      │                 └─[outbuf]─ ck_out (20 fF)          [pd]─ lead
                      ├─[rep]─ ckr ────────────────────────────────────── CLK─┘   │
                      ├─[div4]─ ck_ctl ──────────────────────────────[ctrl]◄─────┘
                      └─[clkdet]─ ck_alive ─────────────────────────────►│
                                        sel_e, sel_o, wsel, en ─► line A, line B
```

Two identical lines run in series, on the same codes unless the offset mode splits them,
and `inv_fb` closes them to half a period. The loop settles where ck180 falls as ck0 rises again, so 2·D equals ck0's low
time and each line gives T/4. The detector is clocked by ckr, taken from ck0 through
`rep`, which stands in for `inv_fb`'s delay on the clock side. Line B drives `dummy`,
a copy of a line's input and of outbuf's input, so both lines see the same load.

The detector reads "too short" whenever 2·D mod T < T/2, so it is periodic in the line
delay. The search therefore starts from the shortest code and probes upward, and no
probe passes 2·D = T at any rate in the range (Digital Delay Lock Techniques,
Sect. 6.6.1 and 6.6.4). `clkdet` holds `ck_alive` high while ck0 toggles. When the
input clock stops, `ck_alive` falls within 20 ns, `lock` drops, and the controller
wakes again when the clock returns.

### Blocks

Every analog block is built of transistors from leaf cells drawn in xschem, on slvt
devices except the lvt pull-up and the sram-device leaker of `clkdet`. Each local net carries
0.15 fF of wire, and the ideal resistors and capacitors spread ±15% over the corners.

| block | instances in `core` | topology |
|---|---|---|
| inbuf | Xinbuf | four inverters of 4, 8 and 16 fins, the last one two 16-fin inverters in parallel |
| line | Xline_a, Xline_b | two NAND distributed-mux chains of 12 taps each (chain E even taps, chain O odd taps), four 6-fin NAND2 gates a stage with 0.90 fF on two of their nodes, NAND3 entry gates with the clock on the input nearest the output, an 8-slice tri-state interpolator between taps c and c + 1, a 16-fin restorer, and a 1-fin inverter on `en` into two 1-fin master-slave flops, clocked on the falling edges of the line's input, that drive the entry gates through a 16-fin inverter |
| dummy | Xdummy on ck180 | a line's 24 entry gates (two of them open into their chain gates), its enable flops' clock inverter and flops, and outbuf's two inverters |
| outbuf | Xout | 4-fin inverter into a 16-fin inverter, driving 20 fF |
| inv_fb | Xfb, and Xfb_copy on ck90 | one inverter with 5 p and 4 n fins |
| rep | Xrep | always-on transmission gate of 2 fins with a 1-fin inverter as its load, about 1 ps faster than inv_fb |
| pd | Xpd, and Xpd_copy behind Xfb_copy | three-RS-latch flop (Digital Delay Lock Techniques, Sect. 6.4, Fig. 6.6), with A2 a NAND3 that has one input held high and a balancing NAND2 on the data input |
| div4 | Xdiv | inverter on ck0, two static master-slave flops in a Johnson ring, output inverter |
| clkdet | Xdet | seven-inverter edge pulse into a two-device pull-up on a 15 fF hold node, a leaker of sixteen series devices, a Schmitt inverter and an output inverter |
| ctrl | `qdll_ctrl` | SystemVerilog controller on the kit's standard cells, clocked by ck_ctl |

The copies of `inv_fb` and `pd` on ck90 give line A the load that line B sees. In the
transistor loop the controller runs in ngspice through d_cosim and Verilator, and each of
its outputs reaches the lines through a kit buffer (BUFx2_ASAP7_75t_R).

### Delay line

The interpolator mixes tap c and tap c + 1 with weight f/8 on the later tap, so the code
is k = 8c + f, from 0 to 184. Chain E holds the even taps and chain O the odd ones, and
slice i takes chain O when `wsel[i]` is set. A chain moves only while the interpolator
weight rests wholly on the other chain, and the step that puts weight on the new tap
waits one controller cycle until the moved chain has flushed. The output therefore never
sees a moving chain, and a reversal at a boundary never moves one. SEARCH reaches each
probe the same way, one coarse step an edge. Only the start of a search from a running
loop places both lines at code 0 in one edge, with chains under weight.

<!-- plot line_tuning: generated by doc/plots.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
![Line delay against code](img/line_tuning.png)

Line A's falling-edge delay against code at TT, SS and FF, with T/4 at 3.2 and 1.6 GHz dashed. Schematic, from the `line` bench's tables (`spec/line/CORNER/line_delays.csv`) in signoff run in .ci/run on a clean clone of commit cb5f4b6.
<!-- plot line_tuning end -->

### Standby

In STANDBY the controller holds both lines' codes and drives `en` low, and every entry
gate closes. `en` leaves the controller after ck_ctl, which div4 takes from ck0, so it
reaches the lines at a phase of ck0 that moves with the rate and the corner. Each line
therefore takes `en` through two flops clocked on the falling edges of its own
input, so the entry gates see `en` change only early in the input's low phase, and a
line stops and starts on whole pulses. The first flop has a whole input cycle to
resolve an `en` edge that meets its clock.

- ck_out stops two falling edges of ck0 after `en` falls at the lines, and toggles again
  two falling edges after `en` rises.
- Line B's flops are clocked by ck90, which rests low in standby, so line B starts two
  of line A's pulses after line A. WAKE's first correction takes `lead` about ten input
  cycles after `en` rises.
- A latch that is transparent while the input is low is not enough, because an `en`
  edge that arrives within the latch's delay before the input rises still reaches the
  entry gates in the high phase.

The `glitch` bench holds the core at the corner's 3.2 GHz lock code and drives `en`
through a kit buffer, falling and rising three cycles later, at eight phases of one ck0
cycle. A pulse of ck_out narrower than 0.4·T, or an excursion that leaves a rail zone
(20% or 80% of vdd) and comes back short of the other, counts as a glitch, and the row
`standby_glitches` allows none.

<!-- datasheet standby: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `glitch` bench (core at the 3.2 GHz lock code, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Code held (3.2 GHz) | 45 | 27 | 65 |
| Standby entries and wakes | 16 | 16 | 16 |
| **Glitches on ck_out** | 0 | 0 | 0 |
| Narrowest high pulse of ck_out (ps) | 154.7 | 153.0 | 155.8 |
| Last ck_out rise after en falls at the lines, at most (cycles) | 1.72 | 1.76 | 1.69 |
| First ck_out rise after en rises at the lines, at most (cycles) | 2.72 | 2.76 | 2.69 |
<!-- datasheet standby end -->

<!-- datasheet line: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `line` bench (line A in place, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Dmin, code 0 (ps) | 26.35 | 34.12 | 21.64 |
| Dmax, code 184 (ps) | 235.12 | 325.41 | 179.33 |
| Coarse step (ps) | 9.08 | 12.66 | 6.86 |
| Spare coarse steps below T/4 at 3.2 GHz | 5.70 | 3.48 | 8.24 |
| Spare coarse steps above T/4 at 1.6 GHz | 8.70 | 13.36 | 3.38 |
| Largest fine step (LSB) | 1.33 | 1.35 | 1.30 |
| Largest fine step (ps) | 1.54 | 2.15 | 1.14 |
| Smallest fine step (LSB) | 0.57 | 0.56 | 0.58 |
| Rise minus fall delay at the 3.2 GHz code (ps) | +1.26 | +1.22 | +0.99 |
| Boundaries walked | 4 | 4 | 4 |
| Glitches in the walk | 0 | 0 | 0 |
<!-- datasheet line end -->

### Controller

The controller runs at ck_in/4 from `div4`. It samples `lead` on the falling edge of
ck_ctl and takes every decision on the next rising edge, which gives the detector half an
input cycle and the first flop half a controller cycle to resolve. Its cycle counts and
register timing are given in `doc/registers.md`. Counts below are input cycles.

| state | action | length |
|---|---|---|
| STARTUP | lines enabled, codes held while the lines flush | 32 |
| SEARCH | f = 0, probes c = 0, 1, 3, 7, 11, 15 and 23 until one reads "too long", then bisects down to adjacent taps. Both lines walk to each probe one coarse step a controller cycle, with one more cycle for each chain move. Each probe settles for one controller cycle and takes a majority of three samples | 16 a probe after its walk, 364 at most |
| ACQUIRE | one bang-bang correction of k each controller cycle, until the first reversal | 4 a correction |
| TRACK | one correction every N_bw controller cycles | 4·N_bw a correction |
| STANDBY | `en` low, codes held, `lock` cleared | |
| WAKE | two flush cycles, then one correction each controller cycle for `wake_count` cycles, then TRACK | 8 + 4·wake_count |

- `lock` is set at the second reversal after ACQUIRE or WAKE begins.
- After a clock stop `lock` stays low until the controller has taken the stop on ck_ctl's
  first edge, even where `ck_alive` returns before that edge.
- `lol` is raised in TRACK after a run of corrections in one direction as long as the
  lol count. It clears `lock` and starts a search.
- With `lock` low in ACQUIRE, TRACK or WAKE, the controller searches again once k is 24
  steps from the reference code, which follows k while `lock` is set. A rate change in
  standby therefore searches again instead of walking to the 270° point.
- A probe at c = 0 that reads "too long" parks the code at 0 with `oor` and `oor_fast`
  set. A probe at c = 23 that reads "too short" parks it at 184 with `oor` set alone.

## Pins

The IP is `core` (`blocks/core.sp`) with `qdll_ctrl` (`rtl/qdll_ctrl.sv`).

| pin | direction | width | description |
|---|---|---|---|
| ck_in | in | 1 | input clock, 1.6 to 3.2 GHz |
| ck_out | out | 1 | ck_in delayed by T/4 plus the insertion delay, into 20 fF |
| ck_ctl | out | 1 | ck_in/4, the clock of the register port |
| rst_n | in | 1 | asynchronous reset, released through a two-flop synchroniser |
| standby | in | 1 | gates the lines and holds the codes, through a two-flop synchroniser |
| reg_we | in | 1 | register write enable, taken on the rising edge of ck_ctl |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data, registered |
| lock | out | 1 | loop locked |
| lol | out | 1 | loss of lock in TRACK |
| oor | out | 1 | input rate out of the lines' range |
| oor_fast | out | 1 | with `oor` set, the input is too fast for code 0 |
| vdd, vss | supply | | 0.7 V ±5% |

The insertion delay is the delay from ck_in to ck_out less T/4, through inbuf and outbuf.
The loop holds ck90 at T/4 after ck0 and does not hold the insertion delay, which moves
with process, supply and temperature, so the data path needs a matching delay, such as
copies of inbuf and outbuf. The table gives it at 1.6 GHz, where the `ripple` bench holds
line A at the code nearest T/4.

<!-- datasheet insertion: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `ripple` bench (line A at the code nearest T/4 at 1.6 GHz, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Code held (1.6 GHz) | 114 | 77 | 157 |
| Path delay ck_in to ck_out, rising (ps) | 195.7 | 212.0 | 187.8 |
| Path delay ck_in to ck_out, falling (ps) | 194.3 | 208.4 | 187.3 |
| **Insertion delay, rising (ps)** | 39.5 | 55.8 | 31.6 |
| **Insertion delay, falling (ps)** | 38.0 | 52.1 | 31.0 |
<!-- datasheet insertion end -->

Inside the IP, `ctrl` drives `sel_e[11:0]`, `sel_o[11:0]` and `wsel[7:0]` of line A,
`sel_e_b[11:0]`, `sel_o_b[11:0]` and `wsel_b[7:0]` of line B, and the common `en`. Both
sets are equal while the applied offset is 0. It reads `lead`, ck_ctl and `ck_alive` from
the core.

## Registers

Registers are written on the rising edge of ck_ctl while `reg_we` is asserted, and read
data is valid one ck_ctl cycle after `reg_addr` is set. Writes are ignored for two ck_ctl
cycles after `rst_n` rises. The table follows `rtl/qdll_ctrl.sv`, and `doc/registers.md`
agrees with it.

| address | name | access | bits | reset | notes |
|---|---|---|---|---|---|
| 0x0 | N_bw | R/W | [3:0] | 4 | clamped to 2 to 15 |
| 0x1 | wake_count | R/W | [7:0] | 32 | corrections after a wake |
| 0x2 | lol count | R/W | [3:0] | 8 | corrections in one direction that raise `lol`, clamped to 2 to 15 |
| 0x3 | preset code | R/W | [7:0] | 0 | clamped to 184 |
| 0x4 | command | W | [0] LOAD, [1] SEARCH | | LOAD acts only while `en` is low, and the next wake starts from the preset code. SEARCH starts a new search, except in STANDBY and STARTUP. Reads 0. |
| 0x5 | OFFSET | R/W | [7:0] | 0 | offset mode |
| 0x6 | APPLIED | R | [7:0] | 0 | offset mode |
| 0x8 | code k | R | [7:0] | 0 | |
| 0x9 | chain E tap | R | [7:0] | 0 | even, 0 to 22 |
| 0xA | chain O tap | R | [7:0] | 1 | odd, 1 to 23 |
| 0xB | status | R | [7] offset_pending, [6] oor_fast, [5:3] state, [2] oor, [1] lol, [0] lock | 0 | state 0 STARTUP, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 STANDBY, 5 WAKE |
| 0xC | wsel | R | [7:0] | 0 | slice i on chain O when bit i is set |
| 0xD | CODE_A | R | [7:0] | 0 | offset mode |
| 0xE | CODE_B | R | [7:0] | 0 | offset mode |

Other addresses read 0. The code, the chain taps and `wsel` (0x8 to 0xA and 0xC) are
line A's, and the code is k, the mean of the two lines' codes.

## Offset mode

The loop holds only the sum of the two lines' delays. Line A can therefore take the code
k + δ and line B k − δ, where δ is the applied offset. The sum stays where the loop holds
it, and ck90, with ck_out behind it, moves by about δ fine steps. The receive path uses
this for eye training and per-lane deskew, with no extra line and without losing lock.
With δ = 0 both lines take the same codes and the controller behaves exactly as it does
without the offset mode.

| address | name | access | bits | reset | notes |
|---|---|---|---|---|---|
| 0x5 | OFFSET | R/W | [7:0] | 0 | target offset in two's complement, clamped to −31 to +31 on write, and read back clamped |
| 0x6 | APPLIED | R | [7:0] | 0 | applied offset δ, two's complement |
| 0xD | CODE_A | R | [7:0] | 0 | line A's code, k + δ |
| 0xE | CODE_B | R | [7:0] | 0 | line B's code, k − δ |
| 0xB | status | R | [7] offset_pending | 0 | set while OFFSET and APPLIED differ |

### The walk

A write to OFFSET does not move the lines at once. The applied offset walks toward it.

- It takes one fine step a controller cycle, in TRACK only.
- It skips every cycle on which TRACK corrects, whether a decision or the deferred step of
  a correction, so ck90 never moves by more than one fine step at an edge.
- A step raises line A's code by one and lowers line B's by one at the same edge, or the
  reverse, so the sum does not move.
- Each line keeps its own lazy chain rule. Where either line's step needs a chain move,
  that chain shifts first while it carries no weight, and the step follows on the next
  walk cycle.

A walk from −31 to +31 takes up to 126 controller cycles with these waits (N_bw = 4, the
model's controller on the committed line tables, which the `logic` bench holds equal to
the RTL cycle for cycle). A correction against the walk next to a coarse boundary can
shift back a chain that the walk has just moved, and the walk then waits for it again.
The host can poll `offset_pending` or APPLIED to see it end. A write during a walk gives
it a new target.

STANDBY holds the applied offset, and WAKE and ACQUIRE keep it without walking. Every
search runs with δ = 0: on entry the applied offset is set to 0 and both lines are placed
at the probe. OFFSET keeps its value, so the applied offset walks back to it once the loop
is in TRACK again. Reset clears both.

### Code ends

Every bound is on each line's own code, 0 to 184, never on k alone.

- The walk stops where a step would take k + δ or k − δ outside that range, and
  `offset_pending` stays set.
- A preset load sets k to the preset code and clips the applied offset to
  min(preset, 184 − preset), keeping its sign.
- The lock takes precedence. Where a correction would take either code past an end, the
  applied offset first gives way by one step toward 0, and the correction follows on a
  later cycle. `oor` is raised only with k itself at an end, which needs δ = 0.
- `lock`, `lol`, the rearm rule and `oor` use k alone.

### Range and linearity

The offset range is the largest δ at which both lines keep one coarse step spare at both
ends of the line, at the 1.6 and at the 3.2 GHz lock code. The `line` bench takes it from
its coarse table of falling delays, on the same measure as the spare steps of the range
rows, with a fine step taken as an eighth of its coarse step. The row `offset_range`
requires 16 steps at 50% duty. An input duty cycle d moves each line's lock delay to
(1 − d)·T/2, so the bench also prints the range at 45% and 55% duty. It can fall below 16
there, since ±16 steps hold only from about 49% to 54% duty with the line's tables (the
design review, finding 26). Past the range a line keeps less than a coarse step spare for
drift, and the walk itself stops only at a code end, with `offset_pending` set. A range
of 0 means that a lock code keeps less than one coarse step spare even at δ = 0, and the
bench says which.

The `loop` bench runs the whole core statically at the 3.2 GHz lock code with the lines
split by δ = ±8 and ±16, and takes ck90's shift against δ = 0 as the mean of its rising
and falling edges. The gain is the slope of the straight line through the shifts at
δ = ±16, and is the shift of ck90 that one OFFSET step gives. The row `offset_linearity`
holds every shift within one fine step of that line. The bench also prints the change of
the sum, ck0 to ck180, which the closed loop corrects as it would a drift.

<!-- datasheet offset: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `line` bench (line A in place, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| **Offset range at 50% duty, both lock codes (fine steps)** | 37 | 19 | 19 |
| At the 3.2 GHz lock code alone | 37 | 19 | 57 |
| At the 1.6 GHz lock code alone | 61 | 69 | 19 |
| Offset range at 45% duty, both lock codes | 44 | 24 | 0 |
| Offset range at 55% duty, both lock codes | 30 | 14 | 37 |

Figures of the `loop` bench (whole core with the lines split, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Lock code k of the split runs | 45 | 27 | 65 |
| ck90's shift at δ = -16 (ps) | -18.22 | -25.42 | -13.76 |
| ck90's shift at δ = -8 (ps) | -9.00 | -12.86 | -6.76 |
| ck90's shift at δ = +8 (ps) | +9.22 | +12.57 | +7.00 |
| ck90's shift at δ = +16 (ps) | +18.23 | +25.43 | +13.76 |
| Gain, slope through δ = ±16 (ps a step) | 1.139 | 1.589 | 0.860 |
| **Largest deviation from that line (fine steps)** | 0.30 | 0.14 | 0.37 |
| Change of ck0 to ck180 at δ = -16 (ps) | +0.00 | +0.00 | -0.01 |
| Change of ck0 to ck180 at δ = -8 (ps) | +0.21 | -0.29 | +0.23 |
| Change of ck0 to ck180 at δ = +8 (ps) | +0.22 | -0.29 | +0.23 |
| Change of ck0 to ck180 at δ = +16 (ps) | +0.00 | +0.00 | +0.00 |
<!-- datasheet offset end -->

<!-- plot loop_offset: generated by doc/plots.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
![Shift of ck90 against the offset](img/loop_offset.png)

Shift of ck90 against the applied offset at the 3.2 GHz lock code, TT, SS and FF, from static runs of the whole core with line A at k + δ and line B at k − δ (schematic). Each dashed line runs through its corner's shifts at δ = ±16, and its slope is the gain figure. From the `loop` bench in signoff run in .ci/run on a clean clone of commit cb5f4b6.
<!-- plot loop_offset end -->

## Performance

### Specification rows

<!-- datasheet spec: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Every row of the configuration, from signoff run in .ci/run on a clean clone of commit cb5f4b6. The margin is the worst figure's distance inside its limit, and the status is signoff's own.

| Row | Limit | Worst | At | Margin | TT | SS | FF | From | Status |
|---|---|---|---|---|---|---|---|---|---|
| range_low | ≥ 1 coarse steps | 3.476 | ss | +2.48 | 5.703 | 3.476 | 8.236 | schematic | met on the schematic |
| range_high | ≥ 1 coarse steps | 3.375 | ff | +2.38 | 8.697 | 13.359 | 3.375 | schematic | met on the schematic |
| glitch | ≤ 0 edges | 0 | tt | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| supply_jitter | ≤ 6 ps | 3.6995 | ss | +2.3 | 2.9341 | 3.6995 | 2.2941 | schematic | met on the schematic |
| lock_tt | ≥ 1 | 1 | tt | 0 | 1 |  |  | schematic | met on the schematic |
| lock_corners | ≥ 1 | 1 | tt | 0 | 1 | 1 | 1 | schematic | met on the schematic |
| quarter_error | ≤ 5 ps | 1.985 | tt | +3.01 | 1.985 | 1.923 | 1.693 | schematic | met on the schematic |
| quarter_error_stretch | ≤ 3 ps | 1.985 | tt | +1.01 | 1.985 | 1.923 | 1.693 | schematic | met on the schematic (stretch) |
| dither | ≤ 8 ps | 4.273 | ss | +3.73 | 2.61 | 4.273 | 2.456 | schematic | met on the schematic |
| model_agreement | ≤ 20 % | 12.89 | tt | +7.11 | 12.89 | 9.23 | 11.46 | model against the schematic loop | met on the schematic |
| cold_lock_1g6 | ≤ 512 cycles | 432 | ff | +80 | 308 | 268 | 432 | model, fed by the bench's schematic runs | met on the schematic |
| cold_lock_3g2 | ≤ 512 cycles | 264 | ff | +248 | 228 | 228 | 264 | model, fed by the bench's schematic runs | met on the schematic |
| relock_1g6 | ≤ 128 cycles | 64 | ff | +64 | 56 | 48 | 64 | model, fed by the bench's schematic runs | met on the schematic |
| relock_3g2 | ≤ 128 cycles | 56 | ff | +72 | 40 | 40 | 56 | model, fed by the bench's schematic runs | met on the schematic |
| random_jitter | ≤ 0.5 ps rms | 0.382086 | ss | +0.118 | 0.28368 | 0.382086 | 0.181199 | estimate from schematic .noise and charge kicks | met on the schematic |
| power | ≤ 0.8 mW | 0.7117 | tt | +0.0883 | 0.7117 |  |  | schematic, controller laid out with estimated parasitics | met on the schematic |
| standby_power | ≤ 0.1 mW | not measured |  |  |  |  |  |  | not measured; open: not built: the power bench measures the locked loop at 3.2 GHz alone, with no run in STANDBY |
| logic_cases | ≥ 8 | 94 | tt | +86 | 94 |  |  | RTL in Icarus around the model | met |
| logic_failures | ≤ 0 | 0 | tt | 0 | 0 |  |  | RTL in Icarus around the model | met |
| logic_reset | ≤ 0 | 0 | tt | 0 | 0 |  |  | RTL in Icarus around the model | met |
| flow_violations | ≤ 0 | 0 | tt | 0 | 0 |  |  | routed controller, OpenROAD flow | met |
| flow_slack_slow | ≥ 0 ps | 10.11 | tt | +10.1 | 10.11 |  |  | routed controller, OpenROAD flow | met |
| flow_slack_fast | ≥ 0 ps | 22.47 | tt | +22.5 | 22.47 |  |  | routed controller, OpenROAD flow | met |
| cold_lock_duty | ≤ 512 cycles | 456 | tt | +56 | 456 | 292 | 456 | schematic | met on the schematic |
| detector_duty | ≥ 1 | 1 | tt | 0 | 1 | 1 | 1 | schematic | met on the schematic |
| offset_range | ≥ 16 fine steps | 19 | ss | +3 | 37 | 19 | 19 | schematic | met on the schematic |
| offset_linearity | ≤ 1 fine steps | 0.3717 | ff | +0.628 | 0.3001 | 0.142 | 0.3717 | schematic | met on the schematic |
| range_0g8 | ≥ 1 coarse steps | not measured |  |  |  |  |  |  | not measured; open: not built: the lines are sized for 1.6 to 3.2 GHz, and the line bench has no 0.8 GHz quarter period to reach |
| cold_lock_low_band | ≤ 512 cycles | not measured |  |  |  |  |  |  | not measured; open: not built: the controller's search and the model bench cover 1.6 to 3.2 GHz alone |
| relock_0g8 | ≤ 128 cycles | not measured |  |  |  |  |  |  | not measured; open: not built: the model bench's relock runs are at 1.6 and 3.2 GHz alone |
| quadrant_check | ≥ 1 | not measured |  |  |  |  |  |  | not measured; open: not built: the design has no quadrant sampler |
| supply_jitter_0g8 | ≤ 12 ps | not measured |  |  |  |  |  |  | not measured; open: not built: the ripple bench runs at 1.6 GHz alone |
| random_jitter_0g8 | ≤ 1 ps rms | not measured |  |  |  |  |  |  | not measured; open: not built: the model bench estimates random jitter between the 3.2 and 1.6 GHz lock codes alone |
| periodic_detector | ≥ 1 | 1 | tt | 0 | 1 | 1 | 1 | schematic core against the model | met on the schematic |
| detector_mtbf | ≥ 10 log10 years | 11.7626 | ss | +1.76 | 20.5921 | 11.7626 | 34.5946 | estimate from schematic runs | met on the schematic |
| random_jitter_range | ≤ 0.5 ps rms | 0.382086 | ss | +0.118 | 0.28368 | 0.382086 | 0.1812 | estimate from schematic .noise and charge kicks | met on the schematic |
| lead_window_d_lead | ≥ 0 ps | 2.79994 | ff | +2.8 | 7.92181 | 2.83113 | 2.79994 | schematic | met on the schematic |
| cold_lock_1g6_tt | ≤ 512 cycles | 308 | tt | +204 | 308 |  |  | model, fed by the bench's schematic runs | met on the schematic |
| standby_glitches | ≤ 0 pulses | 0 | tt | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| search_glitches | ≤ 0 pulses | 0 | tt | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| clkdet_detects | = 1 | 1 | tt | 0 | 1 | 1 | 1 | schematic | met on the schematic |
| clkdet_detects_crossings | = 1 | 1 | tt temp=-40 vdd=0.665 | 0 | 1 | 1 | 1 | schematic | met on the schematic |
| clkdet_fall_ns | ≤ 20 ns | 6.93784 | ss | +13.1 | 4.00637 | 6.93784 | 2.31615 | schematic | met on the schematic |
| clkdet_fall_ns_crossings | ≤ 20 ns | 6.93784 | ss temp=125 vdd=0.665 | +13.1 | 3.35618 to 4.76692 | 4.8437 to 6.93784 | 2.31615 to 3.29118 | schematic | met on the schematic |
| clkdet_alive_min | ≥ 0.8 of vdd | 0.999744 | ss | +0.2 | 0.99988 | 0.999744 | 0.999786 | schematic | met on the schematic |
| clkdet_return_cycles | ≤ 8 input cycles | 3 | tt | +5 | 3 | 3 | 3 | schematic | met on the schematic |
| div4_ratio | = 4 input cycles | 4 | tt | 0 | 4 | 4 | 4 | schematic | met on the schematic |
| div4_ratio_crossings | = 4 input cycles | 4 | tt temp=-40 vdd=0.665 | 0 | 4 | 4 | 4 | schematic | met on the schematic |
| lead_window_d_fall | ≥ 0 ps | 1.31357 | ss | +1.31 | 12.2725 | 1.31357 | 2.67953 | schematic | met on the schematic |
| lead_window_d_fall_crossings | ≥ 0 ps | 1.31357 | ss temp=125 vdd=0.665 | +1.31 | 7.99834 to 13.93 | 1.31357 to 13.7442 | 2.67953 to 10.342 | schematic | met on the schematic |
| lead_resolution | ≥ 0 ps | 17.03 | tt | +17 | 17.03 |  |  | routed controller, OpenROAD flow | met |
<!-- datasheet spec end -->

### Lock and relock

Cold lock is counted by the model from the release of reset to `lock`, at 1.6 and
3.2 GHz. A lock counts only where the final 2·D lies within one coarse step of T/2, so a
lock at 270° would count as a failure. Relock is the worst of eight standby entries
spread over the limit cycle, with the line locked at the corner's temperature and woken
40 °C toward the middle of the range, and the same back again.

The transistor loop starts at 3.2 GHz from a preset 6 fine steps below its lock code,
with `wake_count` 10 and N_bw 2 written through the register port. It wakes through
WAKE into TRACK and ends after three TRACK corrections, one whole period of TRACK's
limit cycle. The model runs from the same
start on the same bench's static runs, and the row `model_agreement` compares the two.

<!-- datasheet lock: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `model` bench (the model fed by the bench's schematic runs) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Cold lock at 1.6 GHz (input cycles) | 308 | 268 | 432 |
| Cold lock at 3.2 GHz (input cycles) | 228 | 228 | 264 |
| Relock after 40 °C at 1.6 GHz (input cycles) | 56 | 48 | 64 |
| Relock after 40 °C at 3.2 GHz (input cycles) | 40 | 40 | 56 |
| Lock code drift over 40 °C at 1.6 GHz (fine steps) | -5.5 | +4.1 | -7.5 |
| Lock code drift over 40 °C at 3.2 GHz (fine steps) | -2.2 | +1.4 | -4.3 |
| Limit cycle at 3.2 GHz, p-p (ps) | 1.17 | 2.14 | 1.02 |
| Limit cycle period at 3.2 GHz (input cycles) | 32 | 32 | 32 |

Figures of the `loop` bench (transistor loop, schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Start below the lock code (fine steps) | 5.5 | 5.5 | 6.5 |
| Phase settled after (input cycles) | 37 | 38 | 35 |
| `lock` set after (input cycles) | 53 | 53 | 59 |
| Output dither in WAKE, p-p (ps) | 2.61 | 4.27 | 2.46 |
| Output dither in TRACK, p-p (ps) | 1.24 | 2.12 | 1.18 |
| Model's settling from the same start (input cycles) | 37 | 41 | 37 |
| Model against the loop (%) | 12.89 | 9.23 | 11.46 |
<!-- datasheet lock end -->

<!-- plot loop_lock: generated by doc/plots.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
![Lock transient of the transistor loop and the model](img/loop_lock.png)

Phase error at the detector, cycle by cycle, from a preset 6 fine steps below lock through WAKE into TRACK at 3.2 GHz, TT, SS and FF. The dots are the transistor loop (schematic) and the line is the model's prediction from the same start, both from the `loop` bench (`spec/loop/CORNER/loop_trajectory.csv`) in signoff run in .ci/run on a clean clone of commit cb5f4b6.
<!-- plot loop_lock end -->

### Quarter-cycle error

The quarter error is measured in the locked transistor loop at 3.2 GHz, on both edges of
ck90 against the same edges of ck0. The loop holds only the sum of the two lines' falling
delays at T/2, so each seed's error from mismatch is taken against that lock condition:

- falling edge: (a_fall − b_fall)/2
- rising edge: a_rise − (a_fall + b_fall)/2

The loop does not hold line A's rising delay at all. For independent delays of spread σ,
the falling edge's error has a variance of σ²/2 and the rising edge's 3σ²/2. A threshold
offset that speeds one edge of a gate also moves its switching point and slows the other
edge, so a line's rising and falling delays correlate negatively (about −0.5 over the
seeds of the mismatch runs at TT, SS and FF, schematic), and the rising edge spreads wider
still.

The row adds each edge's |systematic error| from the loop run to 3σ of that edge's error
over the seeds, and takes the worse edge. The mismatch run draws a threshold offset of
15 mV/√nfin for every device of both lines from 16 fixed seeds, at the lock code, and σ
is the sample deviation (n − 1). The bench also prints the one-sided 95% upper bound of
each σ (chi-square, 15 degrees of freedom, 1.44σ), which gates no row. With mismatch on
one group of devices at a time (same seeds, TT, schematic, a run outside CI), the NAND
chains carried about 94% of the rising edge's variance when their gates had 4 fins.
With 6 fins the rising edge's σ at TT fell from 0.54 to 0.37 ps on the same seeds.

The lines lock where 2·D = T/2 − offset, so each line takes half of the detector's
offset and half of the distortion of ck0's high time. The falling edge's remaining error
is the limit cycle's mean distance from the exact lock point, together with anything
the static runs do not catch, and is given by difference.

<!-- datasheet quarter: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Terms in ps at 3.2 GHz. The offsets come from the `model` bench's schematic runs, and the loop's own figures from the `loop` bench (transistor loop and its mismatch run), both in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Limit-cycle mean and remainder, by difference | +0.23 | -0.62 | +0.09 |
| Detector and replica offset, half of it | -0.18 | -0.13 | -0.16 |
| ck0 duty-cycle distortion, half of it | -0.07 | -0.08 | -0.08 |
| Line A against line B, half of it | -0.29 | -0.32 | -0.24 |
| **Falling-edge systematic error** | -0.32 | -1.16 | -0.39 |
| Rise/fall skew in the loop | +1.18 | +1.44 | +0.94 |
| **Rising-edge systematic error** | +0.86 | +0.28 | +0.55 |
| 3-sigma of the falling edge's error over the seeds | 0.63 | 0.77 | 0.46 |
| Falling edge, systematic plus mismatch | 0.95 | 1.92 | 0.85 |
| 3-sigma of the rising edge's error over the seeds | 1.12 | 1.53 | 1.14 |
| Rising edge, systematic plus mismatch | 1.99 | 1.81 | 1.69 |
| **Quarter error, worse edge** | 1.99 | 1.92 | 1.69 |
| 95% upper bound of the rising edge's sigma (gates nothing) | 0.54 | 0.73 | 0.55 |
<!-- datasheet quarter end -->

### Input duty cycle

The supported input duty cycle is 45 to 55%. The lines lock to ck0's low time,
2·D_f = (1 − d)·T for a duty cycle d. Both edges of ck90 then move by (1 − 2d)·T/4, which is
half of the duty error in time: 1.56 ps for each 1% of duty error at 3.2 GHz and 3.13 ps at
1.6 GHz. A duty cycle above 50% makes the delay shorter. No trim corrects it, so the
input's own duty error adds to the quarter error.

The detector reads "too short" from 2·D_f after each falling edge of ck0 to 2·D_r after the
next rising edge, so its "too long" window is d·T wide and ends where 2·D_r reaches T. The
search probes c = 0, 1, 3, 7, 11, 15 and 23 and then bisects, which keeps every probe after
a "too short" one under that end at 40 to 60% duty. Below 45% the FF line cannot reach the
lock point at 1.6 GHz (each line must give 0.3·T at 40%, 187.5 ps, against its longest
delay of 179.3 ps), and the `lead` window in the controller's constraints holds 45 to 55%.

inbuf distorts ck0's high time too. The `model` bench measures that distortion on its
static sweeps (60 ps high pulses) and adds it to the detector offset that the model uses.

The `model` bench also locks the model at 3.2 GHz with the detector fed the input's
falling edge at 45, 50 and 55% duty, and prints line A's mean delay over the locked limit
cycle less T/4 beside (1 − 2d)·T/4. The two differ by half the detector offset and by the
limit cycle's mean distance from the lock point, which is within half a fine step.

<!-- datasheet duty: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `model` bench (static schematic sweeps of line A in place, and the model fed by them) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| ck0 high time minus the source's (ps) | +0.14 | +0.17 | +0.15 |
| Move of the quarter point (ps) | -0.07 | -0.08 | -0.08 |
| Model's locked quarter error at 45% duty (ps) | +8.00 | +6.87 | +7.28 |
| (1 - 2d)·T/4 at 45% duty (ps) | +7.81 | +7.81 | +7.81 |
| Model's locked quarter error at 50% duty (ps) | -0.00 | -0.67 | -0.02 |
| (1 - 2d)·T/4 at 50% duty (ps) | +0.00 | +0.00 | +0.00 |
| Model's locked quarter error at 55% duty (ps) | -7.59 | -8.16 | -7.92 |
| (1 - 2d)·T/4 at 55% duty (ps) | -7.81 | -7.81 | -7.81 |
| **Worst cold lock at 45 and 55% duty, 1.6 to 3.2 GHz (input cycles)** | 456 | 292 | 456 |
| Its rate (GHz) | 1.60 | 2.02 | 2.09 |
| Its duty (%) | 45 | 45 | 45 |
| Rates that park or never lock at 45% duty | 0 | 0 | 0 |
| Rates that park or never lock at 55% duty | 0 | 0 | 0 |
| Worst cold lock at 50% duty over the same rates (input cycles) | 336 | 292 | 456 |
| Transistor check at 45% duty: coarse code | 120 | 120 | 184 |
| Its rate (GHz) | 3.121 | 2.264 | 2.836 |
| 2·D_r − T there (ps) | +10.10 | +14.34 | +10.38 |
| Duty-aware model's read, T/2 window's read | too short / too long | too short / too long | too short / too long |
| Core's mean decision over ten cycles | 1.00 | 1.00 | 1.00 |
| **Core agrees with the duty-aware model** | 1 | 1 | 1 |
<!-- datasheet duty end -->

### Input-jitter transfer

The output edge is the input edge delayed by D, so the DLL passes the input's phase
through, and the loop only moves D by a fine step a correction. The detector compares a
rising input edge with the falling edge half a period earlier sent through both lines,
so it sees the change of the input phase over half a period. The `model` bench locks the
model at 3.2 GHz and modulates the input phase with a sine of 5 ps and of 20 ps. It fits
a sinusoid at the modulation frequency to the input and output phase over whole periods
of the modulation (least squares), and the transfer is the output's component over the
input's, with its phase. The same run without modulation gives the limit cycle's own
component at that frequency, listed apart. At N_bw 4 the limit cycle holds each of two
codes for 16 input cycles, which is the period of 100 MHz, so the limit cycle adds to or
takes from the 100 MHz figure with its phase, four times less at 20 ps than at 5 ps.

<!-- datasheet transfer: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `model` bench (the model fed by the bench's schematic runs) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Gain at 10 MHz, 5 ps | 1.000 | 1.000 | 1.000 |
| Gain at 10 MHz, 20 ps | 1.000 | 1.000 | 1.000 |
| Phase at 10 MHz, 5 ps (°) | -0.00 | -0.00 | -0.00 |
| Limit cycle's own component at 10 MHz (ps) | 0.000 | 0.000 | 0.000 |
| Gain at 100 MHz, 5 ps | 1.000 | 1.000 | 1.000 |
| Gain at 100 MHz, 20 ps | 1.000 | 1.000 | 1.000 |
| Phase at 100 MHz, 5 ps (°) | +0.00 | +0.00 | +0.00 |
| Limit cycle's own component at 100 MHz (ps) | 0.744 | 1.362 | 0.649 |
| Gain at 400 MHz, 5 ps | 1.000 | 1.000 | 1.000 |
| Gain at 400 MHz, 20 ps | 1.000 | 1.000 | 1.000 |
| Phase at 400 MHz, 5 ps (°) | +0.00 | +0.00 | +0.00 |
| Limit cycle's own component at 400 MHz (ps) | 0.000 | 0.000 | 0.000 |
<!-- datasheet transfer end -->

### Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate. The `model` bench kicks every kind of node on the path from
ck_in to ck_out with a small charge at the 3.2 GHz lock code, and reads the shift of the
output edge and, for a chain node, the shift at its own chain's output (ye0 or odd). A
`.noise` run gives each kind of stage's noise current with its input and output held at
its own switching threshold. The kit's model cards carry no noise parameters, so the
BSIM-CMG default thermal and flicker noise apply.

- The estimate is made at both ends of the range, at the codes either side of each lock
  code and those the model's limit cycle visits. `random_jitter_ps` is the worst of them
  over both edges.
- Each kick is a 6 ps triangular pulse, and its shift is divided by the charge that the
  run's own time points deliver (a run more than 30% off its charge fails). A node that
  switches against the one it is paired with (q and the inner y nodes against p and w)
  takes the kick of its own edge.
- At any code a chain node moves ck_out by its shift at the chain's output. Where the
  code splits the weight between the chains, the chain whose nodes give more variance is
  taken to carry the edge alone, so the figure is an upper bound there. inbuf, the mix
  node, the restorer and outbuf keep their kicked sensitivities. The measured gain from
  each chain's output to ck_out at the kicked code is printed as a check.
- The band runs from 10 kHz to half the input rate. Below the loop's corner,
  1/(2π·4·N_bw·T) with the largest N_bw of 15, the loop holds D_A + D_B, so half of line
  A's variance stays at ck90 (line B's share included). inbuf and outbuf are outside the
  loop and keep all of theirs.
- The thermal part is integrated over each node's transition and folded into the band.
  The wander that inv_fb, rep and the detector put on ck90 through the loop is not
  estimated.
- `random_jitter_range_ps` is the worst code between the ends, at the input period that
  locks it.

<!-- datasheet jitter: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `model` bench (estimate from schematic .noise and charge kicks) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Code of the worse end | 113 | 75 | 155 |
| Frequency of the worse end (GHz) | 1.6 | 1.6 | 1.6 |
| Low edge of the band (MHz) | 0.01 | 0.01 | 0.01 |
| inbuf thermal (ps rms) | 0.068 | 0.090 | 0.048 |
| inbuf flicker (ps rms) | 0.002 | 0.002 | 0.001 |
| line thermal (ps rms) | 0.269 | 0.357 | 0.171 |
| line flicker (ps rms) | 0.005 | 0.007 | 0.003 |
| outbuf thermal (ps rms) | 0.058 | 0.100 | 0.039 |
| outbuf flicker (ps rms) | 0.002 | 0.004 | 0.001 |
| Rising output edge (ps rms) | 0.284 | 0.382 | 0.181 |
| Falling output edge (ps rms) | 0.266 | 0.366 | 0.178 |
| Estimate at 3.2 GHz (ps rms) | 0.207 | 0.298 | 0.142 |
| Estimate at 1.6 GHz (ps rms) | 0.284 | 0.382 | 0.181 |
| **Estimate, worse end and edge (ps rms)** | 0.284 | 0.382 | 0.181 |
| Worst code between the ends | 113 | 73 | 145 |
| Its input frequency (GHz) | 1.61 | 1.66 | 1.71 |
| **Estimate at the worst code between the ends (ps rms)** | 0.284 | 0.382 | 0.181 |
<!-- datasheet jitter end -->

<!-- plot random_jitter: generated by doc/plots.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
![Random jitter by source](img/random_jitter.png)

Estimated random jitter at ck_out by block and noise source at the worse end of the range, TT, SS and FF, from `.noise` at the switching points and charge-kick sensitivities of schematic runs (BSIM-CMG default noise), as the `model` bench prints it in signoff run in .ci/run on a clean clone of commit cb5f4b6.
<!-- plot random_jitter end -->

### Supply jitter

The `ripple` bench holds line A at the corner's 1.6 GHz code, with inbuf before it and
outbuf into 20 fF after it, and the codes held. It runs one cycle each at vdd ± 7 mV and
then 14 mV p-p of 100 MHz ripple on vdd for 15 ns. The jitter is the peak-to-peak
time-interval error from ck_in to ck_out, with rising and falling edges judged apart. The
model's prediction scales the path's measured supply sensitivity by the ripple averaged
over the edge's flight time (Digital Delay Lock Techniques, Sect. 6.8, Eq. 6.46, 6.47,
6.52 and 6.57).

<!-- datasheet supply: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `ripple` bench (schematic) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Code held (1.6 GHz) | 114 | 77 | 157 |
| Ripple applied, p-p (mV) | 14.00 | 14.00 | 14.00 |
| Path delay ck_in to ck_out, falling (ps) | 194.3 | 208.4 | 187.3 |
| Path supply sensitivity, falling (ps/mV) | -0.196 | -0.223 | -0.165 |
| Jitter of rising edges, p-p (ps) | 2.93 | 3.70 | 2.20 |
| Jitter of falling edges, p-p (ps) | 2.73 | 3.10 | 2.29 |
| **Jitter, worse edge, p-p (ps)** | 2.93 | 3.70 | 2.29 |
| Model's prediction from the sensitivity (ps) | 2.95 | 3.71 | 2.31 |
| Simulated over predicted | 1.00 | 1.00 | 0.99 |

Figures of the `model` bench (schematic supply steps and the model's ripple formula) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Line supply sensitivity (ps/mV) | -0.165 | -0.183 | -0.135 |
| Path supply sensitivity (ps/mV) | -0.197 | -0.213 | -0.159 |
| Supply jitter predicted by the model, p-p (ps) | 2.76 | 2.98 | 2.23 |
<!-- datasheet supply end -->

### Power

The specification holds the power at 3.2 GHz at the typical corner to 0.8 mW, with the
controller and the divider included. The `power` bench runs the core in lock with each
block on its own supply branch, and adds the controller as laid out, with its clock tree
and wire parasitics after global routing. The kit
buffers that drive the codes or stand in for the controller's inputs, and the clock
source, lie outside the IP and are listed apart from the total.

<!-- datasheet power: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Power at 3.2 GHz in lock at TT, from the `power` bench in signoff run in .ci/run on a clean clone of commit cb5f4b6. The analog blocks are schematic simulations. The controller is laid out: the flow bench's configuration after clock-tree synthesis and global routing, with the wire parasitics that the flow estimates from the global route and the switching activity of a locked TRACK stretch simulated on that netlist. The clock-tree row holds the tree's buffers and dummy loads, the flops' clock pins count in the sequential row, and div4's row holds the ck_ctl net up to the tree's root, which div4 drives.

| Block | Instance | Power (µW) | Share |
|---|---|---|---|
| inbuf | Xinbuf | 32.7 | 4.6% |
| line | Xline_a | 117.8 | 16.6% |
| line | Xline_b | 117.8 | 16.5% |
| outbuf | Xout | 37.2 | 5.2% |
| dummy | Xdummy | 16.0 | 2.3% |
| inv_fb | Xfb | 2.2 | 0.3% |
| inv_fb | Xfb_copy | 2.6 | 0.4% |
| rep | Xrep | 0.4 | 0.1% |
| pd | Xpd | 4.4 | 0.6% |
| pd | Xpd_copy | 4.6 | 0.7% |
| div4 | Xdiv | 7.1 | 1.0% |
| clkdet | Xdet | 6.5 | 0.9% |
| **Analog blocks** |  | 349.3 | 49.1% |
| Controller, clock tree |  | 99.1 | 13.9% |
| Controller, sequential |  | 183.7 | 25.8% |
| Controller, combinational |  | 79.6 | 11.2% |
| **Controller, laid out** |  | 362.4 | 50.9% |
| **Total** | | **711.7** | |
| outside the IP, code buffers |  | 0.0 | not in the total |
| outside the IP, load buffers |  | 0.0 | not in the total |
| outside the IP, clock source |  | 0.1 | not in the total |
<!-- datasheet power end -->

### Controller after routing

The controller runs through the stock OpenROAD flow on the kit's cells. The rows
`flow_violations`, `flow_slack_slow` and `flow_slack_fast` hold it to no routing or
design-rule violation and no negative slack at the slow and fast corners, with a 5%
derate. The SDC gives `lead` an arrival window against ck_ctl's falling edge, from d_fall
(ck0 falling to ck_ctl falling after the kit buffer, `div4` bench) and d_lead (ck0 rising
to `lead` after the kit buffer, `model` bench) and ck0's shorter phase at 45 to 55% input
duty, so OpenSTA checks the falling-edge flop's set-up and hold with the clock tree's
insertion delay at every supported duty. The rows `lead_window_d_fall`,
`lead_window_d_fall_crossings` and `lead_window_d_lead` fail when those delays leave the
ranges the SDC assumes, and `lead_resolution` when the routed paths from `lead_fall`
leave less than the SDC's `lead_resolution` that the MTBF takes.

<!-- datasheet flow: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `flow` bench (routed controller, stock OpenROAD flow on the kit's cells) in signoff run in .ci/run on a clean clone of commit cb5f4b6, as the bench prints them.

| Figure | Value |
|---|---|
| violations | 0 |
| routing_drc | 0 |
| antenna_nets | 0 |
| unrouted_nets | 0 |
| max_slew_violations | 0 |
| max_capacitance_violations | 0 |
| max_fanout_violations | 0 |
| slack_slow_ps | 10.11 |
| setup_slack_slow_ps | 10.11 |
| hold_slack_slow_ps | 43.12 |
| lead_setup_slack_slow_ps | 115.79 |
| lead_hold_slack_slow_ps | 51.44 |
| lead_fall_slack_slow_ps | 17.03 |
| lead_resolution_slow_ps | 387.03 |
| slack_fast_ps | 22.47 |
| setup_slack_fast_ps | 120.79 |
| hold_slack_fast_ps | 22.47 |
| lead_setup_slack_fast_ps | 122.7 |
| lead_hold_slack_fast_ps | 72.28 |
| lead_fall_slack_fast_ps | 120.81 |
| lead_resolution_fast_ps | 490.81 |
| lead_resolution_ps | 387.03 |
| lead_resolution_bound_ps | 370 |
| lead_resolution_margin_ps | 17.03 |
| cells | 5204 |
| area_um2 | 543.251 |
| die_area_um2 | 1396.44 |
| flow_power_uw | 8550 |
| flow_power_slow_uw | 5590 |
| flow_power_fast_uw | 8550 |
| route_threads | 4 |
| code_arrival_latest_ps | 215.62 |
| code_arrival_earliest_ps | 152.98 |
| ck_ctl_port_load_ff | 5.77 |
| cpu_minutes | 39.8026 |

The power table's controller, 362.4 µW, is its layout after global routing, costed at TT with a simulated TRACK activity. The routed flow's own report gives 8550.0 µW, +8187.6 µW (+2259%) against it, with the flow's default activity at the larger of its slow and fast corners, so the two are not expected to agree.
<!-- datasheet flow end -->

![Routed controller](img/controller_layout.png)

The routed controller (5204 cells with taps and ties, 543 µm² of cells on a 1396 µm²
die, LVT cells, a clock tree of 16 BUFx4f leaves under a BUFx12f root for 171 flops),
drawn by `flow/draw_layout.py` from the GDS that the `flow` bench wrote in the signoff run
in .ci/run on a clean clone of commit cb5f4b6 (routed layout).

Notes on the flow:

- The kit's slow Liberty is characterized at 0.63 V and 100 °C, against the
  specification's slow corner of 0.665 V and 125 °C, and its fast Liberty at 0.77 V and
  0 °C. The slack rows are judged on the kit's corners.
- The controller uses LVT cells, because the decision logic behind `lead_fall` missed
  its half cycle with RVT cells. That was before `lead_fall` became a selection between
  precomputed next states, and RVT cells have not been tried since. The `power` bench
  lays the controller out with the flow's configuration through global routing and costs
  it on the TT Liberty of its cells. The kit ships Verilog cell models at RVT only, so
  the activity run simulates a copy of the laid-out netlist in which each LVT cell is
  named as its RVT twin, which has the same function, and the bench requires that copy's
  outputs to equal the RTL's in every controller cycle of the run.
- The clock tree is 16 BUFx4f leaves under a BUFx12f root, with no dummy loads, for 142
  flops. The stock tree (16 BUFx24 leaves and 15 dummy loads) drew 253 µW at TT on the
  routed layout, against 78 µW for this one (runs outside CI).
- The flow's own power report uses its default activity, not a locked TRACK run.

### Detector MTBF

When ckfb and ckr arrive together, `lead` can stay unresolved. The estimate follows
Digital Delay Lock Techniques, Sect. 6.4.1 (Eq. 6.27, 6.29 and 6.30), with a window
measured on the detector in place of the reference's analytic one, and with the
controller's first flop as a second regenerating stage:

```
MTBF = T / Pr
Pr = W(td) / (2·n·dr) · exp(−tf/τf)
W(td) = Σ δs · exp(−(td − ts)/τd), over the two sides of the flip
```

- T is the input period at 3.2 GHz. Each input cycle is a chance to fail.
- n = 4, because the controller reads one decision in each controller cycle.
- dr is one line's fine step at the 3.2 GHz lock code, and locked feedback edges are
  taken as spread evenly over ±dr, as in the reference. The detector sees the step of
  both lines, so the smaller spread puts more edges in the window and errs toward a
  lower MTBF.
- δs and ts are the data lead and resolution delay of the detector run nearest the flip
  on each side. τd is the larger of the latch's small-signal time constant (an `.ac`
  analysis at its balance point) and the slope of the transient fits, because the fits
  run 50 to 400 fs off the flip, where the delay grows more slowly than near it.
- td is ck0's high time d·T, from the ckr edge to ck_ctl's falling edge, less the lead
  buffer's delay (45 ps) and the first flop's set-up time (30 ps). The bench takes it at
  50% and at 45% duty, the shortest supported high time, and the row takes the worse.
- tf is the controller SDC's `lead_resolution`, 370 ps: the time that the routed paths
  from `lead_fall` leave the first flop beyond its own clock-to-output time and the next
  flop's set-up, at the kit's slow corner with the 5% derate. The SDC holds those paths
  with a `set_max_delay` of the same budget, and the row `lead_resolution` fails when the
  routed layout leaves less. The model bench reads the value from the SDC. The other
  delays are the bounds of the kit's slow liberty for the flop and buffer cells, and
  serve at every corner.
- τf is the time constant of the first flop, the kit's DFFASRHQNx1 on an inverted
  ck_ctl, from a transient fit of its own.

W stands for the reference's 2ΔV/L, the range of data leads that leaves the latch
metastable, and τd and τf for its τm = r_o·C/(A − 1). The row `detector_mtbf` requires
an MTBF of at least 10^10 years at every corner.

`lead_fall` only selects, through one AO22 gate in front of each of the 99 flops it
reaches, between two next states computed from registered state (`doc/registers.md`,
Lead sample). The routed paths from `lead_fall` leave 387.0 ps at the slow corner
(`flow` bench, routed layout, signoff run in .ci/run on a clean clone of commit cb5f4b6).

<!-- datasheet mtbf: generated by doc/datasheet.py from build/signoff/qdll, signoff run in .ci/run on a clean clone of commit cb5f4b6; do not edit -->
Figures of the `model` bench (estimate from schematic runs) in signoff run in .ci/run on a clean clone of commit cb5f4b6.

| Figure | TT | SS | FF |
|---|---|---|---|
| Latch time constant from .ac (ps) | 6.70 | 8.48 | 5.08 |
| Latch gain at its balance point | 12.90 | 8.39 | 14.17 |
| Latch node capacitance (fF) | 3.70 | 2.70 | 4.34 |
| Time constant of the transient fits (ps) | 3.18 | 4.97 | 2.53 |
| τd, the larger of the two (ps) | 6.70 | 8.48 | 5.08 |
| td, detector resolution time at the worse duty (ps) | 65.62 | 65.62 | 65.62 |
| W(td), window carried along τd, at the worse duty (fs) | 0.789 | 12 | 0.0376 |
| Window from the fits' own slopes (fs) | 0.00199 | 2.18 | 2.67e-06 |
| dr, fine step at the 3.2 GHz code (ps) | 1.17 | 2.14 | 1.02 |
| τf, first flop's time constant (ps) | 4.79 | 6.27 | 3.47 |
| tf, first flop's resolution time (ps) | 370.00 | 370.00 | 370.00 |
| τf at which the MTBF falls to 10^10 years (ps) | 7.0 | 6.7 | 7.4 |
| MTBF at 50% duty (log10 years) | 21.6 | 12.6 | 35.9 |
| MTBF at 45% duty (log10 years) | 20.6 | 11.8 | 34.6 |
| **MTBF, the worse of the two (log10 years)** | 20.6 | 11.8 | 34.6 |
<!-- datasheet mtbf end -->

## Margins with doubled wire loads

Nothing analog is drawn on ASAP7, so the layout step of this design is a doubled wire
load. Every local net carries 0.30 fF in place of 0.15 fF. The configuration
`sweeps/wire2.toml` holds the same limits, cells and benches as `signoff/qdll.toml`, and
includes `sweeps/wire2.sp` (`.param cwire=0.30f`) in place of `blocks/wire.sp`. The
decks' `header.spice` carries that include, and no bench sets `cwire` itself.

`make -j2 wire2` runs every bench with a row at TT, SS and FF with
`signoff sim sweeps/wire2.toml BENCH --corner X -j 1` into `build/wire2/`, and writes the
table below with `doc/wire_table.py`. The 0.30 fF runs are of these commits, and every
figure is from the schematic:

| runs | commit | differs from the CI commit in |
|---|---|---|
| `line-tt`, `line-ff`, `clkdet-ff` | 0847694 | the line sweep's cycle bound, 1.7 ps a code in place of 1.9 |
| `line-ss` | 2f926da | nothing that moves a figure |
| `model-tt`, `model-ss`, `model-ff` | a6f39cb | nothing that moves a figure |
| `loop-*`, `div4-*` | 1e8c0c7 | nothing that moves a figure |
| `ripple-*`, `clkdet-tt`, `clkdet-ss` | 7264ca8 | nothing that moves a figure |

Every one of these runs predates the lines' enable flops and the walking search, and the
`glitch` bench, with its rows `standby_glitches` and `search_glitches`, has not been run
at 0.30 fF. The cold-lock counts in both tables below are therefore of the earlier search,
at 0.15 fF as at 0.30 fF. With the walking search the signoff run in .ci/run on a clean
clone of commit cb5f4b6 reads 308/268/432 input cycles at 1.6 GHz and 228/228/264 at
3.2 GHz (TT/SS/FF, 0.15 fF, schematic); no walking-search run at 0.30 fF has been made.

The 0.15 fF figures come from the CI run of commit d7d7ce1 on a clean clone, named in the
table's heading.
The margin is the distance inside the limit, and is negative outside it. For a row with
equal bounds it is the distance to the nearer one. The change is the margin at 0.30 fF
minus the margin at 0.15 fF, so a negative change is a loss. Rows with a crossing list
every point of `at`.

<!-- wire table: generated by doc/wire_table.py from two signoff values files; do not edit -->
| Row | Corner | Limit | 0.15 fF (CI d7d7ce1) | 0.30 fF | Margin at 0.30 fF | Change | Run at 0.30 fF |
|---|---|---|---|---|---|---|---|
| range_low | tt | ≥ 1 coarse steps | 5.219 | 4.445 | +3.45 | -0.774 | line-tt |
| range_low | ss | ≥ 1 coarse steps | 3.038 | 2.456 | +1.46 | -0.582 | line-ss |
| range_low | ff | ≥ 1 coarse steps | 7.682 | 6.811 | +5.81 | -0.871 | line-ff |
| range_high | tt | ≥ 1 coarse steps | 9.211 | 11.014 | +10 | +1.8 | line-tt |
| range_high | ss | ≥ 1 coarse steps | 13.816 | 15.246 | +14.2 | +1.43 | line-ss |
| range_high | ff | ≥ 1 coarse steps | 3.945 | 5.949 | +4.95 | +2 | line-ff |
| glitch | tt | ≤ 0 edges | 0 | 0 | 0 | 0 | line-tt |
| glitch | ss | ≤ 0 edges | 0 | 0 | 0 | 0 | line-ss |
| glitch | ff | ≤ 0 edges | 0 | 0 | 0 | 0 | line-ff |
| supply_jitter | tt | ≤ 6 ps | 2.8904 | 3.2585 | +2.74 | -0.368 | ripple-tt |
| supply_jitter | ss | ≤ 6 ps | 3.6491 | 4.1401 | +1.86 | -0.491 | ripple-ss |
| supply_jitter | ff | ≤ 6 ps | 2.2297 | 2.469 | +3.53 | -0.239 | ripple-ff |
| lock_tt | tt | ≥ 1 | 1 | 1 | 0 | 0 | loop-tt |
| lock_corners | tt | ≥ 1 | 1 | 1 | 0 | 0 | loop-tt |
| lock_corners | ss | ≥ 1 | 1 | 1 | 0 | 0 | loop-ss |
| lock_corners | ff | ≥ 1 | 1 | 1 | 0 | 0 | loop-ff |
| quarter_error | tt | ≤ 5 ps | 2.464 | 2.915 | +2.08 | -0.451 | loop-tt |
| quarter_error | ss | ≤ 5 ps | 1.733 | 3.574 | +1.43 | -1.84 | loop-ss |
| quarter_error | ff | ≤ 5 ps | 2.464 | 2.325 | +2.67 | +0.139 | loop-ff |
| dither | tt | ≤ 8 ps | 3.175 | 3.059 | +4.94 | +0.116 | loop-tt |
| dither | ss | ≤ 8 ps | 4.132 | 4.442 | +3.56 | -0.31 | loop-ss |
| dither | ff | ≤ 8 ps | 2.003 | 2.107 | +5.89 | -0.104 | loop-ff |
| model_agreement | tt | ≤ 20 % | 8.89 | 3.32 | +16.7 | +5.57 | loop-tt |
| model_agreement | ss | ≤ 20 % | 4.15 | 4.1 | +15.9 | +0.05 | loop-ss |
| model_agreement | ff | ≤ 20 % | 2.91 | 3.03 | +17 | -0.12 | loop-ff |
| cold_lock_1g6 | tt | ≤ 512 cycles | missing | 224 | +288 | n/a | model-tt |
| cold_lock_1g6 | ss | ≤ 512 cycles | missing | 216 | +296 | n/a | model-ss |
| cold_lock_1g6 | ff | ≤ 512 cycles | missing | 212 | +300 | n/a | model-ff |
| cold_lock_3g2 | tt | ≤ 512 cycles | missing | 172 | +340 | n/a | model-tt |
| cold_lock_3g2 | ss | ≤ 512 cycles | missing | 144 | +368 | n/a | model-ss |
| cold_lock_3g2 | ff | ≤ 512 cycles | missing | 184 | +328 | n/a | model-ff |
| relock_1g6 | tt | ≤ 128 cycles | missing | 52 | +76 | n/a | model-tt |
| relock_1g6 | ss | ≤ 128 cycles | missing | 48 | +80 | n/a | model-ss |
| relock_1g6 | ff | ≤ 128 cycles | missing | 68 | +60 | n/a | model-ff |
| relock_3g2 | tt | ≤ 128 cycles | missing | 40 | +88 | n/a | model-tt |
| relock_3g2 | ss | ≤ 128 cycles | missing | 36 | +92 | n/a | model-ss |
| relock_3g2 | ff | ≤ 128 cycles | missing | 44 | +84 | n/a | model-ff |
| random_jitter | tt | ≤ 0.5 ps rms | missing | 0.202281 | +0.298 | n/a | model-tt |
| random_jitter | ss | ≤ 0.5 ps rms | missing | 0.358025 | +0.142 | n/a | model-ss |
| random_jitter | ff | ≤ 0.5 ps rms | missing | 0.174535 | +0.325 | n/a | model-ff |
| periodic_detector | tt | ≥ 1 | missing | 1 | 0 | n/a | model-tt |
| periodic_detector | ss | ≥ 1 | missing | 1 | 0 | n/a | model-ss |
| periodic_detector | ff | ≥ 1 | missing | 1 | 0 | n/a | model-ff |
| detector_mtbf | tt | ≥ 10 log10 years | missing | 29.7755 | +19.8 | n/a | model-tt |
| detector_mtbf | ss | ≥ 10 log10 years | missing | 16.4007 | +6.4 | n/a | model-ss |
| detector_mtbf | ff | ≥ 10 log10 years | missing | 44.5994 | +34.6 | n/a | model-ff |
| clkdet_detects | tt | = 1 | 1 | 1 | 0 | 0 | clkdet-tt |
| clkdet_detects | ss | = 1 | 1 | 1 | 0 | 0 | clkdet-ss |
| clkdet_detects | ff | = 1 | 1 | 1 | 0 | 0 | clkdet-ff |
| clkdet_detects_crossings | tt temp=-40 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-tt |
| clkdet_detects_crossings | tt temp=-40 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-tt |
| clkdet_detects_crossings | tt temp=125 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-tt |
| clkdet_detects_crossings | tt temp=125 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-tt |
| clkdet_detects_crossings | ss temp=-40 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-ss |
| clkdet_detects_crossings | ss temp=-40 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-ss |
| clkdet_detects_crossings | ss temp=125 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-ss |
| clkdet_detects_crossings | ss temp=125 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-ss |
| clkdet_detects_crossings | ff temp=-40 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-ff |
| clkdet_detects_crossings | ff temp=-40 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-ff |
| clkdet_detects_crossings | ff temp=125 vdd=0.665 | = 1 | 1 | 1 | 0 | 0 | clkdet-ff |
| clkdet_detects_crossings | ff temp=125 vdd=0.735 | = 1 | 1 | 1 | 0 | 0 | clkdet-ff |
| clkdet_fall_ns | tt | ≤ 20 ns | 4.00637 | 4.17952 | +15.8 | -0.173 | clkdet-tt |
| clkdet_fall_ns | ss | ≤ 20 ns | 6.93784 | 7.22435 | +12.8 | -0.287 | clkdet-ss |
| clkdet_fall_ns | ff | ≤ 20 ns | 2.31615 | 2.42213 | +17.6 | -0.106 | clkdet-ff |
| clkdet_fall_ns_crossings | tt temp=-40 vdd=0.665 | ≤ 20 ns | 4.46616 | 4.64419 | +15.4 | -0.178 | clkdet-tt |
| clkdet_fall_ns_crossings | tt temp=-40 vdd=0.735 | ≤ 20 ns | 3.35618 | 3.5075 | +16.5 | -0.151 | clkdet-tt |
| clkdet_fall_ns_crossings | tt temp=125 vdd=0.665 | ≤ 20 ns | 4.76692 | 4.96513 | +15 | -0.198 | clkdet-tt |
| clkdet_fall_ns_crossings | tt temp=125 vdd=0.735 | ≤ 20 ns | 3.78853 | 3.95989 | +16 | -0.171 | clkdet-tt |
| clkdet_fall_ns_crossings | ss temp=-40 vdd=0.665 | ≤ 20 ns | 6.55439 | 6.80502 | +13.2 | -0.251 | clkdet-ss |
| clkdet_fall_ns_crossings | ss temp=-40 vdd=0.735 | ≤ 20 ns | 4.8437 | 5.05155 | +14.9 | -0.208 | clkdet-ss |
| clkdet_fall_ns_crossings | ss temp=125 vdd=0.665 | ≤ 20 ns | 6.93784 | 7.22435 | +12.8 | -0.287 | clkdet-ss |
| clkdet_fall_ns_crossings | ss temp=125 vdd=0.735 | ≤ 20 ns | 5.44176 | 5.68455 | +14.3 | -0.243 | clkdet-ss |
| clkdet_fall_ns_crossings | ff temp=-40 vdd=0.665 | ≤ 20 ns | 3.03594 | 3.15868 | +16.8 | -0.123 | clkdet-ff |
| clkdet_fall_ns_crossings | ff temp=-40 vdd=0.735 | ≤ 20 ns | 2.31615 | 2.42213 | +17.6 | -0.106 | clkdet-ff |
| clkdet_fall_ns_crossings | ff temp=125 vdd=0.665 | ≤ 20 ns | 3.29118 | 3.42483 | +16.6 | -0.134 | clkdet-ff |
| clkdet_fall_ns_crossings | ff temp=125 vdd=0.735 | ≤ 20 ns | 2.64228 | 2.75889 | +17.2 | -0.117 | clkdet-ff |
| clkdet_alive_min | tt | ≥ 0.8 of vdd | 0.99988 | 0.999938 | +0.2 | +5.8e-05 | clkdet-tt |
| clkdet_alive_min | ss | ≥ 0.8 of vdd | 0.999744 | 0.999778 | +0.2 | +3.4e-05 | clkdet-ss |
| clkdet_alive_min | ff | ≥ 0.8 of vdd | 0.999786 | 0.999889 | +0.2 | +0.000103 | clkdet-ff |
| clkdet_return_cycles | tt | ≤ 8 input cycles | 3 | 2 | +6 | +1 | clkdet-tt |
| clkdet_return_cycles | ss | ≤ 8 input cycles | 3 | 2 | +6 | +1 | clkdet-ss |
| clkdet_return_cycles | ff | ≤ 8 input cycles | 3 | 2 | +6 | +1 | clkdet-ff |
| div4_ratio | tt | = 4 input cycles | 4 | 4 | 0 | 0 | div4-tt |
| div4_ratio | ss | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ss |
| div4_ratio | ff | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ff |
| div4_ratio_crossings | tt temp=-40 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-tt |
| div4_ratio_crossings | tt temp=-40 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-tt |
| div4_ratio_crossings | tt temp=125 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-tt |
| div4_ratio_crossings | tt temp=125 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-tt |
| div4_ratio_crossings | ss temp=-40 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ss |
| div4_ratio_crossings | ss temp=-40 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ss |
| div4_ratio_crossings | ss temp=125 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ss |
| div4_ratio_crossings | ss temp=125 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ss |
| div4_ratio_crossings | ff temp=-40 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ff |
| div4_ratio_crossings | ff temp=-40 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ff |
| div4_ratio_crossings | ff temp=125 vdd=0.665 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ff |
| div4_ratio_crossings | ff temp=125 vdd=0.735 | = 4 input cycles | 4 | 4 | 0 | 0 | div4-ff |
<!-- wire table end -->

In that CI run the `model` bench at FF ran past its 30-minute time-out, so signoff wrote no
0.15 fF figure of any `model` row into its values file. The bench had printed its TT and
SS figures by then (`build/signoff/qdll/spec/model/tt` and `ss`, schematic):

| row | 0.15 fF TT | 0.15 fF SS | 0.30 fF TT | 0.30 fF SS | 0.30 fF FF |
|---|---|---|---|---|---|
| cold_lock_1g6 (≤ 512 cycles) | 216 | 200 | 224 | 216 | 212 |
| cold_lock_3g2 (≤ 512 cycles) | 168 | 164 | 172 | 144 | 184 |
| relock_1g6 (≤ 128 cycles) | 52 | 44 | 52 | 48 | 68 |
| relock_3g2 (≤ 128 cycles) | 48 | 36 | 40 | 36 | 44 |
| random_jitter (≤ 0.5 ps rms, estimate) | 0.200 | 0.382 | 0.202 | 0.358 | 0.175 |
| periodic_detector (≥ 1) | 1 | 1 | 1 | 1 | 1 |
| detector_mtbf (≥ 10 log10 years) | 29.8 | 18.7 | 29.8 | 16.4 | 44.6 |

The offset rows came with the offset mode, after the 0.30 fF runs of the first table, so
they have a table of their own. `doc/wire_table.py --table offset` writes it between its
own markers from the `line` and `loop` runs of `sweeps/wire2.toml` at TT, SS and FF, made
with the benches of commit 36c27ad, against the CI run of that commit. Every figure is
from the schematic. At SS the offset range falls to exactly 16 steps, because the longer
delays move the 3.2 GHz lock code down toward the line's short end. At FF it grows,
because the 1.6 GHz lock code moves away from the long end.

<!-- wire table offset: generated by doc/wire_table.py from two signoff values files; do not edit -->
| Row | Corner | Limit | 0.15 fF (CI 36c27ad) | 0.30 fF | Margin at 0.30 fF | Change | Run at 0.30 fF |
|---|---|---|---|---|---|---|---|
| offset_range | tt | ≥ 16 fine steps | 37 | 32 | +16 | -5 | line-tt |
| offset_range | ss | ≥ 16 fine steps | 19 | 16 | 0 | -3 | line-ss |
| offset_range | ff | ≥ 16 fine steps | 18 | 30 | +14 | +12 | line-ff |
| offset_linearity | tt | ≤ 1 fine steps | 0.2979 | 0.4187 | +0.581 | -0.121 | loop-tt |
| offset_linearity | ss | ≤ 1 fine steps | 0.1423 | 0.352 | +0.648 | -0.21 | loop-ss |
| offset_linearity | ff | ≤ 1 fine steps | 0.3725 | 0.1536 | +0.846 | +0.219 | loop-ff |
<!-- wire table offset end -->

### What moved

Every gate in the clock path drives its own wire, so every delay grows, but not in the
same proportion. At TT the coarse step grows by 14% (9.10 to 10.34 ps) and Dmin by 5%
(30.7 to 32.1 ps), because Dmin's gates (entry, exit, interpolator and restorer) drive
mostly device capacitance. These figures are from the `line` bench.

- `range_low` falls at every corner, because Dmin grows and the spare below T/4 is
  counted in the longer coarse step. At SS it is 2.46 steps, 1.46 steps inside the
  limit. This is the row to watch if wire loads grow further.
- `range_high` rises, because the whole chain slows with the step. FF, the tightest
  corner at 0.15 fF, goes from 3.95 to 5.95 steps.
- The walk through the boundaries of CI finds no glitch at 0.30 fF at any corner.
- `quarter_error` grows at SS from 1.73 to 3.57 ps, 1.43 ps inside the limit, and the
  stretch row (3 ps) is missed there. The growth is in the systematic part. We have not
  split it into the items of its budget at 0.30 fF.
- `supply_jitter` grows with the path delay and its supply sensitivity, and keeps
  1.86 ps of margin at SS.
- The cold-lock and relock counts move by up to 20 input cycles in either direction,
  with no trend. The random-jitter estimate stays under 0.36 ps, and the MTBF stays above
  10^16 years. The model's agreement with the transistor loop stays under 5%.
- The clock detector's hold node carries its own 15 fF, so a doubled wire moves its fall
  time by under 0.3 ns, and it rises again a cycle sooner. The divider keeps its ratio
  of 4 at every corner and crossing.

### Runs that failed

- The first sweep (commit 31c19eb) had no SS figure from the `model` bench. Its coarse
  sweep drove the line with 40 ps pulses, which the line narrowed to a runt at code 184,
  so the pulse is 60 ps wide now. The repeat (commit 7264ca8) then stopped on the
  sweep's cycle bound (45 ps and 1.7 ps a code, sized for 0.15 fF), which a falling edge
  at SS overran by 1.7 ps. The model bench's bound is 2.0 ps a code now.
- `line-ss` of commit 0847694 overran the same kind of bound in its walk table by
  1.3 ps at SS. The line bench's bound is 1.9 ps a code now, and `line-ss` was repeated
  on commit 2f926da.
- `model-ff` of commit 0847694 stopped on "timestep too small" at ck_in in its charge-kick
  run at 2 ps steps. A kick run that stops so is now repeated at 1 ps, which `model-ff`
  of commit a6f39cb did.
- The loop and divider runs of the first sweep (commit 31c19eb, before `clkdet` was
  wired into the core and the loop run was shortened) are replaced by the runs of commit
  1e8c0c7.

### Run time

The loop, model and ripple benches print the CPU seconds of their ngspice runs
(`cpu_seconds`, from `getrusage`). In these runs the line bench printed ngspice's own run
times, which are wall-clock times and grow with the load. It now prints the CPU time of
each ngspice run (from `wait4`), 22.9 to 28.7 CPU minutes a corner at 0.15 fF in the CI
run of commit 3d9d2d0, against the 45 to 49 minutes of wall-clock time below. The 0.30 fF runs shared the machine with
`make line-walk` and each other at a load of 5 to 10 on 8 cores. The 0.15 fF runs are
those of CI at a load of 9 to 12, where the line bench ran at a lower priority than the
loop runs.

| bench | figure | 0.30 fF TT | 0.30 fF SS | 0.30 fF FF | 0.15 fF TT | 0.15 fF SS | 0.15 fF FF |
|---|---|---|---|---|---|---|---|
| loop | CPU s | 2952 | 2788 | 3115 | 3122 | 2901 | 3253 |
| model | CPU s | 1071 | 1045 | 1257 | 1142 | 1060 | timed out |
| ripple | CPU s | 442 | 464 | 463 | 479 | 474 | 500 |
| line | run time s, coarse, fine and walk | 1813 | 1627 | 1857 | 2863 | 2678 | 2948 |

## Walk through every coarse boundary

The `line` bench in CI walks the boundaries next to the corner's 1.6 and 3.2 GHz codes
and the first and last boundary (row `glitch`). `make line-walk` walks all 23 boundaries
at TT, SS and FF with the same short decks: from code b − 1 up across b, on to b + 1 so
that the idle chain moves, and back down across b to b − 1, one code change per ck_ctl
cycle at 3.2 GHz, with both chains moving. A late, early, missing, extra or runt edge
counts as a glitch. An edge may land anywhere between the delays of the codes it can
see while it crosses the line, widened by the tolerance (the largest fine step of the
corner's fine sweep).

The sweep ran on commit 0847694 (`build/signoff/qdll-walk.sim.line`), from the
schematic at 0.15 fF, and every boundary passed at every corner:

| corner | boundaries walked | glitches | largest deviation from the code in force | tolerance | walk run time |
|---|---|---|---|---|---|
| tt | 8 to 184, all 23 | 0 | −1.33 ps at boundary 56 | 1.37 ps | 129 min |
| ss | 8 to 184, all 23 | 0 | −1.97 ps at boundary 40 | 1.91 ps | 122 min |
| ff | 8 to 184, all 23 | 0 | −0.99 ps at boundary 56 | 1.03 ps | 128 min |

The deviation is taken from the delay of the code in force, so an edge that crosses the
line during a change can stand further from it than the tolerance while it stays inside
its window. The walk run time is ngspice's wall-clock time for the boundary decks and the
static table of the 68 walked codes, on a machine that ran other sweeps beside it.

### Codes at the routed arrival

The walk decks change the codes about 20 ps after ck_ctl reaches the controller, where
the routed controller's codes leave it 155 to 218 ps later at the kit's slow corner.
`make code-arrival` walks the boundary next to the 3.2 GHz code at SS with the routed
timing instead. Each moving select leaves a flop of its own, in front of its kit buffer,
at the latest or the earliest arrival that the flow bench's OpenSTA gives with the 5%
derate, the later latest and the earlier earliest of its two lines' ports
(`flow/code_arrival_slow.csv`, from the flow bench in the signoff run in .ci/run on a
clean clone of commit 36c27ad), and ck_ctl's kit buffer drives the routed clock net of
5.16 fF. It ran once at SS, on the schematic line with the routed controller's timing
(`signoff sim sweeps/code-arrival.toml line --corner ss` on commit 36c27ad with that
table, boundary 24, tolerance 2.16 ps).

| deck | selects after ck_ctl at the port | selects reach line A after a rising edge enters | last select before the next falling edge enters | glitches | largest deviation | furthest outside the two codes' delays |
|---|---|---|---|---|---|---|
| late | 202.3 to 217.5 ps | 91.4 ps | 27.5 ps | 0 | 0.16 ps | 0.16 ps |
| early | 154.7 to 177.2 ps | 43.8 ps | 68.4 ps | 0 | 0.96 ps | 0.15 ps |

In the early deck the selects change while the rising edge is inside line A, whose delay
there is 73.6 to 76.0 ps. The edges in flight lie at most 0.16 ps outside the span of the
two codes, well inside the tolerance but not strictly between them. ck_ctl's kit buffer
took 28.0 ps into the routed net.
