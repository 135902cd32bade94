"""Contacts to poly in the drawn integrator, against licon.8 and licon.15 of the SKY130 periphery rules.

The sign-off's DRC does not report these two rules, so tests/cases/poly_licon.drc runs them in KLayout on a layout
drawn from the sources in a copy of the project. The same deck must find the deliberate test bug of
tests/cases/head_contact_at_poly_end.patch, which puts the upper contact of each poly resistor bar at the poly's end.
"""
import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DECK = CASES / "poly_licon.drc"
RULES = ("licon.8", "licon.15")
# the resistor array has ten bars, each with one upper head
BARS = 10


def draw(folder, patch=None):
    """Draw the integrator from a copy of layout/ and cells/ in folder, with patch applied to the copy if given."""
    for part in ("layout", "cells"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    drawn = subprocess.run([os.environ["PYTHON_EXE"], "layout/integrator.py"], cwd=folder, capture_output=True,
                           text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return folder / "build" / "gds" / "integrator.gds"


def check(gds, folder):
    """Run the deck on gds and count its items by rule. Every rule must be in the report, so a deck that did not
    run its rules fails here rather than counting nothing."""
    report = folder / "poly_licon.lyrdb"
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    database = ElementTree.parse(report).getroot()
    categories = {category.findtext("name") for category in database.find("categories")}
    assert categories == set(RULES), categories
    counts = Counter(item.findtext("category").strip("'") for item in database.find("items"))
    return {rule: counts.get(rule, 0) for rule in RULES}


def test_integrator_poly_contacts_meet_licon_8_and_licon_15(tmp_path):
    assert check(draw(tmp_path), tmp_path) == {"licon.8": 0, "licon.15": 0}


def test_contact_at_the_poly_end_breaks_both_rules(tmp_path):
    counts = check(draw(tmp_path, CASES / "head_contact_at_poly_end.patch"), tmp_path)
    assert counts["licon.15"] == BARS
    assert counts["licon.8"] >= BARS
