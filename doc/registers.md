# Controller registers

Registers are written on the rising edge of `ck_ctl` while `reg_we` is asserted. Read
data is registered, so it is valid one `ck_ctl` cycle after `reg_addr` is set. Writes
are ignored until the reset synchroniser lets go, two `ck_ctl` cycles after `rst_n`
rises.

| addr | name | access | bits | reset | notes |
|---|---|---|---|---|---|
| 0x0 | N_bw | R/W | [3:0] | 4 | writes below 2 read back 2, above 15 read back 15 |
| 0x1 | wake_count | R/W | [7:0] | 32 | correction cycles after a wake |
| 0x2 | lol count | R/W | [3:0] | 8 | corrections in one direction that raise `lol`, writes below 2 read back 2, above 15 read back 15 |
| 0x3 | preset code | R/W | [7:0] | 0 | clamped to 184 |
| 0x4 | command | W | [0] LOAD, [1] SEARCH | | LOAD acts only while `en` is low, and the next wake starts from the preset code. SEARCH starts a new search from ACQUIRE, TRACK, WAKE or SEARCH, and is ignored in STANDBY and STARTUP. Reads 0. |
| 0x5 | offset | R/W | [7:0] | 0 | two's complement, writes below −31 read back −31, above 31 read back 31 |
| 0x6 | applied offset δ | R | [7:0] | 0 | two's complement |
| 0x8 | code k | R | [7:0] | 0 | |
| 0x9 | chain E tap | R | [7:0] | 0 | line A, even, 0 to 22 |
| 0xA | chain O tap | R | [7:0] | 1 | line A, odd, 1 to 23 |
| 0xB | status | R | [7] offset_pending, [6] oor_fast, [5:3] state, [2] oor, [1] lol, [0] lock | 0 | state 0 STARTUP, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 STANDBY, 5 WAKE. offset_pending is set while the applied offset differs from the offset register. |
| 0xC | wsel | R | [7:0] | 0 | line A |
| 0xD | code of line A | R | [7:0] | 0 | k + δ |
| 0xE | code of line B | R | [7:0] | 0 | k − δ |

`oor_fast` is also a port of `qdll_ctrl`. It is meaningful only while `oor` is set: 1
when the input is too fast for code 0, 0 when it is too slow for code 184. The d_cosim
wrapper leaves it unconnected, so the co-simulated controller keeps its port vectors.

## Sequence timing

`lead` is sampled on the falling edge of `ck_ctl` and taken on the next rising edge,
where every decision is made and every code change is registered. The lines see a new
code one cycle before the read-back register at 0x8 shows it. Counts below are
controller cycles, with input cycles (four to a controller cycle) in parentheses.

| state | length | notes |
|---|---|---|
| reset synchroniser | 2 (8) | `en` rises one cycle after it lets go |
| STARTUP | 8 (32) | lines enabled, codes held |
| SEARCH, walk to a probe | 1 (4) a coarse step, and 1 (4) for each chain move | the first edge is the decision edge of the probe before |
| SEARCH, each probe | 4 (16) from the walk's last step | 1 settle cycle, then 3 samples voted by majority |
| SEARCH, result | 1 (4) from the walk's last step | the result settles, then ACQUIRE |
| SEARCH, whole | at most 91 (364) to a result, 67 (268) to a park | 2 to 10 probes for a result, 1 or 7 for a park |
| ACQUIRE | 1 (4) a correction | until the first reversal |
| TRACK | N_bw (4·N_bw) a correction, 4 (16) by default | |
| WAKE | 2 (8) flush, then wake_count (4·wake_count), 32 (128) by default | then TRACK |

A step that needs a chain move waits one cycle: the idle chain shifts first and the
step follows at the next edge. ACQUIRE and WAKE take their next decision after it, and
in WAKE that cycle counts towards wake_count. TRACK keeps its N_bw cadence.

## Lead sample

`lead_fall` does not feed the decision logic. The next state is computed twice from
registered state and the register port, once as if the sample were 0 and once as if it
were 1, and `lead_fall` selects between the two through one 2:1 selection in front of
each of the 99 flops that depend on it (`qdll_lead_select`, kept as a module of its own
through synthesis, so that ABC cannot fold the selection back into the logic). Behaviour
and cycle counts are those of a single decision path: a Yosys equivalence check
(`equiv_simple` and `equiv_induct` on the previous and the new RTL) proved every register
and output equal when the selection was introduced, and the logic bench, the reset test
and the controller testbenches pass unchanged.

The offset mode adds line B's 32 select flops behind the selection. We kept the set small
in three ways, none of which changes an output:

- k and δ have no flops. Each line's code is decoded from its own `sel_e`, `sel_o` and
  `wsel`, and k and δ follow from the two codes.
- The flush and timer counters, `have_last`, the interval counter, the search phase and
  the rearm reference bypass the selection, because they never depend on the sample. The
  interval is reloaded outside TRACK, the phase is cleared outside SEARCH, and the
  reference takes the code in the cycle after a search ends, so that each holds its old
  value wherever the rules read it.
- A waiting correction keeps its direction in `last_up`, which always equals it.

