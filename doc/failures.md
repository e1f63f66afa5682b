# Design failures

Each entry is a failure met while the design was built, with its cause and the fix
that was made. Runs named here are schematic runs at the corner given.

## Line

- **The high end missed at FF.** Dmax was 154.2 ps, under T/4 at 1.6 GHz, because the
  coarse step was only 5.6 ps there. The low end had room to spare, so each chain stage
  was given extra gate load, which raised the step by about 28%.
- **`Setting.bits()` first returned the selects interleaved** (e0, o0, e1, ...), which
  put codes on the wrong taps. It now follows the line's port order, and a test holds it.
- **The first line's rising edge was 2 to 3.6 ps faster than its falling edge** at every
  corner. The loop sets only the falling-edge delay, so the rising edge of `ck90` landed
  early: the TT loop run on that line gave a rising-edge quarter error of −3.9 ps against
  −0.9 ps on the falling edge. The entry gates are now NAND3s with the clock on the input
  whose n device sits at the output, and the select and enable below it static. The
  skew fell to −0.2 to −1.2 ps (`line` bench, SS to FF), and the TT loop's rising-edge
  error to −1.6 ps against −0.9 ps falling. The residue still enters the quarter error.
- **Each line held about 100 devices that did no timing work** (select gating and gate
  loads that set the coarse step), and the loop ran over its CPU budget. The select
  gating went into the NAND3 entry gates, and the gate loads became capacitors of the
  same TT value (0.496 fF, from a charge run of an inv_s4 input). Two lines and the
  dummy fell from 1668 to 1344 transistors.
- **Random jitter at the 1.6 GHz end of the range missed its limit.** With 4-fin chain
  gates the estimate at the worst code between the ends was 0.524 ps rms at SS (code 72,
  chain O alone carrying the edge through its taps), against 0.5 ps. Line A's chains
  carried 0.245 of the 0.275 ps², 0.145 of it on the unloaded NAND2 outputs. The chain
  gates have 6 fins, and the stage capacitors 0.90 fF so that the stage delay stays
  within 0.3% (0.744 fF, 1.5 times the old value, gave 5% less at SS, because the wire
  load does not grow with the gates). The estimate fell to 0.381 ps at SS, the rising
  edge's mismatch σ at TT from 0.54 to 0.37 ps, and the power at TT rose from 0.501 to
  0.560 mW (runs outside CI on a copy of the tree). In the CI run of commit 97fcc7d the
  quarter error fell to 1.67 to 2.00 ps, within the stretch row, but the estimate at TT
  rose to 0.532 ps at code 104 (0.296 ps with 4-fin gates) and `random_jitter_ps` at TT
  from 0.249 to 0.455 ps, while SS fell. The TT kick code (45) splits its weight 5/8 and
  3/8 between the chains, and the estimate scales chain nodes by their weight from there,
  so that scaling is suspect. The TT figure was the estimator's. The 2 ps kick pulses at
  2 ps time steps, which repeat every cycle, delivered 0.10 to 1.87 times their charge by
  where the time points fell (exactly only in FF's 1 ps fallback). q and the inner y
  nodes also took the kick of p and w on the same edge, and split codes were scaled by
  w/8 where the late chain's gain is 0.97 at 6/8. The kicks now use 6 ps pulses divided
  by the charge their run delivers, take the other edge for nodes that switch against
  their kick, and bound a split code by its noisier chain. TT reads 0.282 ps, SS 0.383
  and FF 0.177 (`model` bench, schematic, runs outside CI).
- **The coarse step spreads more over corners with capacitor loads.** An ideal
  capacitor follows `cscale`, not the devices, so it reads 0.57 fF at SS against a
  gate's 0.44 fF, and 0.42 fF at FF against 0.58 fF. The coarse step moved from 11.9 to
  12.7 ps at SS and from 7.2 to 6.9 ps at FF. Both range rows keep more than three
  steps spare, so this was accepted.
- **A sweep could have timed an edge on the wrong code.** Codes change at the clock
  source, but delays are timed from the line input, which lags the source by about
  31 ps at SS. The sweep's cycle length now includes that lag, and the bench fails on
  any edge that arrives after its code has given way.

- **The glitch walk's decks stopped at coarse time steps.** At a 3 ps and a 2 ps largest
  step ngspice ended with "timestep too small" on ck_in and on a select source at TT and
  FF. The walk decks now take 1 ps steps like the other line runs, which about doubled
  their CPU time (17.5 to 18.8 CPU minutes a corner for the four boundaries of CI).

- **The whole walk's table deck found no operating point at TT under KLU**, where the
  default solver finds it at once. A walk deck that misses its operating point under KLU
  is repeated with the default solver.

- **A standby entry or a wake cut a pulse of ck_out to a runt.** `en` went straight to
  the NAND3 entry gates, so an `en` edge that reached the lines while ck0 was high cut
  that high phase at an entry or passed only its tail at a wake. With `en` stepped over
  eight phases of a ck0 cycle at the 3.2 GHz lock code (`glitch` bench on the circuit of
  commit 015d786), 6, 5 and 5 of 16 entries and wakes put a pulse under 0.4·T on ck_out
  at TT, SS and FF, the narrowest 30.2, 62.0 and 27.0 ps. At TT they were the cases where
  `en` landed up to about 111 ps into ck0's high phase. No bench had
  switched `en` on transistors. Each line now takes `en` through two flops clocked on the
  falling edges of its input, and the dummy copies their clock load. A latch transparent
  while the input is low was not taken, because an `en` edge within its delay before the
  rising edge still reaches the gates in the high phase. The bench then found no glitch
  at TT, SS or FF (commit d5e510c).
- **The benches' operating points left the new enable flops in the wrong state.** Gmin
  stepping settled both master latches low whatever a `.nodeset` gave, so line A dropped
  its second pulse in the loop bench's probe run, whose windows are one cycle long. The
  decks that start from an operating point now hold the flops with `.ic`, and the decks
  that start from a supply ramp wait four or five cycles for both lines' flops. The first
  CI run on the enable flops still failed twice. The settling deck's stop time, printed to
  six digits, fell 0.1 fs short of the time the bench checked it against at SS and FF, so
  the stop is now rounded as the deck prints it. And the model bench's periodic run at SS
  counted decisions from a feedback edge that came before line B's flops had loaded, and
  found nine fed cycles where it needs ten, so the periodic and duty runs now count from
  the feedback of the fourth source pulse and run four cycles longer.
- **The first enable flop pushed charge back into `en`.** Its D input is a transmission
  gate, and in the power bench at TT the kit buffers of the codes and `en` took a mean
  current of −0.11 µA from the lines, which the bench refuses as a branch current into a
  supply. Each line now takes `en` through a 1-fin inverter, so `en` sees a gate alone, as
  every other line input does.

## Detector and replica

- **The detector flipped 3 ps off at TT.** In the usual six-gate form A2 is a NAND2
  against A1's NAND3, so the data input won every close race. A2 is now a NAND3 with
  one input held high, and the balancing gate on the data input is a NAND2.
- **The decision depended on the previous output by about 0.9 ps.** t1 and t2 entered
  the output latch on the top pin, whose load followed the held output. They now enter
  on the bottom pin, and about 0.02 ps remains (inside the sampling window).
- **rep could not match inv_fb's edge.** The pass gate gives an edge about twice as
  slow as the inverter's (8.2 ps against 4.3 ps at TT), and with the 50% delays matched
  the lock point sat 1.7 ps off. rep is now about 1 ps faster than inv_fb at the 50%
  points, which puts the combined flip point within 0.4 ps of ck180 falling as ck0
  rises at TT, SS and FF (`pd_offset_ck_ps`, then of the `blocks` bench and now of the
  `model` bench). The plan's 0.5 ps match
  of rep and inv_fb on their own is not met. The combined figure is the one that sets
  the lock point.
- **inv_s4 as inv_fb rose about 1 ps slower than it fell.** The symmetric pass gate
  cannot follow that, so inv_fb is an inverter with 5 p and 4 n fins.

- **Kicks from independent sources moved the edges they probed.** The corners of a pulse
  source become time-step breakpoints and shifted kicked edges by up to 0.1 ps. The
  charge kicks of the noise run are behavioural `pwl(time)` currents.
- **The first kicks read about ten times low.** They were timed from the start of the
  source edge rather than its midpoint and landed 10 ps before the node's transition.
  Kick and transition times are both taken at the midpoint.
- **A behavioural `pwl` extends the slope of its last segment**, which drove ck_in into
  "timestep too small". Every kick table now ends on a flat segment.
- **The latch's balance point could not be held by `.op` with nodesets.** The run
  settled on a stable state of the flop, and holding t2 alone left the input latch
  bistable. The time constant comes from an `.ac` analysis of the master pair held at its
  balance point, beside the transient fit.

- **The detector's window was carried from its fits along too short a time constant.**
  The fits take runs 50 to 400 fs off the flip and give 3.2 ps at TT, against 6.7 ps for
  the latch from `.ac`, and the flop's delay read low in the same range (below). The MTBF
  took the window at 81 ps from the fits' own slope. The window is now carried from each
  side's nearest run along the larger of the two, which lowers the estimate.
- **The controller's first flop was taken at the detector latch's time constant.** The
  flop is measured now (`benches/flop.py`): the kit's DFFASRHQNx1 on an INVx1 from
  ck_ctl, which is what synthesis with the kit's liberty gives for a negative-edge flop
  with an asynchronous reset.
- **The flop deck had no operating point at FF and -40 °C.** Its stacked nodes float
  between off devices, and `.ic`, `.nodeset` and gmin settings did not help. Every flop
  deck sets `rshunt=1e10`, under 0.1 nA a node.
- **The flop's two held-state copies flip at different leads.** The held slave state
  pushes back on the master through the open transmission gate, so the flip moves with
  the previous output by 1.0 ps at TT and 1.85 ps at SS. Each copy's flip is searched
  on its own.
- **The flop's delay 50 to 400 fs off the flip read its time constant low** (3.9 and
  3.3 ps at TT against a steady 4.8 to 4.9 ps from 0.2 to 30 fs). Its fit takes four
  runs 1.5 to 30 fs off a 2 fs bracket and fails above 0.3 ps rms.

