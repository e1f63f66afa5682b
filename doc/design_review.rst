Design review
=============

The plan's review came before any circuit was drawn and worked by reading and arithmetic alone.
Each fault below was shown with a concrete case, and the plan was changed for it. No
limit of the specification was eased. The last column names the bench or run that
covers the fault, and says where that bench comes with a later part; such parts stand in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At SS and 3.2 GHz a mid-range first probe (c = 12) puts 2·D well past T. The
       periodic detector then reads "too short", and the search settles at 270° with
       ``lock`` set and no flag.
     - serious
     - SEARCH probes c = 0, then 1, 3, 7, 15, 23 upward and bisects the last interval,
       so no probe reaches 2·D = T.
     - ``model`` bench cold-lock rows at every corner (counted only when the final 2·D
       is within one coarse step of T/2); ``logic`` bench cold-lock cases with each
       corner's line table at 1.6 and 3.2 GHz; ten transistor reference cycles at
       T < 2·D < 3T/2 (c = 12 at SS) reading "too short" as the model does (row
       ``periodic_detector``).
   * - 2
     - Dmin is about 8 gate delays, not 5. Dmin + s is about 73 ps at SS against
       78.1 ps, and slower devices or doubled wires push it over.
     - serious
     - slvt in the whole clock path, interpolator C mostly device capacitance, budget
       restated as about 10 gate delays, with the fallback levers named (drop the
       restorer, then shorten the exit path).
     - ``line`` bench at SS (``spare_low_steps``, ``dmin_ps``); the slow-cold crossing
       run in ``doc/crossings.md``; the doubled-wire run (``make wire2``, every net at
       0.30 fF) in the datasheet's table of margins with doubled wire loads.
   * - 3
     - At Δt/RC = 1 the fine steps spread from 0.66 to 1.63 LSB, the limit-cycle mean
       sits up to 1.5 ps off, and inbuf skew was missing from the split: 5.2 to 5.5 ps
       against 5 ps.
     - serious
     - Δt/RC ≤ 0.75 at FF (largest step 1.4 LSB), 4 fins in the lines' signal path,
       inbuf rise/fall skew ≤ 0.5 ps, rep within 0.5 ps of inv_fb, budget 4.1 ps. As
       built, rep leads inv_fb by about 1 ps on purpose, because the detector reads
       rep's slower edge late. The combined flip point sits within 0.4 ps of the ideal
       one, which is the figure that enters the budget.
     - ``line`` bench step table and largest fine step at every corner; ``model``
       bench (``pd_offset_ck_ps``); ``loop`` quarter error with its mismatch run.
   * - 4
     - WAKE's fixed 16 corrections followed by four TRACK reversals take 136 to 200
       cycles to declare lock, over the 128-cycle limit; holding ``lock`` through
       standby would hide drift or a rate change.
     - serious
     - ``lock`` clears at standby and is set again at the second reversal after wake,
       while WAKE's every-cycle corrections run on.
     - ``loop`` bench (WAKE from 8 fine steps off, ``lock`` held through the hold
       window); ``model`` bench relock rows; ``logic`` bench drift cases.
   * - 5
     - A reversal just after a coarse boundary moved the idle chain back and gave it
       weight before it flushed: a late edge every 8 cycles and 6 to 7 ps of dither.
     - minor
     - A chain moves only when the next step needs its new tap, and that step waits one
       controller cycle. A reversal never moves a chain.
     - ``line`` bench code walk at the controller's cadence over the boundaries next to
       the 1.6 and 3.2 GHz codes and the first and last boundary, in both directions
       with both chains moving (row ``glitch``); ``make line-walk`` over all 23
       boundaries; Icarus controller testbench, which checks every cycle that a chain
       moves only without weight.
   * - 6
     - A preset written in TRACK moved both chains and ``wsel`` on one edge; presets
       185 to 255 selected no tap; N_bw of 1 was not above the loop delay.
     - minor
     - LOAD acts only while ``en`` is low and is followed by WAKE; preset clamped to
       184; N_bw clamped to 2 to 15.
     - Controller self-check bench (LOAD in TRACK ignored, 200 reads back 184, N_bw 1
       reads back 2).
   * - 7
     - With ``ck_in`` stopped, ``ck_ctl`` stops too, so ``lock`` stays set and drift
       during the stop goes uncorrected.
     - minor
     - ``clkdet`` clears ``lock`` and sends the controller to WAKE when the clock
       returns.
     - ``clkdet`` bench at every corner and at the four crossings (``ck_alive`` holds
       at 1.6 and 3.2 GHz, falls within 20 ns of a stop low or high, rises within
       8 input cycles of the return); ``logic`` bench stopped-clock case, with
       ``ck_alive`` falling 20 ns after the last edge and low for 100 ns in TRACK;
       ``clkdet`` sits in the core of the transistor loop.
   * - 8
     - STARTUP was tabled as 16 input cycles and each probe as 3 controller cycles;
       cold lock came to about 300 cycles, not 220.
     - minor
     - Cycle counts corrected (about 230 cycles with the sampling of finding 9).
     - ``logic`` bench cycle counts of the RTL against the model's controller;
       ``model`` bench cold-lock rows.
   * - 9
     - Sampled once, half an input cycle after the detector, ``lead`` had about 130 ps
       to resolve, an MTBF of seconds at SS.
     - serious
     - ``lead`` is sampled on ck_ctl's falling edge and again on its rising edge: over
       700 ps to resolve and a loop delay of about 3 input cycles.
     - ``loop`` bench (±1 step limit cycle in WAKE); ``model`` bench row
       ``detector_mtbf`` (at least 10^10 years at every corner): the latch's time
       constant from an ``.ac`` analysis at its balance point, the window carried from
       the detector runs nearest the flip along it, the controller's first flop (the
       kit's DFFASRHQNx1) with its own time constant from a transient fit, and the MTBF
       of Digital Delay Lock Techniques, Sect. 6.4.1.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - At SS a wake after a 1.6 to 3.2 GHz rate change starts with 2·D just above T.
       WAKE steps up toward the 270° point about 41 fine steps away, and with a large
       ``wake_count`` (or several short wakes, since codes are held) it gets there and
       sets ``lock``. ``lol`` counts only in TRACK, so it never acts.
     - serious
     - Rule for the controller: the last code held with ``lock`` set is stored, and in
       WAKE or unlocked TRACK the controller searches again once k is 24 steps from it.
     - ``logic`` bench rate-change cases in both directions with the largest
       ``wake_count`` and with repeated short wakes, run through to ``lock`` at 90°.
   * - 11
     - The detector controls only the lines' falling-edge delay. A rise/fall delay
       difference in the line moves the rising edge, on which receive flops sample, by
       the full difference, and a bench that measures only falling edges misses it.
     - serious
     - The quarter error is measured on both output edges, each against the same edge
       of the input, and the worse is reported. The line's rise/fall difference is a
       term of the budget.
     - ``line`` bench (``rise_fall_skew_ps``); ``loop`` bench quarter error on both
       edges.

