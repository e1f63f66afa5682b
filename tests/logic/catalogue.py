from dataclasses import dataclass, field

CORNERS = ("tt", "ss", "ff")
RATES = {"1g6": 1.6e9, "3g2": 3.2e9}

COLD_LOCK_CYCLES = 512       # input cycles, the specification's cold-lock limit
RELOCK_CYCLES = 128          # input cycles, the specification's relock limit
COUNT_TOLERANCE = 4          # input cycles, one controller cycle between the RTL and the model's controller
DRIFT_KELVIN = {"1g6": 40.0, "3g2": -40.0}   # heating at the long codes, cooling at the short ones
RATE_CHANGE_KELVIN = 10.0    # heating in standby, so 2D sits clear above T after 1.6 to 3.2 GHz
LONG_WAKE = 255
SHORT_WAKE = 4
SHORT_WAKES = 12
DUTIES = (0.45, 0.55)
OFFSET_WALK = 16             # fine steps, the specification's offset range
OFFSET_MAX = 31              # the offset register's clamp
OFFSET_CLAMPS = (-128, -32, 32, 127, 31, -31, 0)
STOP_NS = 30                 # input clock stop with ck_alive back before ck_ctl
ALIVE_LEADS_NS = {"3g2": 0.44, "1g6": 1.5}
WALK_CYCLES = 200            # controller cycles a walk may take; -31 to +31 took up to 126 in the model

# Rates at which a search that went from c = 7 straight to 15 parked as too slow at 45%
# duty, in the model on the committed tables (1 MHz grid: SS 2.198 to 2.241 GHz, TT
# 3.032 to 3.063 GHz, none at FF or at 55%). Both ends and one rate inside each band.
ALIAS_RATES = {("ss", 0.45): (2.198e9, 2.212e9, 2.241e9),
               ("tt", 0.45): (3.032e9, 3.048e9, 3.063e9)}


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    expect: str
    options: dict = field(default_factory=dict)


def rate_name(frequency):
    """1.6e9 as 1g6, 2.212e9 as 2g212."""
    return f"{frequency / 1e9:.3f}".rstrip("0").replace(".", "g")