## Divider

- **div4 divided by 3 at 1.6 GHz at FF, 125 °C, 0.665 V.** The slvt TSPC flops' dynamic
  nodes leaked through the 312 ps half cycle. This crossing is not one of the signoff
  corners, but it lies inside the specification's ranges. An rvt TSPC flop divided
  correctly there, but its operating point did not converge at SS and −40 °C. The flops
  are now static master-slave flops with clocked feedback in both latches
  (`cells/msff_s1.sch`), so no node floats while the clock rests. The `div4` bench gives a
  ratio of 4 at every corner and at −40 and 125 °C with 0.665 and 0.735 V, where a copy
  with the TSPC flops gives 3. The divider takes 3.8 µW at 3.2 GHz, TT.

- **d_fall was taken with the kit buffer driving one wire load.** The div4 bench loaded
  the buffer in front of the controller's ck_ctl port with 0.15 fF, where it drives the
  routed clock net (4.36 fF in the flow bench's slow-corner OpenSTA). With that net on the
  buffer, d_fall at SS, 125 °C and 0.665 V is 52.1 ps against the 40 ps that `lead`'s
  window in the SDC assumed, so `lead_window_d_fall` read 2.5 ps of margin where it had
  −12.1 ps. The bench now loads each buffer with 4.4 fF, scaled with the corner, and the
  window takes d_fall from 25 to 54 ps (27.5 to 52.1 ps over every corner and crossing).
  The routed controller still meets: 3.67 ps of slack at the slow corner and 50.9 ps of
  hold on `lead` (runs outside CI).

## Clock detector

- **The first `clkdet` never raised `ck_alive`.** A three-inverter pulse with four-fin
  slvt pull-up devices charged the hold node only to 0.47 V at TT. The pulse is now
  seven inverters long and the pull-up devices have eight fins.
- **The clkdet deck found no operating point at −40 °C under KLU** (SS at both supplies,
  TT at 0.735 V), even with nodesets on every net. The supply ramps from 0 V over
  100 ps before the first clock edge.
- **The first clkdet deck took up to 114 CPU seconds**, too close to its 3-minute budget
  with the spread between machines. The bursts are shorter and each stop lasts 21 ns,
  for 56.5 ns in all.

## Controller and co-simulation

- **ngspice's Verilator shim reads output bits with an `int` shift**, so no output
  vector may exceed 31 bits. The controller has 44 outputs, so the wrapper has two output
  vectors (`chains` and `status`). `rtl/ctrl.mk` stops the build if Verilator's port
  order differs from `rtl/ctrl.sp`.
- **d_cosim delays its outputs by 1 ns by default.** That added a controller cycle of
  loop delay, and WAKE cycled over ±2 steps instead of ±1. Every deck now sets
  `delay=20p` on the `ctrl_cosim` model.
- **`en` went high for two cycles after a reset taken in standby.** The standby
  synchroniser was reset by the internal synchronised reset. It is now reset by
  `rst_n`, and the controller bench checks this.
- **vlnggen writes a library with no base name** when the sources end in `.sv`, so
  `rtl/ctrl.mk` renames it.
- **Icarus 13 reports `$isunknown` true on any concatenation**, so the reset test uses
  a reduction XOR compared against `1'bx`.
- **The bisection midpoint of c = 15 and c = 23 overflowed a 5-bit sum.** The sum is
  now six bits wide. The Icarus testbench probes lock points in the last coarse step.
- **Two planted controller bugs could not fail the Icarus testbench.** Rounding the
  bisection midpoint up changes nothing, because every interval that the doubling probes
  leave has a power-of-two length. A park that probes again looks the same as one that
  holds unless the rate changes, so the testbench now brings the rate back into range
  during a park.
- **WAKE outgrew the transistor loop run.** With `wake_count` at 32, WAKE lasts 34
  controller cycles, and the loop run of 20 cycles after the wake ended inside it. The
  loop bench now writes `wake_count` and N_bw through the register port and says so.
- **A rate change alone did not show the walk to 270°.** Locked at 1.6 GHz, 2·D at
  3.2 GHz dithers on both sides of T, so whether WAKE walked toward 270° was a coin flip,
  and with the rearm rule removed most rate-change cases still passed. The logic bench's
  rate-change cases now add 10 °C of heating in standby. With the rule removed, the TT
  and SS cases then lock at 2·D of about 470 ps and fail.
- **Register writes just after reset were lost.** The reset synchroniser holds the
  registers for two `ck_ctl` cycles after `rst_n` rises, so the logic bench's clamp case
  read N_bw 4. The case waits four cycles before its writes.
- **cocotb's runner stopped at the first failed test under pytest.** It reads
  `PYTEST_CURRENT_TEST`, which the logic bench clears while the runner works. cocotb also
  renames parametrized tests with long names to index numbers, so each case is passed as
  a `cocotb.Param` with its name.
- **The search aliased at 45% input duty.** The doubling probes went from c = 7 to 15,
  and with ck0 high for d·T the detector reads "too long" only while 2·D_f is past
  (1 − d)·T and 2·D_r is short of T. At SS and 2.212 GHz c = 7 read "too short" by
  3 ps and c = 15 read "too short" again because 2·D_r had passed T by 3 ps, so the search
  parked as "too slow". The model missed it because its detector took duty as an offset of
  a T/2 window and read the falling delays alone. The search now probes c = 11 between 7
  and 15, and the model's detector takes both edges' delays.
- **The logic bench could not show the duty alias.** Its plant ran both lines on the
  falling table at 50% duty, and the alias needs 2·D_r past T. The plant now takes the
  input duty and the table's rising delays, and the model's count beside the RTL's reads
  them the same way. With the doubling RTL every case in the two bands parks as too slow.
- **A lol count of 1 stopped TRACK.** Every TRACK decision has a run length of at least
  one, so the first one raised `lol` and started a new search. The register clamps the
  count to 2 to 15.
- **The offset walk took up to 126 controller cycles from −31 to +31, not 77.** Next to
  a coarse boundary a TRACK correction against the walk's direction needs the chain that
  the walk has just shifted back where it was, and the walk then shifts it again. The
  model and the RTL agree cycle for cycle on the committed tables. Pinning the chain for
  the walk would delay the correction, which the lock must not wait for, so the walk
  keeps the lazy chain rule and the datasheet and design review state 126 cycles.
- **`lock` read 1 with stale codes when a stopped clock returned.** `lock` was `lock_q`
  gated by `ck_alive`, and `lock_q` clears only on the first `ck_ctl` edge that sees
  `lost_sync`. On the transistor core `ck_alive` mostly returns before that edge, so a
  loop locked before the stop showed `lock` again for the gap, and the status read on
  that edge gave TRACK with `lock` 1. The logic bench's stopped-clock step returned the
  clock first and missed it. Its cases `alive_first_3g2` and `alive_first_1g6` raise
  `ck_alive` 0.44 and 1.5 ns ahead of ck_ctl after a 30 ns stop, and on the RTL of commit
  d5e510c both read `lock` 1 there and a status lock bit of 1 on that edge. `lock` is now
  also gated by `lost_sync`, and both cases hold the pin and the bit low until the relock
  in WAKE.
- **SEARCH moved the chain that carried the weight.** Every probe was placed with both
  chains at once, so a probe to another tap of the same chain (c = 1 to 3, 3 to 7, and 7
  to 5 in the bisection) shifted the chain that carried the whole weight. The line bench's
  walk and its glitch row step codes as TRACK does, so no bench saw it. The `glitch`
  bench now drives the selects through the cold search's first such step (c = 1 to 3),
  as the model's controller steps them, with each change at four phases of ck0. On the
  controller of commit d5e510c the step's one change, about 50 ps after ck0 rose, left a
  partial pulse on ck_out at TT, SS and FF (to 0.388, 0.349 and 0.486 V), and the step
  c = 3 to 7 at the same phase three pulses at TT, the narrowest 37.3 ps (schematic, the
  bench's search run outside CI). Both lines now walk to each probe and to the result one
  coarse step an edge by the lazy chain rule, and the same run reads no glitch at TT, SS
  and FF. The walks lengthen the search to at most 91 controller cycles. The `model`
  bench at TT reads cold lock after 308 and 228 input cycles at 1.6 and 3.2 GHz (200 and
  180 before) and 456 at worst at 45 and 55% duty (256). In the phase-domain model on the
  logic bench's line tables, cold lock at 1.6 GHz went from 204/200/244 to 312/276/436
  input cycles (TT/SS/FF), and the worst at 45 and 55% duty from 256/208/256 to
  456/292/456, against 512. A walk from the running code to c = 0 at the start of a
  search was tried as well, and the logic bench's search command from the park at 184 at
  FF then took 576 input cycles to lock, against 512. The start of a search from a running
  loop therefore still places code 0 in one edge.

## Loop

- **The transistor loop is slow to simulate.** The BSIM-CMG device evaluation takes
  most of the time, at about 40 to 55 CPU seconds per ns of simulated time for the
  whole loop at a 1 ps step. The first TT run took 45 minutes in all, over the 30-minute
  budget of a corner. The line was cut down to fewer devices, the lock code is now
  estimated from one static run instead of a bisection, and the register writes before
  the wake were packed closer. The TT loop run then took 24.6 CPU minutes, and the
  whole bench 28.4.

- **The loop bench ran over its CPU budget.** Its register writes were held 1.5 ck_ctl
  cycles and spaced 1.75, to span an edge whatever div4's phase, so standby was released
  10.3 ns in. TRACK then ran two limit-cycle periods, for a 47.8 ns loop run (36 to 42
  CPU minutes a corner under KLU), and the mismatch run followed it. A looser XSPICE
  truncation tolerance and saving only the probed signals gained nothing, and 1.5 ps
  steps saved 27% but moved the systematic error by 0.3 ps. The register port now changes
  0.2 T after a source edge, half an input cycle from any ck_ctl edge, so each write is
  held one cycle and the writes follow the reset synchroniser back to back. Standby is
  released with the first write, and STANDBY is left on the LOAD edge. The run ends after
  two TRACK corrections, and the mismatch run goes beside it in a second process. The
  loop run is 30.5 ns (31.7k time points against 49.7k), 30 to 34 CPU minutes a corner
  on a machine loaded at 7 to 10 on 8 cores. What remains over the plan's 30 minutes
  stands in `signoff/pending` (`loop_cpu`).
- **A positive `delvtrand` makes this BSIM-CMG device faster.** It lowers |Vth|, so
  +30 mV on every device of line A shortens its delay by about 4 ps. The mismatch run's
  known-answer check expects the shifted line to be faster.
- **The mismatch cores glitched when started from a supply ramp.** The idle chains settle
  from the far end about one line delay after the ramp, which the first clock edge met. A
  settling run now writes the node voltages, and every seed deck starts from them with
  `.ic` and no `uic`. With `uic` the uncharged devices pulled the given nodes to about
  vdd/2 at the start.
- **The WAKE limit-cycle span read three steps.** It was counted from settling and took in
  the last approach steps. It is now counted from the first reversal.
- **The loop run showed half a TRACK limit-cycle period.** It ended after two TRACK
  corrections. It now starts 6 fine steps off with a WAKE of 10 and ends after three
  TRACK corrections in the same 30.5 ns, one whole period at TT, SS and FF. The model's
  error moved from 8.9/4.2/2.9% to 10.8/6.1/4.9% (TT/SS/FF, runs outside CI), dither
  stayed as it was, and the systematic error moved by up to 0.06 ps.
- **Larger mismatch decks cost more CPU a core.** Decks of 18, 6 and 3 cores took 705, 530
  and 469 CPU seconds at TT, because the cores of one deck share its time steps. Decks
  hold 3 cores, and the nominal delay moved by 0.04 ps.
- **The rising edge's mismatch was taken as half the lines' difference.** The loop holds
  only a_fall + b_fall, so the rising edge's error per seed is a_rise − (a_fall + b_fall)/2.
  On the same 16 seeds the quarter error went from 2.46/1.73/2.46 to 3.03/2.94/3.35 ps
  (TT/SS/FF, mismatch runs outside CI with the systematic errors of the CI run of commit
  3d9d2d0), over the stretch row's 3 ps at TT and FF and within the 5 ps limit.

## Model

- **The controller's wake is three cycles longer than the plan's relock budget.** The RTL
  reaches `lock` after 8 + 4·(n + b + 5) input cycles for a drift of n steps over b
  boundaries, where the plan has 8 + 4·(n + 2 + b). STANDBY's exit edge and WAKE's two
  flush cycles were left out of the budget. The relock rows hold (36 to 76 cycles at the
  corners), and the budget stays a listed miss in `tests/test_model.py`.
- **The core deck found no operating point at FF under KLU.** The periodic-detector run
  now starts from a supply ramp.
- **The detector's flip point sits 3.2 to 4.0 ps from the source edges' crossing**, so a
  search span of ±4 ps nearly missed it. The span is ±8 ps.
- **Runs closer to the flip than the search bracket gave an 11 ps time constant at SS.**
  The fit now uses runs 50 to 400 fs off the flip point, which gives 5.0 ps.
- **The first circuit fault left every row passing.** Chain loads typed ten times too
  small still let the line reach the 1.6 GHz end at FF (158 ps against 156 ps). The fault
  that stands is a chain stage wired to the wrong tap.

- **Every line deck of the model bench spent 1,000 to 2,000 Newton iterations** (6 to 14
  CPU s) on its operating point. One settling run now writes the node voltages, which
  every later deck takes as nodesets, so each operating point takes about 5 iterations,
  and the delays are unchanged within 0.0002 fs.
- **Sharing one kit buffer among the held selects moved the line's delays** by up to
  30 fs, and `relock_cycles_1g6` at SS by 8 cycles, so each select keeps its own buffer
  in the model bench's decks.
- **The flop's time-constant runs overwrote the detector's run folders** (both were named
  `tau_lead0` and so on). They are now `flop_tau_*`. No figure had changed.
- **The model bench ran serially in CI's faults phase.** It chose its extra runs from the
  load average when it started, which still counted the benches just ended. It now always
  starts them at its lowered priority.
- **The input-jitter transfer read 0.85 and 1.04 at 100 MHz.** The modulation falls on
  TRACK's limit cycle there (eight controller cycles at 3.2 GHz), and the component at
  that frequency held the limit cycle's own. The unmodulated run's output is now taken out
  first.
- **The core at code 120 at SS found no operating point for the 45% duty check**
  ("timestep too small" at `ck_in` under KLU). The run starts from a supply ramp with
  `uic`, as the periodic run does.
- **The 45% duty check read nine decisions at TT.** After the supply ramp ckfb came up
  low, and the decision reader counts from ckfb's first rise after its first fall. The run
  now holds one spare cycle.

- **The jitter transfer at 100 MHz depends on where the cold lock leaves the limit
  cycle.** 100 MHz at 3.2 GHz falls on a harmonic of TRACK's limit cycle, and the
  modulation flips some of its decisions at some of its phases, which taking out the
  unmodulated run does not cancel. With the walking search the model's settle of 256
  cycles ends at such a phase, and the stubbed line reads a gain of 1.06 against 1 ± 0.02
  (the old search read 1.0 to 1.25 over settles of 248 to 263 cycles). The cases at the
  default settle stay in `tests/test_model.py` and `tests/test_model_bench.py` as listed
  misses, and a case at a settle of 252 cycles, where nothing flips, passes.

## Controller flow

Figures here are from the `flow` bench on the routed layout, with OpenSTA at the kit's
slow corner (0.63 V, 100 °C) and a 5% derate.

- **The decision logic behind `lead_fall` missed its half cycle.** The path from the
  falling-edge sample through the ±1 code and the chain-move compare to the select flops
  missed by about 440 ps with the kit's RVT cells and the platform's adder map, which
  places FAx1 and HAxp5 cells. Without the adder map it missed by about 170 ps at
  floorplan. The flow now maps adders with the other logic and uses LVT cells, and the
  path meets with 22.9 ps to spare. That slack was all that the first `lead` flop had to
  resolve at this corner, where the MTBF took 460 ps. `lead_fall` now only selects
  between two next states computed from registered state (`doc/registers.md`, Lead
  sample), and the routed paths leave it 374.8 ps against the SDC's 370 ps.
- **Synthesis dropped the kept selection module by name.** `SYNTH_KEEP_MODULES =
  qdll_lead_select` stopped synthesis with "No such module", because yosys-slang names
  the module `qdll_lead_select$qdll_ctrl.select`. The RTL marks the module
  `(* keep_hierarchy *)` instead.
- **A lead resolution bound of 400 ps could not be met.** The routed paths left 386.7 ps
  and repair could not close the gap: the tree from `lead_fall` to 91 flops costs about
  66 ps of clock-to-output, 18 to 24 ps of inverter, 60 ps of buffers, one AO21 and 20 ps
  of set-up, and the inverted-clock flop gets its clock later than the capture flops. The
  SDC's bound is 370 ps.
- **The SDC's single-flop query matched a tie cell.** `get_cells lead_fall*` also matched
  the TIEHI cell that the flow places for the flop's set pin, and the sign-off STA
  stopped. The SDC selects `lead_fall*/CLK`.
- **OpenROAD's STA reused a path end.** A path end from `find_timing_paths` is reused by
  the next query, which printed the hold slack as lead's set-up slack. `flow/sta.tcl`
  prints each slack at once, and takes the resolution as the max-delay slack plus
  `lead_resolution`.
- **The lead window's delays were taken before the port's driver.** `d_fall` came from
  div4's output and `d_lead` from the lead buffer's output, while OpenSTA adds only part
  of the driving cell's delay at the ports (9.7 to 12.2 ps at ck_ctl, 1.4 to 2.2 ps at
  lead, slow corner). Both are now measured after the kit buffer, and d_fall at SS went
  from 25.9 to 37.5 ps.
- **The clock tree took most of the codes' budget.** The codes must leave within
  244.5 ps of ck_ctl at the port. The default root (BUFx8) gave 80 ps edges and 113 ps
  of insertion delay, which left 9 ps. A tree of BUFx12f to BUFx24 gave 107 ps and
  15 ps of slack, at 253 µW (see the tree sized to its flops below).
- **OpenROAD crashed counting fanout violations** in a fresh session after any timing
  update. `flow/sta.tcl` runs `report_check_types -max_fanout` first.
- **Detailed routing takes two thirds of the flow's CPU time.** At 55% utilization the
  flow took 24.4 CPU minutes, and at 30% the slow-corner setup slack fell to −4 ps. At
  40% the router's first three iterations reroute every box that holds a violation (653,
  81 and 34), and the route closes at the fourth. One site of cell padding in detailed
  placement, or M5 as the top routing layer, left violations after the fourth iteration,
  and the router's stubborn-tiles pass then raised routing from 15.7 to 22.3 and 17.1 CPU
  minutes, so both were dropped. The router now takes the access points that global
  routing stored (the same DEF, byte for byte), and its thread count, 4 to 8, is chosen
  from the load when it starts. The `flow` bench took 7.3 minutes and 18.6 CPU minutes on
  6 router threads against 12.3 minutes and 24.2 on 4 (runs outside CI at different
  loads, routed layout). A change to the RTL or SDC can move the route into a
  stubborn-tiles pass, which cost 3 to 9 CPU minutes here.