Review of the first loop
------------------------

The first loop was reviewed against its own runs and waveforms. Each item below was
repaired in the design or its benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - div4 divides by 3 at 1.6 GHz at FF, 125 °C and 0.665 V, a crossing inside the
       specification's ranges. Its slvt dynamic nodes leak through the 312 ps half
       cycle.
     - serious
     - The divider was mended (see ``doc/failures.md``).
     - ``div4`` bench, ratio exactly 4 at 1.6 and 3.2 GHz at every corner and at
       −40 and 125 °C with 0.665 and 0.735 V (rows ``div4_ratio`` and
       ``div4_ratio_crossings``).
   * - ``locked`` rested on the phase alone, and the run ended four controller cycles
       into TRACK with ``lock`` high for about 4 ns. Every dither figure was WAKE's.
     - minor
     - ``locked`` also needs the controller's ``lock`` high through the whole hold
       window, and the run goes on into TRACK for at least two of its limit-cycle
       periods. The bench sets ``wake_count`` and N_bw through the register port and
       prints what it set.
     - ``loop`` bench (``locked``, ``dither_wake_pp_ps``, ``dither_track_pp_ps``).
   * - The ``blocks`` bench's detector figures were taken before the dummy changed,
       and no row read them.
     - minor
     - The ``blocks`` bench was dropped. The ``model`` bench measures the detector's
       offset, window and latch time constant on the final netlist and feeds them to
       the model.
     - ``model`` bench.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The rearm rule's reference never moved. At TT, locked at 3.2 GHz near k = 41,
       a rate change to 1.6 GHz in standby sends WAKE up until the rule starts SEARCH
       at k = 65. The search ends at k = 104, 63 steps from the reference, and since
       ACQUIRE runs without ``lock`` the rule fires again at once, so ``lock`` is
       never set.
     - serious
     - The reference code is loaded with k while ``lock`` is set, at the end of every
       SEARCH and at every preset load.
     - ``logic`` bench rate-change cases in both directions with every corner's line
       table, run through to ``lock`` at 90°; Icarus controller testbench.
   * - 13
     - The walk through every coarse boundary at the controller's cadence is about
       250 ns of one line a corner, 111 to 312 CPU minutes, far over CI's budget.
     - serious
     - CI runs short decks from preset codes under KLU; the walk through every
       boundary is the target ``make line-walk``.
     - ``line`` bench walk a corner in CI (``walk_cpu_s``, ngspice's wall-clock run time,
       27 to 30 minutes at a load of 9 to 12 in the CI run of commit d7d7ce1);
       ``make line-walk``, all 23 boundaries at TT, SS and FF with no glitch (commit
       0847694).
   * - 14
     - With 16 WAKE corrections, a drift of 16 steps over two boundaries takes 136
       input cycles to ``lock``.
     - minor
     - ``wake_count`` resets to 32. A drift of n steps over b boundaries then reaches
       ``lock`` after 8 + 4·(n + 2 + b) input cycles, within 128 for n + b ≤ 28.
     - ``model`` bench relock rows; ``logic`` bench drift case.
   * - 15
     - At 5 GHz the probe c = 0 reads "too short" at every corner, and 1.2 GHz locks
       with the SS and TT tables, so those inputs are not out of range.
     - minor
     - The out-of-range cases use inputs beyond each table's reach, above 1/(4·Dmin)
       and below 1/(4·Dmax).
     - ``logic`` bench out-of-range cases, both ``oor_fast`` values.

