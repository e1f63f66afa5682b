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
    return cases


def names():
    return [case.name for case in catalogue()]