- **OpenSTA's driving cell at ck_ctl is 11 ps faster than the buffer it stands for.**
  The LVT BUFx2 at the kit's slow Liberty gives 14.15 ps into the routed clock net, and the
  schematic's RVT buffer takes 25.5 ps into the same 4.36 fF at SS. The codes' budget
  counts from ck_ctl at div4's output, so OpenSTA places the clock tree 11 ps early.
  Taking that out of the budget (output delay 1017.5 ps) re-placed the controller and
  failed the slow corner by 4.87 ps on sel_o[9]. The budget stands, because its 45 ps for
  the select buffer is 26 ps more than the 16.3 to 18.4 ps that the buffer takes into both
  lines' selects, and the SDC says so. The boundary next to the 3.2 GHz code walked at the
  routed arrivals showed no glitch (datasheet, Walk through every coarse boundary).

- **The clock tree drew 253 µW at TT, more than the 142 flops that it clocks.** The BUFx12f
  root and 16 BUFx24 leaves took most of it, part of that in driving 15 inverters that CTS
  added as dummy loads to even out the leaves. Below 200 sinks CTS does not cluster, and its H-tree
  stops at 16 leaves whatever the buffers (CTS_CLUSTER_SIZE 24 changed nothing), so the
  trees tried differ only in their cells and dummy loads. Each was run to global routing
  and read by OpenSTA with parasitics estimated from placement, the clock group at TT with
  the default activity and the worst slack of the codes and from `lead_fall` at the slow
  corner with the 5% derate.

  | tree | clock group at TT (µW) | code slack, slow (ps) | `lead_fall` slack, slow (ps) |
  |---|---|---|---|
  | BUFx12f root, BUFx24 leaves, dummy loads (old) | 255 | 8.1 | 11.3 |
  | BUFx12f root, BUFx24 leaves | 220 | 10.6 | 10.3 |
  | BUFx4f only, dummy loads | 118 | −10.3 | 14.8 |
  | BUFx4f only | 79 | 1.2 | 10.4 |
  | BUFx8 root, BUFx4 leaves | 75 | 10.9 | 7.1 |
  | BUFx12f root, BUFx6f leaves | 94 | 15.6 | 11.4 |
  | BUFx12f root, BUFx4f leaves | 80 | 12.9 | 11.0 |
  | BUFx12f root, BUFx4 leaves | 77 | 8.6 | 7.4 |
  | BUFx12f root, BUFx2 leaves | 65 | 16.0 | 5.5 |

  The flow now builds the tree with BUFx4f leaves. On the routed layout (`flow/run.sh`
  with its SPEF, runs outside CI) the clock group fell from 253 to 78 µW at TT, the codes'
  slack at the slow corner rose from 15.6 to 24.6 ps, and `lead_fall` leaves 380.0 ps
  against the SDC's 370 ps (383.6 ps before). BUFx2 leaves gave 63 µW but only 376.8 ps,
  and the offset mode will add flops behind `lead_fall`, so the 15 µW buy back 3.2 ps of
  its margin. The BUFx12f root keeps the routed load at the `ck_ctl` port at 4.57 fF
  (4.55 fF before). The div4 deck still held 4.4 fF from an earlier route and now holds
  4.6 fF, which moved `d_fall` at SS, 125 °C and 0.665 V from 52.1 to 52.7 ps and its
  margin in the SDC's window from 1.89 to 1.31 ps (div4 bench, schematic).