Review of the controller, model and corners
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - ``lead_fall`` fed 12 to 20 cell levels of next-state logic before the
       rising-edge flops, while the MTBF gave the first flop 460 ps to resolve. The
       routed controller left it 22.9 ps at the slow corner.
     - serious
     - ``lead_fall`` selects, through one 2:1 selection in front of each flop it
       reaches, between two next states computed from registered state, in a module
       kept through synthesis. The SDC holds those paths with a ``set_max_delay`` from
       its ``lead_resolution`` (370 ps), and the MTBF reads that value from the SDC.
     - ``flow`` bench ``lead_resolution`` row at the slow corner; ``model`` bench
       ``detector_mtbf`` with the SDC's value; ``logic`` bench cases and the Icarus
       reset test on the new RTL.
   * - 17
     - Random jitter was estimated at the 3.2 GHz code only, and the loop's high-pass
       was applied to every stage, inbuf and outbuf included.
     - serious
     - The estimate runs at both ends of the range, at the lock codes and the codes the
       limit cycle visits, and at every code between them. Half of line A's variance
       below the loop's corner stays, and inbuf and outbuf keep all of theirs, from a
       low band edge of 10 kHz.
     - ``model`` bench ``random_jitter_ps`` (worse end) and ``random_jitter_range_ps``
       (worst code between the ends), with figures by block and source.
   * - 18
     - The rising edge's mismatch term was (a_rise − b_rise)/2, with variance 0.5σ²,
       though the loop holds only a_fall + b_fall.
     - serious
     - Each seed's error is taken against the lock condition, (a_fall − b_fall)/2 on the
       falling edge and a_rise − (a_fall + b_fall)/2 on the rising edge, and the row takes
       the worse edge of its |systematic error| + 3σ. The 95% upper bound of each σ
       (chi-square) is printed and gates nothing.
     - ``loop`` bench ``quarter_error_ps``, ``quarter_error_rise_ps``,
       ``quarter_error_fall_ps``; known-answer tests of the per-edge errors.
   * - 19
     - ``lead`` had no arrival window at the controller's first flop, so the flow did
       not check where ck_ctl's falling edge samples it.
     - serious
     - The SDC gives ``lead`` a window against ck_ctl's falling edge from d_fall
       (``div4`` bench) and d_lead (``model`` bench), both measured after the kit buffer,
       which in the ``div4`` bench drives the routed clock net's 4.4 fF.
     - ``flow`` bench set-up and hold slack of the ``lead`` flop at the slow and fast
       corners; rows ``lead_window_d_fall``, ``lead_window_d_fall_crossings`` and
       ``lead_window_d_lead``.
   * - 20
     - The model's controller took N_bw of 0, 1, 2.5 or 16, the MTBF functions a negative
       resolution time, and the model's loop delay could not be set.
     - minor
     - The model clamps N_bw, ``wake_count``, the lol count and the preset as the
       registers do and refuses what is not a number; the MTBF functions refuse negative
       or non-finite times and a window wider than the edges' spread. The loop delay is
       a parameter with the RTL's value as its default. The input-jitter transfer is the
       component at the modulation frequency, at 5 and 20 ps, with the limit cycle's own
       part apart.
     - ``tests/test_model.py`` (limit cycle against Eq. 6.39 and 6.40 of Digital Delay
       Lock Techniques, Sect. 6.6.3, for several N_d and N_bw; bad inputs; the relock
       budget 8 + 4·(n + b + 5)); ``tests/test_mtbf.py``.

