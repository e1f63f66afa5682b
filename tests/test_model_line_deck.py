import re

import pytest

from qdll import benches, codes, spice

bench = benches.load("model")

PS = 1e-12
VDD = 0.7


def setup_in(tmp_path, settled=None):
    found = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "dir": tmp_path}
    if settled is not None:
        found["settled"] = settled
    return found


def deck_for(setup, sweep, **options):
    changes = [(index * 300 * PS, codes.setting(code)) for index, code in enumerate(sweep)]
    stop = 300 * PS * len(sweep)
    return bench.line_deck(setup, [(0.0, 0.0), (stop, 0.0)], changes, stop, "probe", **options)


def nodeset_values(deck):
    return dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(line for line in deck.splitlines() if line.startswith(".nodeset"))))


# SELECTS

def test_every_select_has_a_buffer_of_its_own(tmp_path):
    deck = deck_for(setup_in(tmp_path), [41])
    bits = codes.setting(41).bits()
    assert sorted(re.findall(r"^Xb(\S+) VSS VDD ", deck, re.M)) == sorted(["en"] + list(bits))
    line = next(text for text in deck.splitlines() if text.startswith("XA ")).split()
    assert line[4:4 + len(bits)] == list(bits)


# OPERATING POINT

def test_seeded_levels_without_settled_voltages(tmp_path):
    values = nodeset_values(deck_for(setup_in(tmp_path), [41]))
    bits = codes.setting(41).bits()
    assert values["xinbuf.b1"] == "{vdd}" and values["xinbuf.b2"] == "0"
    for port, bit in bits.items():
        assert values[port] == values[f"{port}_src"] == ("{vdd}" if bit else "0")


def test_settled_voltages_take_over_the_seeded_levels(tmp_path):
    template, bits = codes.setting(4).bits(), codes.setting(41).bits()
    voltages = {"xinbuf.b1": 0.6931, "ck0": 0.0012, "src": 0.0003}
    for port, bit in template.items():
        voltages.update({port: 0.6995 if bit else 0.0004, f"xb{port}.an": 0.0021 if bit else 0.6977,
                         f"{port}_src": 0.7 * bit})
    values = nodeset_values(deck_for(setup_in(tmp_path, {"voltages": voltages, "bits": template}), [41]))
    assert values["xinbuf.b1"] == "0.6931" and values["ck0"] == "0.0012"
    # every select and its buffer take the voltages of a template select at the same level
    for port, bit in bits.items():
        assert (values[port], values[f"xb{port}.an"]) == (("0.6995", "0.0021") if bit else ("0.0004", "0.6977"))
        assert values[f"{port}_src"] == ("{vdd}" if bit else "0")
    assert "src" not in values and values["xinbuf.b2"] == "0"


def test_settle_deck_solves_the_operating_point_alone(tmp_path):
    deck = deck_for(setup_in(tmp_path), [4, 0, 8], settle=True)
    assert ".tran" not in deck and "wrdata" not in deck
    control = deck.split(".control")[1]
    assert control.split() == ["op", "rusage", "all", "wrnodev", "probe.ic", ".endc", ".end"]
    assert ".tran 1p" in deck_for(setup_in(tmp_path), [4, 0, 8])


# SETTLING RUN

def fake_runs(monkeypatch, outcomes):
    """spice.run stand-in: each call takes the next outcome, "ok" writes node voltages."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        outcome = outcomes[len(decks) - 1]
        if outcome == "ok":
            (folder / f"{name}.ic").write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                                               ".ic v(xa.ae0) = 0.6991\n.ic v(ck0) = 0.0011\n")
            log = spice.RunLog("")
            log.cpu_seconds = 4.5
            return log
        (folder / f"{name}.log").write_text(outcome)
        raise spice.SimulationError(outcome)
    monkeypatch.setattr(bench.spice, "run", run)
    return decks


def test_settle_line_returns_the_voltages_and_the_template_bits(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["ok"])
    settled = bench.settle_line(setup_in(tmp_path))
    assert settled == {"voltages": {"xa.ae0": 0.6991, "ck0": 0.0011}, "bits": codes.setting(4).bits()}
    assert len(decks) == 1 and " klu" not in decks[0] and ".tran" not in decks[0]


def test_settle_line_repeats_under_klu_only_without_an_operating_point(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["Error: operating point could not be found", "ok"])
    bench.settle_line(setup_in(tmp_path))
    assert len(decks) == 2 and " klu" not in decks[0] and " klu" in decks[1]

    fake_runs(monkeypatch, ["Error: singular matrix"])
    with pytest.raises(spice.SimulationError, match="singular"):
        bench.settle_line(setup_in(tmp_path / "other"))


def test_settle_line_fails_without_node_voltages(monkeypatch, tmp_path):
    def run(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        return spice.RunLog("")
    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(spice.SimulationError, match="no node voltages"):
        bench.settle_line(setup_in(tmp_path))


# TOLERANCES

def test_sweeps_and_kicks_take_their_own_tolerance(tmp_path):
    assert f"reltol={bench.SWEEP_RELTOL}" in deck_for(setup_in(tmp_path), [40])
    assert f"reltol={bench.KICK_RELTOL} klu" in deck_for(setup_in(tmp_path), [40], klu=True, reltol=bench.KICK_RELTOL)


def test_only_the_settling_run_steps_gmin_coarsely(tmp_path):
    assert f"gminfactor={bench.SETTLE_GMIN_FACTOR}" in deck_for(setup_in(tmp_path), [40], settle=True)
    assert "gminfactor" not in deck_for(setup_in(tmp_path), [40])