- **Clock gates on the host registers cost the codes their budget.** Yosys's `clockgate`,
  run in the flow's synthesis hook, gates the four host registers (`n_bw`, `lol_count`,
  `wake_count`, `preset`, 24 flops) with four ICGx1 cells and leaves the RTL as it is. The
  search state takes its next value through `qdll_lead_select`, so synthesis finds no
  enable for it, and a gate on it would put `lead_fall` in front of the gate's enable,
  which left 247 ps of the 370 ps resolution time in one trial. On the synthesized
  netlist with a locked TRACK activity the four gates took the controller from 204.7 to
  182.3 µW. After CTS, though, the gates were taken for macros, the register tree was split
  off and the two were balanced with a delay buffer, so every flop got its clock about
  45 ps later, and the codes missed their 244.5 ps budget by 17.5 to 25.8 ps at the slow
  corner. The clocks are not gated.
- **A synthesis hook that flattened the controller dissolved the lead selection.** The
  first clock-gating hook removed every `keep_hierarchy` before synthesis, so
  `qdll_lead_select` was merged into the decision logic, and the paths from `lead_fall`
  grew to five gate levels and missed the SDC's bound by 113.5 ps at the slow corner. A
  hook in the flow's synthesis must leave the hierarchy as the RTL marks it.
