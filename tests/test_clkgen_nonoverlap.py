"""Non-overlap of the clock phases against waveforms with known answers."""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clkgen_nonoverlap  # noqa: E402

VDD = 1.8
PERIOD = 20e-6
EDGE = 2e-9
LINES = ["p1", "p1d", "p1_b", "p1d_b", "p2", "p2d", "p2_b", "p2d_b"]


def pulses(spans, stop, inverse=False, vdd=VDD):
    """Breakpoints of a line that is on over each span, with linear edges of EDGE."""
    low, high = (vdd, 0.0) if inverse else (0.0, vdd)
    points = [(0.0, low)]
    for start, end in spans:
        points += [(start, low), (start + EDGE, high), (end, high), (end + EDGE, low)]
    points.append((stop, low))
    return points


def phase_spans(periods, gap12, gap21, delay=10e-9, width=9.7e-6):
    """On-spans of every line, each hand-over leaving the given time between two edges."""
    spans = {name: [] for name in LINES}
    t = 1e-6
    for _ in range(periods):
        p1_off = t + width
        p2_on = p1_off + delay + EDGE + gap12
        p2_off = p2_on + width
        for name in ("p1", "p1_b"):
            spans[name].append((t, p1_off))
        for name in ("p1d", "p1d_b"):
            spans[name].append((t, p1_off + delay))
        for name in ("p2", "p2_b"):
            spans[name].append((p2_on, p2_off))
        for name in ("p2d", "p2d_b"):
            spans[name].append((p2_on, p2_off + delay))
        t = p2_off + delay + EDGE + gap21
    return spans


def write_lines(path, spans, stop, vdd=VDD):
    curves = {name: pulses(spans[name], stop, name.endswith("_b"), vdd) for name in LINES}
    t = np.unique(np.concatenate([[p[0] for p in c] for c in curves.values()]
                                 + [np.linspace(0.0, stop, 2001)]))
    columns = {f"v({name})": np.interp(t, *zip(*curves[name])) for name in LINES}
    columns["v(vdd)"] = np.full_like(t, vdd)
    names = ["v(vdd)"] + [f"v({name})" for name in LINES]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for i, time in enumerate(t):
            handle.write(f"{time:.12e} " + " ".join(f"{columns[n][i]:.9e}" for n in names) + "\n")


STOP = 4 * PERIOD + 2e-6
# Lines count as off past 90 % of their edge and as on from 10 %, so each gap reads 0.2 edges long.
EDGE_SHARE_NS = 0.2 * EDGE * 1e9


def figures(capsys, path, *extra):
    code = clkgen_nonoverlap.main([str(path), "--min-edges", "3", *extra])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values


def check(values, gap12_ns, gap21_ns):
    assert values["nonoverlap_12_ns"] == pytest.approx(gap12_ns + EDGE_SHARE_NS, abs=0.02)
    assert values["nonoverlap_21_ns"] == pytest.approx(gap21_ns + EDGE_SHARE_NS, abs=0.02)


def test_phase1_to_phase2_worst(tmp_path, capsys):
    print("checking a hand-over from phase 1 to phase 2 of 60 ns against 150 ns back")
    path = tmp_path / "a.txt"
    write_lines(path, phase_spans(4, 60e-9, 150e-9), STOP)
    code, values = figures(capsys, path)
    assert code == 0
    check(values, 60, 150)
    assert values["nonoverlap_ns"] == values["nonoverlap_12_ns"]
    assert values["edges_12"] == 4 and values["edges_21"] == 3


def test_phase2_to_phase1_worst(tmp_path, capsys):
    print("checking the same gaps the other way round")
    path = tmp_path / "b.txt"
    write_lines(path, phase_spans(4, 150e-9, 60e-9), STOP)
    code, values = figures(capsys, path)
    assert code == 0
    check(values, 150, 60)
    assert values["nonoverlap_ns"] == values["nonoverlap_21_ns"]


