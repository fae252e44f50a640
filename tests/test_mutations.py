import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

MUTATIONS = {
    "s11_high_edge": (
        "test_ac.py",
        ["test_worst_reflection_away_from_the_high_edge[low_edge]", "test_worst_reflection_away_from_the_high_edge[inside]"],
    ),
    "last_tone": (
        "test_tone.py",
        ["test_lowest_gain_in_any_place[lowest_first]", "test_lowest_gain_in_any_place[lowest_inside]"],
    ),
    "max_phase_margin": (
        "test_loop.py",
        ["test_two_unity_crossings[smaller_last]", "test_two_unity_crossings[smaller_first]"],
    ),
    "swapped_band_edge": (
        "test_settle.py",
        ["test_band_crossed_between_samples[falling]", "test_band_crossed_between_samples[rising]"],
    ),
    "table_best_corner": (
        "test_table.py",
        [
            "test_worst_corner[min_first_rising]", "test_worst_corner[min_last_falling]",
            "test_worst_corner[min_inside_rising]", "test_worst_corner[max_first_falling]",
            "test_worst_corner[max_last_rising]", "test_worst_corner[max_inside_falling]",
            "test_met[min_missed]", "test_met[max_missed]", "test_met[stretch_missed]", "test_worst_sample",
        ],
    ),
    "twotone_half_product": (
        "test_twotone.py",
        [
            "test_known_cubic", "test_lower_intercept_of_unequal_sides[twotone_spur_low.raw]",
            "test_lower_intercept_of_unequal_sides[twotone_spur_high.raw]", "test_tones_of_unequal_gain",
        ],
    ),
    "twotone_im3_sign": ("test_twotone.py", ["test_tones_of_unequal_gain"]),
    "twotone_swapped_tones": ("test_twotone.py", ["test_tones_of_unequal_gain"]),
    "model_double_spread": ("test_model.py", ["test_follower_in_the_loop_gives_its_intercept"]),
    "model_change_sign": ("test_model.py", ["test_follower_in_the_loop_gives_its_intercept"]),
    "model_swapped_levels": (
        "test_model.py",
        ["test_follower_in_the_loop_gives_its_intercept", "test_levels_given_the_wrong_way_round_are_refused"],
    ),
    "model_output_sign": (
        "test_model_fit.py",
        ["test_fitted_parameter[gain]", "test_fitted_parameter[pole_frequency]"],
    ),
    "agreement_swapped_corners": (
        "test_agreement.py",
        [
            "test_parameters_land_under_their_corner_in_their_unit", "test_pole_frequency_in_gigahertz_to_four_figures",
            "test_figures_land_under_their_corner", "test_corners_follow_the_configuration",
        ],
    ),
}


def copy_project(directory):
    ignored = shutil.ignore_patterns("__pycache__", "*.pyc")
    for folder in ("meas", "tests"):
        shutil.copytree(ROOT / folder, directory / folder, ignore=ignored)


def run_tests(directory, files):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp", str(directory / "scratch"),
         *[f"tests/{name}" for name in files]],
        cwd=directory,
        env=environment,
        capture_output=True,
        text=True,
        timeout=600,
    )


def test_unpatched_copy_passes(tmp_path):
    copy_project(tmp_path)
    completed = run_tests(tmp_path, sorted({name for name, _ in MUTATIONS.values()}))
    assert completed.returncode == 0, completed.stdout + completed.stderr


@pytest.mark.parametrize("mutation", sorted(MUTATIONS))
def test_mutation_is_caught(tmp_path, mutation):
    copy_project(tmp_path)
    patch = ROOT / "tests" / "mutations" / f"{mutation}.patch"
    applied = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert applied.returncode == 0, f"{patch.name} does not apply:\n{applied.stdout}{applied.stderr}"

    name, expected = MUTATIONS[mutation]
    completed = run_tests(tmp_path, [name])
    output = completed.stdout + completed.stderr

    # exit code 1 is failed tests, anything else is a broken run
    assert completed.returncode == 1, output
    failed = {line.split()[1] for line in completed.stdout.splitlines() if line.startswith("FAILED ")}
    for case in expected:
        assert f"tests/{name}::{case}" in failed, output