- **The offset mode's first controller missed the lead bound by 6.6 ps.** Both lines'
  selects, k, the applied offset and the pending flags went through the lead selection,
  129 flops against 91, and the controller grew from 2990 to 5063 cells on a larger die.
  The routed paths from `lead_fall` left 363.4 ps against the SDC's 370 ps at the slow
  corner. Taking k and the offset off flops (both are decoded from the lines' selects)
  and moving the bits that never depend on the sample out of the selection cut it to 99
  flops, but left 362.4 ps, because the select tree's wires grew with the die. Feeding
  `lead_fall` and its inverse to the module as two ports, so that each bit maps to one
  AO22 gate, gave 381.0 ps. Every run is in `doc/registers.md`, Lead sample.

## Benches and kit

- **The power bench costed the controller on other cells than the layout's.** It
  synthesized the controller with the kit's RVT cells, while the flow places LVT cells,
  whose TT Liberty gives about ten times the leakage (2.8 nW against 0.3 nW for
  DFFASRHQNx1). The bench now takes the threshold flavour from the flow's configuration.
  The kit has Verilog models at RVT only, so the activity run simulates the netlist with
  each cell named as its RVT twin. At TT the controller's share rose from 195.9 to
  205.7 µW (runs outside CI).
- **The power bench's core gave no operating point with the 6-fin chain gates** at TT,
  under KLU and the default solver alike (CI run of commit 97fcc7d and a run outside CI),
  while the same core with the dummy's two chain gates at 4 fins solved. The power run
  now repeats from a supply ramp with `uic`, as the loop bench's loop deck starts, when
  its operating point fails.
- **The ripple bench ran past its 15-minute time-out at every corner** in the CI run of
  commit 97fcc7d, where ten runs and the unit tests shared the cores and the bench ran at
  lowered priority. It took 6.4 to 6.9 CPU minutes in the run of commit 3d9d2d0, and its
  time-out became 30 minutes. In the CI run of commit c206124, on a machine about 1.8
  times slower (6.9 CPU minutes at TT), it waited 28 minutes at TT and SS behind the loop
  and line runs and ran past 30 at FF, which made that run fail. Its time-out is 60
  minutes now, and so is the glitch bench's, which took 23 to 25 minutes a corner there.
- **The model bench's periodic run read as short at FF with the 6-fin chains.** The deck
  printed its stop time to six digits, 4 to 5 fs before the unrounded stop, which the
  read-back check then compared against. The bench now rounds the stop time once and
  uses it for both.
- **The line bench's settling run lost 5.6 CPU minutes at FF** when KLU found no
  operating point before the default solver took over. It now runs on the default
  solver alone, in 2 to 16 CPU seconds, with node voltages within 1 µV of KLU's.
- **CI's flow started 32 minutes in and ended last.** signoff starts runs in the order of
  the rows, and the flow is the fifteenth. signoff now runs ten benches at a time with
  the unit tests beside it, and the fault `line_stage_tap`, which reran the model bench
  at every corner, is judged on a copy of `cold_lock_1g6` at the typical corner.
- **The model bench's coarse run failed at SS with doubled wire loads.** Its 40 ps test
  pulse came out of the line at code 184 only 28 ps wide, and outbuf reached 0.36 V, so
  the last output edge was missing. The pulse is 60 ps wide. A clock in range is high
  for at least 156 ps.
- **No one solver serves every line run of the model bench.** KLU stalled the fine line
  run at SS, −40 °C and 0.665 V (a crossing run), where the default solver finishes it in
  about 2 CPU minutes, and the default solver finds no operating point for the fine run
  at FF, where KLU does. The line runs now start on the default solver and repeat under
  KLU when the operating point fails. The detector and core runs use KLU.
- **The kit's extracted BUFx2 gives ngspice no operating point.** Decks holding it
  stalled in their first picoseconds or ended with NaN on every node. The cell is now
  taken from the kit's CDL netlist (`qdll/kit.py`), with the same ports.
- **The behavioural line had no DC solution.** Its ramp and hold nodes floated. The
  ramps now bend toward a high rail and carry a 1 nS leak.
- **The detector bench had no DC operating point.** TSPC outputs float and the held
  latches are bistable. The bench starts the clock high and sets the state nodes with
  `.ic`.
- **A fixed 2 ps time step moved the line delay by 2.4 ps** against 0.5 ps steps, and
  1 ps steps by 1.7 ps (trap). The loop bench runs at 1 ps. The lock point follows the
  simulated delays, so the loop's own figures are consistent, but absolute delays carry
  this bias.
- **The ripple run stopped at FF with 2 ps steps** ("timestep too small" at ck_in on the
  falling output edge), under KLU, the default solver, trap and gear alike. The ripple
  bench takes 1.5 ps steps. The insertion delay moves by about 0.5 ps between 0.5 and
  1 ps steps at TT, and the jitter, a difference of edges, by under 2%.
- **Background sweeps at low priority still slowed CI to a third.** Each sweep was
  started in its own session, and the kernel shares the processor between sessions
  before it applies `nice`, so three niced sweeps took as much as the whole CI run. CI
  was restarted with nothing else running, and sweeps stay off the machine while CI runs.
- **CI took 67 minutes against its 60.** Up to fifteen ngspice processes shared the 8
  cores, so the three loop runs, the longest, got about two thirds of a core each. The
  line bench also simulated a whole line B behind line A in its sweeps. The sweeps now
  take the walk's deck, with `dummy` and the feedback copies on ck90 as in the core, and
  every delay is 0.15 ps longer. The model bench runs its detector and its temperature
  and jitter runs beside the line runs only where the load average leaves cores free,
  and every command bench but the loop's, and the loop's mismatch run, lower their
  priority, so that the loop runs keep their cores.
- **The model bench at FF ran past its 30-minute time-out in CI** (commit d7d7ce1). With
  the loop runs holding their cores, the model bench ran its runs one after another at a
  lower priority, and at FF it was in its last runs when signoff stopped it. Every model
  row then had no figure, and the fault `line_stage_tap` could not show its row failing
  on the fault alone. Its time-out is 60 minutes, like the loop and line benches'.
- **The run times that the line and model benches print as CPU time are wall-clock
  times.** They are ngspice's "Total analysis time", which matches the CPU time on an
  idle core and grows with the load: 303 s for the line's coarse run at TT on a machine
  at a load of 8, 586 s in CI at a load of 12. `qdll.spice.run` now reaps each ngspice
  process with `wait4` and returns its CPU time with the log, and the line bench prints
  `cpu_minutes` and each part's CPU seconds. At SS the line bench took 28.6 CPU minutes
  before the changes of the next entry, where CI had printed 53.
- **Every line deck spent 10 to 16 CPU seconds on its operating point.** The seeded
  levels left ngspice on dynamic gmin stepping (1,000 to 1,560 iterations at SS).
  Voltages settled at another code did not help, because entry-gate and slice stack
  nodes differ by up to 0.6 V with their selects. One settling run at code 4 now writes
  the node voltages, and each deck copies every select-dependent net from its
  counterpart at the same select level, so the operating point takes 5 to 12 iterations
  and the delay table is unchanged. The walk's static table takes the walked codes that
  the coarse and fine sweeps already hold, and the walk ends two input cycles after the
  last change. The line bench at SS went from 28.6 to 26.3 CPU minutes, its walk from
  18.7 to 15.6, with every printed figure unchanged.
- **A `.nodeset` under KLU on a net driven only by sources and XSPICE inputs aborts the
  run** ("KLU mode cannot create a new element", then "no such vector"). The settled
  voltages leave out `src` and every `_src` and `_next` net.
- **Larger steps for the clkdet and div4 decks stopped on "timestep too small" at ck_in.**
  2 ps steps cut their CPU time to 40% and 70% with figures within 0.3% at TT, but ended
  early in 2 of clkdet's 15 runs and 1 of div4's. Both stay at 1 ps.
- **The controller's clock pins load `ck_ctl` with 65.9 fF before routing.** The power
  bench puts that load on div4's output, because OpenSTA leaves out the power of nets
  driven by an input port, so div4 carries the clock pins' charge (29.3 µW against
  3.8 µW with one buffer as its load). Its output inverter then rises in 330 ps, and
  ck_ctl crosses 179 ps after the input's falling edge, against 34 ps with the one kit
  buffer that the loop, model and flop benches put on ck_ctl. The power bench now
  loads div4 with the laid-out `ck_ctl` net, the clock tree's root buffer and its wire
  (about 7 fF with the global route's estimate), and div4 draws 6.5 µW.
- **"Timestep too small" at ck_in comes from the device models, not from the source
  edge.** ngspice's OSDI loader evaluates a device at the last iterate, so after a step
  fails, the retry starts from the failed point, and BSIM-CMG has no voltage limiting to
  pull it back. Every retry then fails down to the smallest step. A 1 mΩ source
  resistor, 10 to 20 fF at ck_in, itl4, gmin, xmu and reltol 1e-4 did not prevent it at
  2 ps steps, and gear avoided it once but moved clkdet's hold level by 1.7%. Steps stay
  at 1 ps wherever anything switches. At 2 ps, d_fall moved by 2.1% at TT, not the 0.3%
  written above.
- **The div4 and clkdet decks simulated what no figure read.** Every divider copy settles
  in its first period, so the 32 cycles of 3.2 GHz in the 10.1 ns run repeated the same
  lags and power. The deck now holds one set of the four power-up copies and runs 16
  cycles at each rate, one rate after the other (31 against 46 CPU seconds at SS). The
  clkdet deck lets the step grow only while the clock is stopped, from 0.5 ns after the
  controller's copy of ck_alive has fallen to 0.2 ns before the clock returns (13 to 18
  against 33 CPU seconds). A trigger on ck_alive itself failed 2 of 15 runs, because the
  Schmitt output and the kit buffer were still switching. Every printed figure moved by
  under 0.03%.
