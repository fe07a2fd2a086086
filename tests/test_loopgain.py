"""Loop-gain probe of the stability bench on a loop with a known answer."""

import os
import re
import subprocess

import pytest

CASE = os.path.join(os.path.dirname(__file__), "cases", "loopgain_known.sp")


def run(deck):
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in values.items()}


def test_probe_reads_the_known_margin_and_crossover():
    values = run(CASE)
    assert values["pm_deg"] == pytest.approx(51.83, abs=0.3)
    assert values["fc"] == pytest.approx(786.2e3, rel=0.01)


def test_probe_sees_a_wrong_loop_sign(tmp_path):
    text = open(CASE).read().replace("gfwd out 0 g 0 1u", "gfwd 0 out g 0 1u")
    deck = tmp_path / "wrong_sign.sp"
    deck.write_text(text)
    assert run(str(deck))["pm_deg"] == pytest.approx(231.8, abs=0.5)
