"""Wake-up and code change figures against waveforms with known answers"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ctrl_sequence  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-6
GAP = 150e-9
NAMES = ctrl_sequence.SIGNALS


def level(t, start, stop=np.inf):
    return np.where((t >= start) & (t < stop), VDD, 0.0)


def sequence(period=PERIOD, en_at=13e-6, clk_en_at=40e-6, rst_at=200e-6, change_at=205e-6, retune_at=260e-6,
             load_at=280e-6, code=3, stop=320e-6, swap=False):
    """A clean wake-up and code change: clock high in the first half period, phases GAP after
    each clk edge, fsel at 3 in power-down and 0 at the wake-up."""
    t = np.arange(0.0, stop, 50e-9) + 13e-9
    high = (t % period) < period / 2
    clk = np.where(high, VDD, 0.0)
    since_edge = t % (period / 2)
    running = t >= clk_en_at
    first, second = (~high, high) if swap else (high, ~high)
    held = t < clk_en_at + period / 4
    p1 = np.where(held | (first & (since_edge > GAP)), VDD, 0.0)
    p2 = np.where(running & second & (since_edge > GAP), VDD, 0.0)
    rst = VDD - level(t, rst_at, retune_at)
    fsel = np.where(t < 8e-6, 3, np.where(t < change_at, 0, code))
    signals = {"en": level(t, en_at), "clk": clk, "fsel1": VDD * (fsel // 2), "fsel0": VDD * (fsel % 2),
               "clk_en": level(t, clk_en_at), "rst": rst, "p1": p1, "p2": p2}
    before, after = ctrl_sequence.thermometer(0), ctrl_sequence.thermometer(code)
    for name, old, new in zip(ctrl_sequence.BANKS, before, after):
        signals[name] = np.where(t < load_at, VDD * old, VDD * new)
    return t, signals


def write(path, t, copies):
    names = ["time"] + [f"v({name}_{copy})" for copy in copies for name in NAMES]
    columns = [t] + [copies[copy][name] for copy in copies for name in NAMES]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(tmp_path, monkeypatch, copies, t):
    write(tmp_path / "wave.txt", t, copies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return ctrl_sequence.measure(str(tmp_path / "wave.txt"), VDD, list(copies))


def test_clean_sequence_known_answer(tmp_path, monkeypatch):
    print("clean wake-up, release 187 us after en at a 20 us clock, code 0 to 3 after it")
    t, signals = sequence()
    figures = run(tmp_path, monkeypatch, {"cells": signals, "events": signals}, t)
    assert figures["cells_release_periods"] == pytest.approx(9.35, abs=0.01)
    assert figures["events_release_periods"] == pytest.approx(9.35, abs=0.01)
    assert figures["cells_missing_pulses"] == 0
    assert figures["cells_extra_pulses"] == 0
    assert figures["cells_rst_rises_after_release"] == 1
    assert figures["cells_bank_errors"] == 0
    assert figures["level_mismatches"] == 0
    assert figures["pulse_errors"] == 0


def test_release_counts_in_clock_periods(tmp_path, monkeypatch):
    print("same release time at a clock of twice the period, no code change")
    t, signals = sequence(period=2 * PERIOD, clk_en_at=80e-6, change_at=np.inf, retune_at=np.inf, load_at=np.inf,
                          stop=400e-6)
    figures = run(tmp_path, monkeypatch, {"cells": signals}, t)
    assert figures["cells_release_periods"] == pytest.approx(4.675, abs=0.01)
    assert figures["cells_rst_rises_after_release"] == 0
    assert figures["pulse_errors"] == 0


def test_thermometer_known_answer():
    print("bank levels of codes 0 to 3")
    assert [ctrl_sequence.thermometer(code) for code in range(4)] == [
        (1, 0, 1, 0, 1, 0), (1, 0, 1, 0, 0, 1), (1, 0, 0, 1, 0, 1), (0, 1, 0, 1, 0, 1)]


def test_load_while_running_is_counted(tmp_path, monkeypatch):
    print("banks switching 10 us before rst rises, each of six edges with rst low")
    t, signals = sequence(load_at=250e-6)
    figures = run(tmp_path, monkeypatch, {"cells": signals}, t)
    assert figures["cells_bank_errors"] == 6
    assert figures["pulse_errors"] == 6


def test_code_that_never_loads_is_counted(tmp_path, monkeypatch):
    print("register keeping code 0 after fsel moves to 3")
    t, signals = sequence(load_at=np.inf)
    figures = run(tmp_path, monkeypatch, {"cells": signals}, t)
    assert figures["cells_bank_errors"] == 6


def test_banks_following_fsel_in_power_down_are_counted(tmp_path, monkeypatch):
    print("banks at code 3 until fsel drops at 8 us, while en is still low")
    t, signals = sequence()
    early = dict(signals)
    for name, wanted in zip(ctrl_sequence.BANKS, ctrl_sequence.thermometer(3)):
        early[name] = np.where(t < 8e-6, VDD * wanted, signals[name])
    figures = run(tmp_path, monkeypatch, {"cells": early}, t)
    assert figures["cells_bank_errors"] == 12


def test_swapped_bank_and_inverse_are_counted(tmp_path, monkeypatch):
    print("bank2 and bank2_b swapped, complementary but wrong at both ends")
    t, signals = sequence()
    swapped = dict(signals, bank2=signals["bank2_b"], bank2_b=signals["bank2"])
    figures = run(tmp_path, monkeypatch, {"cells": swapped}, t)
    assert figures["cells_bank_errors"] == 4


def test_undefined_bank_level_is_counted(tmp_path, monkeypatch):
    print("bank1 stuck at half the supply")
    t, signals = sequence()
    stuck = dict(signals, bank1=np.full_like(t, VDD / 2))
    figures = run(tmp_path, monkeypatch, {"cells": stuck}, t)
    samples = len(ctrl_sequence.sample_times(t, signals["clk"], VDD)[0])
    assert figures["cells_bank_errors"] == samples + 2


def test_copies_that_load_a_period_apart_mismatch(tmp_path, monkeypatch):
    print("the event-driven copy loading one period late, each copy clean on its own")
    t, cells = sequence()
    _, events = sequence(load_at=300e-6)
    figures = run(tmp_path, monkeypatch, {"cells": cells, "events": events}, t)
    assert figures["cells_bank_errors"] == figures["events_bank_errors"] == 0
    assert figures["level_mismatches"] == 12
    assert figures["pulse_errors"] == 12
    figures = run(tmp_path, monkeypatch, {"events": events, "cells": cells}, t)
    assert figures["level_mismatches"] == 12


def test_restart_without_change_mismatches(tmp_path, monkeypatch):
    print("rst raised in one copy only")
    t, cells = sequence()
    _, events = sequence(retune_at=240e-6)
    figures = run(tmp_path, monkeypatch, {"cells": cells, "events": events}, t)
    assert figures["level_mismatches"] == 2


def test_run_too_short_after_change_fails(tmp_path, monkeypatch):
    print("run stopping 80 us after fsel moves")
    t, signals = sequence(stop=285e-6)
    with pytest.raises(ctrl_sequence.SequenceError, match="not settled"):
        run(tmp_path, monkeypatch, {"cells": signals}, t)


def test_clock_enable_just_before_its_edge(tmp_path, monkeypatch):
    print("clk_en crossing half the supply 0.2 ns before clk does")
    t, signals = sequence(clk_en_at=40e-6 - 0.2e-9)
    figures = run(tmp_path, monkeypatch, {"cells": signals}, t)
    assert (figures["cells_missing_pulses"], figures["cells_extra_pulses"]) == (0, 0)


def test_swapped_phases_are_missing_and_extra(tmp_path, monkeypatch):
    print("phases running on the wrong clock edges")
    t, signals = sequence(swap=True)
    figures = run(tmp_path, monkeypatch, {"cells": signals}, t)
    assert figures["cells_missing_pulses"] > 10
    assert figures["cells_extra_pulses"] > 10


def test_glitch_and_lost_pulse_are_counted_apart(tmp_path, monkeypatch):
    print("one extra p2 glitch inside phase 1 and one lost p1 pulse, in different copies")
    t, clean = sequence()
    glitched = dict(clean, p2=clean["p2"] + level(t, 101e-6, 102e-6))
    lost = dict(clean, p1=np.where((t > 139e-6) & (t < 151e-6), 0.0, clean["p1"]))
    figures = run(tmp_path, monkeypatch, {"glitched": glitched, "lost": lost}, t)
    assert (figures["glitched_missing_pulses"], figures["glitched_extra_pulses"]) == (0, 1)
    assert (figures["lost_missing_pulses"], figures["lost_extra_pulses"]) == (1, 0)


def test_pulse_before_clock_enable_is_extra(tmp_path, monkeypatch):
    print("p2 pulsing while clk_en is still low")
    t, clean = sequence()
    early = dict(clean, p2=clean["p2"] + level(t, 31e-6, 39e-6))
    figures = run(tmp_path, monkeypatch, {"cells": early}, t)
    assert figures["cells_extra_pulses"] == 1
    assert figures["cells_missing_pulses"] == 0


def test_restart_is_counted(tmp_path, monkeypatch):
    print("rst set again after its release with no code change, then the same run without it")
    t, clean = sequence(change_at=np.inf, retune_at=np.inf, load_at=np.inf)
    restarted = dict(clean, rst=clean["rst"] + level(t, 240e-6))
    figures = run(tmp_path, monkeypatch, {"cells": restarted, "clean": clean}, t)
    assert figures["cells_rst_rises_after_release"] == 1
    assert figures["clean_rst_rises_after_release"] == 0


def test_reset_never_released_fails(tmp_path, monkeypatch):
    print("rst held high through the run")
    t, clean = sequence()
    held = dict(clean, rst=np.full_like(t, VDD))
    with pytest.raises(ctrl_sequence.SequenceError, match="never falls"):
        run(tmp_path, monkeypatch, {"cells": held}, t)


def test_garbled_file_fails(monkeypatch, capsys):
    print("waveform file with a short row")
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert ctrl_sequence.main(["ctrl_sequence_garbled.txt", "--copies", "cells"]) == 1
    assert "14 fields, header has 15" in capsys.readouterr().err


def test_missing_file_and_column_fail(tmp_path, monkeypatch):
    print("missing waveform file, then a missing copy")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_sequence.main(["absent.txt"]) == 1
    t, clean = sequence()
    write(tmp_path / "wave.txt", t, {"cells": clean})
    assert ctrl_sequence.main(["wave.txt", "--copies", "cells", "events"]) == 1
    assert ctrl_sequence.main(["wave.txt", "--copies", "cells"]) == 0