def catalogue():
    cases = []

    # COLD LOCK
    for corner in CORNERS:
        for rate in RATES:
            cases.append(Case(f"cold_lock_{corner}_{rate}", "cold_lock",
                              f"lock set at 90 degrees within {COLD_LOCK_CYCLES} input cycles of reset",
                              {"corner": corner, "rate": rate}))

    # OUT OF RANGE
    for corner in CORNERS:
        cases.append(Case(f"out_of_range_fast_{corner}", "out_of_range",
                          "input above 1/(4 Dmin): oor and oor_fast set, code parked at 0, lock never set; "
                          f"back at 3.2 GHz the search command gives lock at 90 degrees within {COLD_LOCK_CYCLES} "
                          "input cycles",
                          {"corner": corner, "side": "fast"}))
        cases.append(Case(f"out_of_range_slow_{corner}", "out_of_range",
                          "input below 1/(4 Dmax): oor set, oor_fast low, code parked at the top, lock never set; "
                          f"back at 1.6 GHz the search command gives lock at 90 degrees within {COLD_LOCK_CYCLES} "
                          "input cycles",
                          {"corner": corner, "side": "slow"}))

    # STANDBY WITH DRIFT
    for corner in CORNERS:
        for rate in RATES:
            cases.append(Case(f"drift_relock_{corner}_{rate}", "drift_relock",
                              f"lock set at 90 degrees within {RELOCK_CYCLES} input cycles of the wake "
                              "after a 40 C drift in standby",
                              {"corner": corner, "rate": rate}))

    # RATE CHANGE IN STANDBY
    for corner in CORNERS:
        for start, end in (("1g6", "3g2"), ("3g2", "1g6")):
            for wakes in ("long", "short"):
                how = (f"wake_count {LONG_WAKE}" if wakes == "long"
                       else f"{SHORT_WAKES} wakes of wake_count {SHORT_WAKE}")
                cases.append(Case(f"rate_{start}_to_{end}_{corner}_{wakes}_wake", "rate_change",
                                  f"after a rate change and {RATE_CHANGE_KELVIN:.0f} C of heating in standby, "
                                  f"and {how}: never lock away from 90 degrees, SEARCH again, then lock at 90 degrees",
                                  {"corner": corner, "start": start, "end": end, "wakes": wakes}))

    # SINGLE SCENARIOS AT TT
    cases += [
        Case("stopped_clock", "stopped_clock",
             "ck_alive low for 100 ns in TRACK: lock clears as ck_alive falls, WAKE when the clock returns, "
             f"lock again at 90 degrees within {RELOCK_CYCLES} input cycles",
             {"corner": "tt", "rate": "3g2"}),
    ]
    # ck_alive back ahead of ck_ctl's first edge: the transistor core's largest leads at TT and 3.2 GHz
    # and at FF, 125 C and 1.6 GHz
    for rate, lead_ns in ALIVE_LEADS_NS.items():
        cases.append(Case(f"alive_first_{rate}", "alive_first",
                          f"clock stopped {STOP_NS} ns in TRACK with ck_alive back {lead_ns} ns before ck_ctl's first "
                          "edge: lock and the status lock bit low from the stop until the relock in WAKE, "
                          f"which comes within {RELOCK_CYCLES} input cycles",
                          {"corner": "tt", "rate": rate, "lead_ns": lead_ns}))
    cases += [
        Case("preset_in_track", "preset_in_track",
             "a preset load in TRACK leaves the code and lock alone; the same load in standby starts the wake "
             "from the preset",
             {"corner": "tt", "rate": "3g2"}),
        Case("register_clamps", "register_clamps",
             "N_bw 1 reads 2, N_bw 16 reads 15, preset 200 reads 184",
             {"corner": "tt", "rate": "3g2"}),
        Case("reset_in_lock", "reset_in_lock",
             f"reset in lock clears lock at once, then lock again at 90 degrees within {COLD_LOCK_CYCLES} "
             "input cycles",
             {"corner": "tt", "rate": "1g6"}),
    ]

    # CYCLE COUNTS AGAINST THE MODEL
    for corner in CORNERS:
        for rate in RATES:
            cases.append(Case(f"count_cold_lock_{corner}_{rate}", "count_cold_lock",
                              f"RTL cold-lock count within {COUNT_TOLERANCE} input cycles of the model's controller",
                              {"corner": corner, "rate": rate}))
            cases.append(Case(f"count_relock_{corner}_{rate}", "count_relock",
                              f"RTL relock count after a 40 C drift within {COUNT_TOLERANCE} input cycles "
                              "of the model's controller",
                              {"corner": corner, "rate": rate}))

    # INPUT DUTY
    searches = [(corner, duty, RATES[rate]) for corner in CORNERS for duty in DUTIES for rate in RATES]
    searches += [(corner, duty, frequency) for (corner, duty), rates in ALIAS_RATES.items() for frequency in rates]
    for corner, duty, frequency in searches:
        percent = round(100 * duty)
        cases.append(Case(f"duty_search_{corner}_{percent}_{rate_name(frequency)}", "duty_search",
                          f"at {percent}% input duty, lock with 2D_f within one coarse step of (1 - d)T within "
                          f"{COLD_LOCK_CYCLES} input cycles of reset, and the RTL's count equal to the model's",
                          {"corner": corner, "frequency": frequency, "duty": duty}))

    # LOL COUNT
    cases.append(Case("lol_clamp", "lol_clamp",
                      "lol count 0 and 1 read 2, 16 reads 15; at lol count 2 lock holds in TRACK with no lol",
                      {"corner": "tt", "rate": "3g2"}))

    # OFFSET MODE
    # Every offset case also checks, in every controller cycle, both codes inside 0..184, at
    # most one step a line at an edge outside a placement, and the read-back against the outputs.
    for corner in CORNERS:
        for rate in RATES:
            cases.append(Case(f"offset_walk_{corner}_{rate}", "offset_walk",
                              f"in TRACK the lines walk from 0 to {OFFSET_WALK:+d} and on to {-OFFSET_WALK:+d} "
                              f"within {WALK_CYCLES} controller cycles each, lock held, codes equal to the model's",
                              {"corner": corner, "rate": rate}))
    for corner in CORNERS:
        for rate in RATES:
            for sign, name in ((1, "plus"), (-1, "minus")):
                cases.append(Case(f"offset_end_{corner}_{rate}_{name}", "offset_end",
                                  f"with the register at {sign * OFFSET_MAX:+d} the walk reaches it or stops with a "
                                  "line at its own end, lock held, no oor, codes equal to the model's",
                                  {"corner": corner, "rate": rate, "sign": sign}))
    cases += [
        Case("offset_preset_ff", "offset_preset",
             f"locked at 3.2 GHz with d = {OFFSET_MAX:+d}, a preset load in standby for the 1.6 GHz lock code clips d "
             f"so that both codes stay in 0..184, and the wake at 1.6 GHz locks within {RELOCK_CYCLES} input cycles",
             {"corner": "ff", "rate": "3g2", "end": "1g6"}),
        Case("offset_reversed", "offset_reversed",
             f"a write of {-OFFSET_WALK:+d} half way through the walk to {OFFSET_WALK:+d} turns the walk at once, "
             "lock held, codes equal to the model's",
             {"corner": "tt", "rate": "3g2"}),
        Case("offset_standby", "offset_standby",
             f"standby and wake with d = {OFFSET_WALK:+d} after a 40 C drift: d held, lock within {RELOCK_CYCLES} "
             "input cycles of the wake",
             {"corner": "tt", "rate": "3g2"}),
        Case("offset_stopped_clock", "offset_stopped_clock",
             f"ck_alive low for 100 ns in TRACK with d = {OFFSET_WALK:+d}: lock clears, WAKE, lock again within "
             f"{RELOCK_CYCLES} input cycles, d held",
             {"corner": "tt", "rate": "3g2"}),
        Case("offset_search", "offset_search",
             f"a search command with d = {OFFSET_WALK:+d}: d = 0 outside TRACK, lock within {COLD_LOCK_CYCLES} input "
             f"cycles, then d walks back to {OFFSET_WALK:+d}",
             {"corner": "tt", "rate": "3g2"}),
        Case("offset_rate_standby", "offset_rate",
             f"a rate change from 1.6 to 3.2 GHz in standby with d = {OFFSET_WALK:+d}: SEARCH again, lock at 90 "
             f"degrees, d walks back to {OFFSET_WALK:+d}",
             {"corner": "tt", "start": "1g6", "end": "3g2", "how": "standby"}),
        Case("offset_rate_lol", "offset_rate",
             f"a rate change from 3.2 to 1.6 GHz in TRACK with d = {OFFSET_WALK:+d}: the old lock holds until lol, "
             f"SEARCH, lock at 90 degrees, d walks back to {OFFSET_WALK:+d}",
             {"corner": "tt", "start": "3g2", "end": "1g6", "how": "lol"}),
        Case("offset_reset", "offset_reset",
             f"reset during a walk to {OFFSET_MAX:+d}: OFFSET and APPLIED read 0, the lines stay together through "
             f"the cold lock within {COLD_LOCK_CYCLES} input cycles",
             {"corner": "tt", "rate": "3g2"}),
        Case("offset_clamps", "offset_clamps",
             "OFFSET writes of -128, -32, 32, 127, 31, -31 and 0 read -31, -31, 31, 31, 31, -31 and 0",
             {"corner": "tt", "rate": "3g2"}),
    ]
    return cases


def names():
    return [case.name for case in catalogue()]