- **`stop when time = X` can miss its time point**, since it compares within a few ulps,
  and a div4 trial then ran into an edge with long steps. The decks use `time >`.
- **`.ic` with `uic` from written node voltages starts BSIM-CMG nodes wrong** (0.35 to
  0.82 V where 0 or vdd was written). The detector and flop runs of the model bench now
  share one run up to their data edge and restart from its node voltages without `uic`,
  holding every node through the operating point, which matched a whole run within
  0.01 fs. A restart of the kick runs moved the first kicked edge by 0.1 ps and raised
  inbuf's thermal jitter from 0.070 to 0.109 ps, so the kick runs do not restart.
- **The model bench's line sweeps ran at reltol 1e-4** with a warm cycle and a 100 ps
  lead-in that no figure needed. At 1e-3 without them every figure that a row or the model takes moved by under 0.3%.
  A 40 ps high time in place of 60 ps moved the fine falling delays by 0.7 to 1.2 ps at
  SS, and 1.5 ps steps in the periodic run moved its core error by 1.9 ps at TT, so both
  stay. The bench took 22 to 25% less CPU at TT and SS.
- **The loop bench's lock probe read the old detector decision after a code change.** Its
  new three-cycle deck changes the code while ck0 is high, and the switching cycle's
  falling edge reached the detector early, so the replica read 3.608 instead of 3.521 ps
  at TT. Each measured falling edge is now paired with the rising edge half a period
  later. The probe deck holds the whole core, because the core with div4 and clkdet cut
  to their input inverters finds no operating point at FF. Only the mismatch decks, which
  start from `.ic`, use the cut core, and its nominal delays moved by under 0.02 ps.