Review of the lead selection, the code timing and the input duty
-----------------------------------------------------------------

This review read the controller, the flow's constraints, the line walk, the MTBF and the
register map, and did its arithmetic on the committed line tables. Finding 25 comes from a
second reading of the revised plan's duty text.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The search aliased below 50% input duty. The detector's "too long" window runs
       from 2·D_f = (1 − d)·T to 2·D_r = T, which is d·T wide and not T/2. At SS, 45% and
       2.212 GHz, c = 7 read "too short" (2·D_f 245.4 ps against a low time of
       248.6 ps), c = 15 read "too short" because 2·D_r (455.2 ps) had passed T
       (452.1 ps), c = 23 too, and the search parked as "too slow". The transistor core
       with the codes held read the same at both probes. The model took duty as an offset
       of a T/2 window, so it locked there.
     - serious
     - The search probes c = 11 between 7 and 15, so successive probes stay under
       1/(1 − d) apart at 40 to 60% duty. The model's detector reads "too short" from
       2·D_f after each falling edge of ck0 to 2·D_r after each rising edge, from the
       corner's rise and fall tables. The supported input duty is 45 to 55%, and the
       SDC's ``lead`` window takes the shorter of ck0's two phases, 0.45·T.
     - ``model`` bench ``cold_lock_duty`` (45% and 55%, 1.6 to 3.2 GHz in 10 MHz steps)
       and ``detector_duty`` (ten transistor reference cycles at 45%); ``logic`` bench
       searches at 45% and 55% with every table in the bands that aliased;
       ``tests/test_model.py`` (the SS case parks with the doubling probes and locks with
       the new ones).
   * - 22
     - A lol count of 1 raised ``lol`` at every first TRACK correction, so ``lock``
       never held.
     - minor
     - The lol count is clamped to 2 to 15.
     - ``logic`` bench clamp case; ``tests/test_model.py`` register clamps.
   * - 23
     - Two first budgets were missed and not restated: the detector latch's time constant
       (8.5 ps at SS against 7 ps) and the random jitter (0.38 ps rms at SS against 0.2 ps).
     - minor
     - The as-built figures replace the first budgets. Both rows hold their limits with
       them, and the datasheet gives the latch's time constant and the random jitter by
       source at each corner.
     - ``model`` bench ``detector_mtbf``, ``random_jitter`` and ``random_jitter_range``.
   * - 24
     - The input-jitter transfer mixed in TRACK's limit cycle. At 100 MHz the modulation
       falls on the limit cycle's fundamental at 3.2 GHz, and the gain read 0.85 at 5 ps
       and 1.04 at 20 ps.
     - minor
     - The unmodulated run's output is taken out before the component at the modulation
       frequency is read.
     - ``model`` bench ``jitter_transfer_100mhz`` and ``jitter_transfer_100mhz_20ps``;
       ``tests/test_model.py``.
   * - 25
     - At 40% duty and 1.6 GHz each line must give 187.5 ps, past the FF line's longest
       delay of 179.3 ps, so c = 23 reads "too short" and the search parks as "too slow"
       from 1.600 to 1.673 GHz.
     - serious
     - The supported input duty is 45 to 55%. At 45% and 1.6 GHz the FF line keeps 1.08
       coarse steps spare, and at 55% and 3.2 GHz the SS line keeps 2.86.
     - ``model`` bench ``cold_lock_duty`` at both ends of the range.
   * - 30
     - Locked before a clock stop, ``lock`` read 1 from ``ck_alive``'s return until
       ck_ctl's first edge, and the status read on that edge gave TRACK with ``lock`` 1.
     - minor
     - ``lock`` is also gated by ``lost_sync``.
     - ``logic`` bench ``alive_first_3g2`` and ``alive_first_1g6``.
   * - 31
     - SEARCH moved the weighted chain between probes c = 1, 3 and 7, and ck_out took
       pulses down to 37.3 ps at TT.
     - minor
     - Both lines walk to each probe one coarse step an edge.
     - ``glitch`` bench ``search_glitches``.

