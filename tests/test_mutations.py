import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTATIONS = Path(__file__).parent / "mutations"
PATCHES = sorted(MUTATIONS.glob("*.patch"))

# tests that must fail with each patch applied
SUBSETS = {
    "error_pct_zero_target.patch": ["test_measure.py::test_error_refuses_a_zero_target",
                                    "test_post.py::test_loop_without_twin_current_fails"],
    "slope_few_points.patch": ["test_measure.py::test_slope_needs_three_points"],
    "clock_period_few_edges.patch": ["test_measure.py::test_clock_period_needs_three_edges"],
    "offset_equal_levels.patch": ["test_measure.py::test_zero_slope_offset_needs_two_levels"],
    "pulse_window_drive_first.patch": ["test_measure.py::test_pulse_window_needs_a_clock_edge_before_drive"],
    "clock_stop_from_pulse_fall.patch": ["test_post.py::test_loop_clock_stop_figures"],
    "driven_span_first_edge.patch": ["test_post.py::test_full_scale_figures",
                                     "test_post.py::test_driven_span_counts_the_cycles_that_drive_is_high"],
    "low_rs_first_pulse.patch": ["test_post.py::test_full_scale_figures"],
    "efficiency_without_rail1.patch": ["test_post.py::test_loop_efficiency_counts_rails_1_and_6"],
    "efficiency_without_rail6.patch": ["test_post.py::test_loop_efficiency_counts_rails_1_and_6"],
    "sense_peak_minimum.patch": ["test_post.py::test_steady_code_figures", "test_post.py::test_channel_events_quiet_loop"],
    "steady_code_error_swapped.patch": ["test_post.py::test_steady_code_figures", "test_post.py::test_full_scale_figures"],
    "steady_code_target_doubled.patch": ["test_post.py::test_steady_code_figures", "test_post.py::test_full_scale_figures"],
    "logic_level_quarter.patch": ["test_post.py::test_steady_code_figures", "test_post.py::test_full_scale_figures"],
    "resolve_capped_at_settle.patch": ["test_post.py::test_resolve_counts_an_unresolved_strongarm_to_the_next_edge",
                                       "test_post.py::test_resolve_on_a_recorded_late_decision"],
    "model_error_swapped.patch": ["test_loop_bench.py::test_pulse_figures"],
    "control_power_difference.patch": ["test_loop_bench.py::test_pulse_figures"],
    "model_cint_doubled.patch": ["test_loop_bench.py::test_model_loop_takes_the_block_figures"],
    "snr_half_conductance.patch": ["test_loop_bench.py::test_snr_runs_the_model_at_the_measured_full_scale"],
    "full_scale_sample_mean.patch": ["test_loop_bench.py::test_full_scale_conductance_is_a_settled_time_average",
                                     "test_loop_bench.py::test_full_scale_conductance_ignores_where_samples_crowd"],
    "full_scale_settled_sample_mean.patch": ["test_loop_bench.py::test_full_scale_conductance_ignores_where_samples_crowd"],
    "supply_peak_few_points.patch": ["test_supply.py::test_peak_needs_two_points"],
    "supply_level_quarter.patch": ["test_supply.py::test_vdd_first_drive_glitch_below_mid_supply"],
}


def copy_project(folder):
    shutil.copytree(ROOT / "pitch_ribbon", folder / "pitch_ribbon", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", folder / "tests", ignore=shutil.ignore_patterns("__pycache__", "mutations"))
    (folder / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "electrode_range.csv", folder / "doc")


def run_tests(folder, tests):
    # a basetemp of its own, so that runs side by side never clean up each other's folders
    command = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", f"--basetemp={folder / 'scratch'}",
               *(f"tests/{test}" for test in tests)]
    return subprocess.run(command, cwd=folder, env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1"), capture_output=True,
                          text=True, timeout=300)


def attempt(folder, patch):
    """Copy the package and its tests into folder, apply the patch there (none for the unpatched run), and run the
    patch's tests. Returns the results of patch and of pytest."""
    copy_project(folder)
    if patch is None:
        return None, run_tests(folder, sorted({test for tests in SUBSETS.values() for test in tests}))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=folder,
                             capture_output=True, text=True)
    if applied.returncode or patch.name not in SUBSETS:
        return applied, None
    return applied, run_tests(folder, SUBSETS[patch.name])


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    # the copies run side by side, because one at a time they take most of a minute
    cases = [None, *PATCHES]
    folders = [tmp_path_factory.mktemp(case.stem if case else "unpatched") for case in cases]
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
        return dict(zip(cases, pool.map(attempt, folders, cases)))


def test_every_patch_names_its_tests():
    assert sorted(path.name for path in PATCHES) == sorted(SUBSETS)


def test_named_tests_pass_on_the_package(outcomes):
    _, result = outcomes[None]
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_mutation_is_caught(outcomes, patch):
    assert patch.name in SUBSETS, f"{patch.name} names no tests"
    applied, result = outcomes[patch]
    assert applied.returncode == 0, f"{patch.name} no longer applies\n{applied.stdout}{applied.stderr}"

    # exit code 1 is a failed test, and anything else (a test not found, say) proves nothing
    assert result.returncode == 1, f"{patch.name} not caught, pytest exit {result.returncode}\n{result.stdout}{result.stderr}"