- **A first falling edge from settled voltages is 0.07 to 0.08 ps slower** than one that
  follows a rising edge. The nominal and shifted cores of the mismatch run stay rising
  edge first, so the shift check keeps its figure, and the seeds go falling edge first,
  where the offset cancels out of their spread. The mismatch run took 31 to 51% less CPU.
- **The low-clock settling run of the mismatch cores aborts with steps of 4 ps or more**
  ("timestep too small" at `en`), and it stays at 1 ps.
- **The line bench's coarse sweep held each code for a whole settled cycle.** Its decks ran
  at reltol 1e-4, where the other benches run at ngspice's default, and every coarse code
  waited for the line to empty. The decks now run at 1e-3 (delays within 0.003 ps), and
  the codes whose weight sits on one chain follow each other every 190 ps, with the taps
  moving while the input is low and the output edges matched to the input edges in order.
  Coarse iterations fell from 36k to 20k at SS with the delays within 0.07 ps, and the
  bench from 148k to 120k. Larger steps in the walk decks moved boundary 80's deviation at
  SS from 1.94 to 2.29 ps at 1.5 ps and to 2.75 ps at 2 ps, over the 2.16 ps tolerance,
  and dropping the warm cycle moved the first fine code's rising delay by 0.13 ps, so both
  stay. The walk decks remain three quarters of the bench, 22 input cycles each at the
  controller's cadence and 1 ps steps.
- **CPU time of the same work moves by 15 to 40% with the load.** The fine sweep took 75
  and 104 CPU seconds for the same 16,505 iterations, and the unchanged loop run took 12 to
  19% more CPU in one CI run than in the CI run before it on the same machine. Bench
  changes are compared side by side, or by ngspice's iteration counts, and CI runs on the
  same machine.