`lead_fall` and its inverse enter the module as two ports. Each bit then maps to one
AO22 gate behind the select tree, where a single select input had given an AND2 ahead of
an AO21. A simulation with `lead` unknown therefore gives unknown next states even where
both candidates agree, so testbenches drive `lead` from time 0.

| flow bench at the slow corner, routed, 5% derate | flops behind the selection | time left to resolve | flow_slack_slow | cells |
|---|---|---|---|---|
| before the offset mode (CI run of commit 65dfe62) | 91 | 379.98 ps | 9.98 ps | 2990 |
| offset mode, 2:1 selection | 129 | 363.38 ps | −6.62 ps | 5063 |
| offset mode, smaller set | 99 | 362.44 ps | −7.56 ps | 4659 |
| offset mode, smaller set and AO22 selection | 99 | 381.00 ps | 10.21 ps | 4694 |

The first two offset-mode rows come from `signoff sim` of the flow bench on earlier
versions of the RTL, one run each, and the last from the flow bench in the signoff run in
.ci/run on a clean clone of commit 36c27ad. Fewer flops alone did not help: the larger controller spreads them
over a larger die, and the tree's buffers and wires grew with it. In the last row the
worst setup path is no longer the lead selection but `wsel_b[7]` to its port (10.21 ps),
and the codes arrive by 217.5 ps against the 244.5 ps budget.

We chose the selection over a second flop on the rising edge. That flop would add a
controller cycle of loop delay, and WAKE's every-cycle corrections could then swing by
±2 steps (Digital Delay Lock Techniques, Sect. 6.6.3). The selection keeps the loop delay,
at the cost of a larger controller.

| routed controller, slow corner, 5% derate | before | after |
|---|---|---|
| cells from `lead_fall` to the worst flop | 13 (`sel_e[2]`) | 6 (`sel_o[0]`): an inverter, four of the select tree's buffers and inverters, one AO21 |
| time left to the first flop to resolve | 22.9 ps | 374.8 ps |
| cells | 2032 | 3099 |
| standard-cell area | 223 um² | 325 um² |

The figures before come from the flow bench on the previous RTL, whose 22.9 ps is also the
figure of the CI run of commit 3d9d2d0, and those after from a `signoff sim` of the flow
bench on this RTL. Both are OpenSTA on the routed layout.

The SDC sets `lead_resolution` to 370 ps and holds every path from `lead_fall` to
T_ctl/2 − 370 ps = 255 ps with a `set_max_delay`. OpenSTA counts both clocks' insertion
delays in that check, as it does in the half-cycle one, so the slack of the max delay plus
370 ps is the time left to resolve. The flow bench prints it as `lead_resolution_ps`, and
the model bench's MTBF takes 370 ps as the first flop's resolution time
(`mtbf_flop_time_ps`). With it the MTBF is 12.4 log10 years at SS and 35.9 at FF (model
bench, schematic, `signoff sim` at each corner), against the 10 that `detector_mtbf`
requires. At 45% input duty the detector has 15.6 ps less to resolve, and the row takes
that worse figure, 11.8 log10 years at SS and 34.6 at FF (model bench, schematic, signoff
run in .ci/run on a clean clone of commit edaf3a3). At SS the flop's time constant is 6.3 ps and may grow to 6.9 ps before the MTBF
falls to 10^10 years (`flop_tau_ps` and `mtbf_flop_tau_limit_ps`). A bound of 400 ps was tried first, and the routed
paths fell 13 ps short of it (386.7 ps left), since the select tree then had to reach 91 flops.

`lead` itself is held to a window against the falling edge of `ck_ctl` (`set_input_delay
-clock_fall`, maximum and minimum), from the divider's and the detector's delays in the
SDC. The detector decides at ck0's rising edge and `lead_fall` samples after ck0 falls, so
the window takes ck0's shorter phase at the supported input duty, 0.45·T: set-up is
tightest at 45% and hold at 55%. OpenSTA checks the set-up and hold of `lead_fall` against it with the clock tree's
insertion delay, and the flow bench prints both slacks (`lead_setup_slack_slow_ps` and
`lead_hold_slack_slow_ps`).

## Offset

Line A runs at code k + δ and line B at k − δ, where δ is the applied offset. The loop
holds the sum of the two lines' delays, so k behaves as before and ck90 moves by about δ
fine steps. Each line has its own `sel_e`, `sel_o` and `wsel` (line B's carry the suffix
`_b`), and `en` is common. With the offset register at 0 both lines carry the same codes,
and every output is the same, cycle for cycle, as in the controller without the offset.

δ walks toward the register by one step a cycle, in TRACK only, on the cycles that have
no correction to make: neither a decision cycle nor a cycle on which a correction waits.
An offset step raises one line's code and lowers the other's at the same edge, so k does
not move. Every step, offset or correction, follows the lazy chain rule on each line's
own code and chains. Where either line's step needs a chain move, the chains that must
move shift that cycle while they carry no weight, and the step is taken on a later cycle.
ck90 therefore never moves by more than one fine step at an edge.

- At N_bw = 4 a walk of 16 steps took 28 cycles in the controller testbench at k = 100,
  with the chain waits and the correction cycles between the steps.