def test_one_late_inverse_sets_the_figure(tmp_path, capsys):
    print("checking that one late inverse at one edge sets the figure")
    path = tmp_path / "c.txt"
    spans = phase_spans(4, 100e-9, 100e-9)
    start, end = spans["p1d_b"][2]
    spans["p1d_b"][2] = (start, end + 40e-9)
    write_lines(path, spans, STOP)
    code, values = figures(capsys, path)
    assert code == 0
    check(values, 60, 100)
    assert values["worst_at_us"] == pytest.approx(spans["p2"][2][0] * 1e6, abs=0.001)


def test_one_early_phase_sets_the_figure(tmp_path, capsys):
    print("checking that one early p1 at one edge sets the figure")
    path = tmp_path / "d.txt"
    spans = phase_spans(4, 100e-9, 100e-9)
    start, end = spans["p1"][3]
    spans["p1"][3] = (start - 70e-9, end)
    write_lines(path, spans, STOP)
    code, values = figures(capsys, path)
    assert code == 0
    check(values, 100, 30)


def test_overlap_reads_negative(tmp_path, capsys):
    print("checking that p2 rising 30 ns before p1d falls reads negative")
    path = tmp_path / "e.txt"
    spans = phase_spans(4, 100e-9, 100e-9)
    p1d_off = spans["p1d"][1][1]
    spans["p2"][1] = (p1d_off - 30e-9, spans["p2"][1][1])
    write_lines(path, spans, STOP)
    code, values = figures(capsys, path)
    assert code == 0
    assert values["nonoverlap_ns"] == pytest.approx(-(30 + 0.8 * EDGE * 1e9), abs=0.02)


def test_levels_follow_the_supply(tmp_path, capsys):
    print("checking the same gaps on a 1.62 V supply")
    path = tmp_path / "f.txt"
    write_lines(path, phase_spans(4, 80e-9, 90e-9), STOP, vdd=1.62)
    code, values = figures(capsys, path)
    assert code == 0
    check(values, 80, 90)


def test_missing_file_fails(tmp_path, capsys):
    print("checking that a missing file fails")
    assert clkgen_nonoverlap.main([str(tmp_path / "none.txt")]) != 0


def test_missing_column_fails(tmp_path, capsys):
    print("checking that a missing phase column fails")
    path = tmp_path / "g.txt"
    write_lines(path, phase_spans(4, 80e-9, 80e-9), STOP)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(p2d_b)")
    rows = [" ".join(f for i, f in enumerate(line.split()) if i != drop) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    assert clkgen_nonoverlap.main([str(path), "--min-edges", "3"]) != 0


@pytest.mark.parametrize("bad", ["garbage", "nan"])
def test_garbled_value_fails(tmp_path, capsys, bad):
    print(f"checking that a value of {bad} fails")
    path = tmp_path / "h.txt"
    write_lines(path, phase_spans(4, 80e-9, 80e-9), STOP)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = bad
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert clkgen_nonoverlap.main([str(path), "--min-edges", "3"]) != 0


def test_stopped_clock_fails(tmp_path, capsys):
    print("checking that phases that never hand over fail")
    path = tmp_path / "i.txt"
    spans = {name: [] for name in LINES}
    for name in ("p1", "p1d", "p1_b", "p1d_b"):
        spans[name] = [(1e-6, 40e-6)]
    write_lines(path, spans, 42e-6)
    assert clkgen_nonoverlap.main([str(path), "--min-edges", "3"]) != 0


def test_wrong_supply_fails(tmp_path, capsys):
    print("checking that a supply column at 0 V fails")
    path = tmp_path / "j.txt"
    write_lines(path, phase_spans(4, 80e-9, 80e-9), STOP)
    lines = path.read_text().splitlines()
    rows = [lines[0]] + [" ".join([line.split()[0], "0.0"] + line.split()[2:]) for line in lines[1:]]
    path.write_text("\n".join(rows) + "\n")
    assert clkgen_nonoverlap.main([str(path), "--min-edges", "3"]) != 0
