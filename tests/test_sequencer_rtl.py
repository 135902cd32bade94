import re
from pathlib import Path

import pytest

from pitch_ribbon import model

SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "sequencer.sv"


def localparam(text, name):
    found = re.findall(rf"\blocalparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{name} is declared {len(found)} times")
    return int(found[0])


def test_swing_rule_matches_the_model():
    text = SEQUENCER.read_text()
    assert localparam(text, "SWING_CYCLES") == model.SWING_CYCLES
    assert localparam(text, "SWING_LEVELS") == model.SWING_LEVELS


def test_localparam_reads_the_value_and_refuses_a_missing_one():
    text = "localparam int SWING_CYCLES = 4;\nlocalparam int SWING_LEVELS=2;"
    assert localparam(text, "SWING_CYCLES") == 4
    assert localparam(text, "SWING_LEVELS") == 2
    with pytest.raises(ValueError):
        localparam(text, "WINDUP_CYCLES")
    with pytest.raises(ValueError):
        localparam(text + "\nlocalparam int SWING_CYCLES = 3;", "SWING_CYCLES")