The controller's power after routing
------------------------------------

This finding is a measurement, not a reading: OpenSTA on the routed controller of the flow
bench, with its final netlist and parasitics, the kit's TT Liberty and the clock propagated
through the built tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - The power row took the controller from its synthesized netlist with an ideal clock
       (205 µW, 0.3 µW of it clock) and charged the 142 clock pins to div4. The routed
       tree, a BUFx12f root, 16 BUFx24 leaves and 15 dummy loads, drew 253 µW at TT, and
       the routed controller 482 µW, which puts the total over 0.8 mW.
     - serious
     - The ``power`` bench builds the controller through clock-tree synthesis and global
       routing with the flow's configuration, simulates that netlist for its activity
       (95% of its pins or more annotated, its outputs equal to the RTL's in every
       cycle), and loads
       div4 with the laid-out ``ck_ctl`` net. The tree is now 16 BUFx4f leaves under the
       BUFx12f root with no dummy loads. Clock gates on the host registers were tried and
       dropped, because CTS delayed every flop's clock by about 45 ps and the codes missed
       their budget. The controller still draws about twice the plan's 150 µW, and its
       142 asynchronous-reset flops are the largest part (154 µW at TT).
     - ``power`` bench ``power`` (the controller as laid out, split into clock tree,
       sequential and combinational); ``flow`` bench slack rows and ``lead_resolution``.

Review of the offset mode
-------------------------

A second reading of the revised plan's offset mode, with arithmetic on the committed line
tables, found the three faults below before the mode was built. Each fix is in the
controller, the model and the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - The offset's ±16 steps hold only from about 49% to 54% input duty. At FF, 1.6 GHz
       and 45% duty each line must give 171.9 ps, so k = 175.2 and line A at k + 16 would
       need code 191. At SS, 3.2 GHz and 60% duty k = 18, and line B at k − 16 keeps a
       quarter of a coarse step spare.
     - serious
     - The row ``offset_range`` holds at 50% duty. The offset available at 45% and 55% is
       printed beside it, and ``offset_pending`` tells the host that its offset is not
       applied.
     - ``line`` bench ``offset_range`` with ``offset_range_duty45_steps`` and
       ``offset_range_duty55_steps``; ``tests/test_line_bench.py``.
   * - 27
     - Only the loop's corrections were bounded, so the lines' own codes could leave 0 to
       184. At FF, locked at 3.2 GHz with k = 66 and an offset of +31, a preset load of 157
       for 1.6 GHz puts line A at 188, which needs a tap that does not exist. At SS with
       k = 28 and +31 the walk takes line B to 0 and then wraps to 255.
     - serious
     - Every bound is on each line's own code. The walk stops at a code end, a preset load
       clips the applied offset, and a correction that would take either code past an end
       first makes the offset give way by one step toward 0.
     - ``logic`` bench cases ``offset_preset_ff`` and ``offset_end_*`` (each table, both
       lock codes, +31 and −31), with both codes inside 0 to 184 checked every cycle;
       ``tests/test_model.py``.
   * - 28
     - A correction and an offset step on the same edge moved line A by two codes, 4.29 ps
       at SS, and a walk from −31 to +31 took more cycles than the plan said.
     - minor
     - The walk skips every cycle on which TRACK corrects. Each line moves by at most one
       code at an edge. A walk from −31 to +31 takes up to 126 controller cycles in the
       model and the RTL on the committed tables, where the plan estimated 77, because a
       correction against the walk next to a coarse boundary shifts back the chain that
       the walk had just moved.
     - ``logic`` bench cases ``offset_walk_*`` and ``offset_reversed``, with the one-code
       rule checked every cycle and the RTL's codes equal to the model's;
       ``tests/test_model.py`` (a walk to +16 and back counted by hand).
   * - 32
     - ``en`` switched the entry gates at any phase of ck0, so a standby entry or wake cut a ck_out pulse to 30 ps at TT.
     - serious
     - Each line takes ``en`` on two falling edges of its input.
     - ``glitch`` bench ``standby_glitches``.
   * - 33
     - No document gave the insertion delay from ck_in to ck_out beyond T/4, which the loop does not hold.
     - minor
     - The datasheet's pins section gives it at each corner and asks for a matching delay in the data path.
     - ``ripple`` bench path delays.
   * - 34
     - Published cold-lock counts came from the search before it walked, up to 82% fewer cycles, so training time planned from them fell short.
     - minor
     - Counts come from walking-search runs, or captions say they predate it.
     - ``model`` bench cold-lock rows.