- SEARCH sets δ to 0 on entry and moves both lines together to its probes. ACQUIRE and
  WAKE keep δ and do not walk, and STANDBY holds it. Reset clears δ and the register.
- `lock`, `lol`, the rearm rule and `oor` use k alone.

Every bound is on each line's own code:

- The walk stops where its next step would take either line outside 0 to 184.
- Where a correction would take either line past 0 or 184 while k itself can still move,
  δ first gives way by one step toward 0 and the correction waits (`pending`) until both
  lines can move. `oor` is not set in this case. With k at 0 or 184, δ is 0 and the
  correction is blocked with `oor` as before.
- A preset load sets k to the preset and clips δ, keeping its sign, to the smaller of
  the preset and 184 minus the preset. Both lines are placed as a preset load places
  their own codes.

## Search

SEARCH works on coarse codes with f = 0. It probes c = 0, then c = 1, 3, 7, 11, 15 and 23
until the first probe that reads "too long", and then bisects the last interval down to
adjacent taps. The result is the longest code that read "too short". Nothing is locked
during a search.

Both lines walk to every probe and to the result one coarse step an edge, by the lazy
chain rule that TRACK follows at a boundary. A step hands the whole weight to the other
chain on the neighbouring tap. Where that chain is not there, it shifts first while it
carries no weight, and the step waits one edge, so that the chain has flushed before it
takes the weight. The walk starts on the decision edge of the probe before, and the
probe's settle cycle follows the step that reaches it. A walk of n coarse steps takes n
to 2n edges.

The start of a search places both lines at c = 0 in one edge, as a preset load places
them. From reset the lines are already there. A search that starts from a running loop
(`lol`, the rearm rule or the SEARCH command) moves chains that carry weight on that
edge, and ck_out can glitch there, with `lock` already low.

The probe at c = 11 is there for the input duty cycle d. The detector reads "too long"
only while 2·D_f has passed (1 − d)·T and 2·D_r has not yet passed T, a window d·T wide.
A probe that jumps from below the window to beyond it reads "too short" again, and the
search runs on to c = 23 and parks as too slow. Going from c = 7 straight to 15 did this
at 45% duty at SS from 2.198 to 2.241 GHz and at TT from 3.032 to 3.063 GHz (phase-domain
model on the line tables of the logic bench, 1 MHz steps). With c = 11 in between, every
rate of the same grid from 1.6 to 3.2 GHz locks within 512 input cycles at 45, 50 and 55%
duty on all three tables. The logic bench runs the RTL's search at both ends of the range
at 45 and 55% duty on every table, and at both ends of each band and one rate inside it.

- c = 0 reading "too long" parks the code at 0 with `oor` and `oor_fast` set.
- c = 23 reading "too short" parks the code at 184 with `oor` set and `oor_fast` low.
- A parked search reads back as state SEARCH with `oor` set, and holds its code with
  `lock` low even after the rate comes back in range. It is left by the SEARCH command,
  by reset, by standby, or by a stopped input clock (which restarts STARTUP and then a
  search).
- A wake from a parked code is an ordinary wake. If the rate is back in range, the code
  walks until the rearm rule below starts a search. If it is still out of range, the
  corrections are blocked, and TRACK's `lol` starts a search that parks again.

## Lock, loss of lock and rearm

- `lock` is set at the second reversal after ACQUIRE or WAKE begins, and cleared by
  standby, a stopped clock, `lol` and any entry to SEARCH.
- In TRACK, a run of corrections in one direction as long as the lol count raises `lol`,
  clears `lock` and starts a search. `lol` stays set through that search and clears on
  entry to ACQUIRE or WAKE. Every correction starts a run of one, so a lol count of 1
  would raise `lol` at the first correction in TRACK. The count is therefore held to 2
  or more.
- A reference code is loaded with k on every cycle that `lock` is set, at the end of
  every search (result or park) and at every preset load.
- In ACQUIRE, TRACK or WAKE with `lock` low, the controller starts a search once k is 24
  steps (3 coarse steps) or more from the reference. The reference moves with the locked
  code, so a 40 °C drift (under 12 steps) relocks in WAKE, while a rate change in
  standby, which walks towards 270°, searches again and relocks at 90°.

## Behaviour where the plan is silent

- `oor` is also set when a correction is blocked at code 0 (with `oor_fast`) or at 184
  (without). It clears at the next step taken and on entry to SEARCH.
- ACQUIRE has no `lol`. If the rate leaves the range during ACQUIRE, its corrections are
  blocked at one end, and it stays there with `oor` set until the SEARCH command.
- `lock` is gated by `ck_alive` and by the stop's synchroniser (`lost_sync`). ck_alive
  can return before the first `ck_ctl` edge after a stop, and `lock` stays low until that
  edge has taken the stop. The status read on that edge shows `lock` 0.
- A clock stop, caught by an asynchronous set, sends ACQUIRE, TRACK and WAKE to WAKE, and
  STARTUP or SEARCH back to STARTUP.
- `standby` passes through a two-flop synchroniser.
- A SEARCH command during a search restarts it from c = 0.
