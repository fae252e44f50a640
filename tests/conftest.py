import contextlib
import importlib
import io
import os
import re
import subprocess
import sys
import traceback
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.raw import run  # noqa: E402
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

SUPPLY_RUNS = {
    "wake": dict(
        supply="dc 1.8",
        load="pwl(0 10u 1u 10u 1.2u 5m 4u 5m)",
        rfout="pwl(0 0 1u 0 1.5u 0.6 1.9u 0.55 4u 0.55)",
        stop="4u",
    ),
    "startup": dict(
        supply="pwl(0 0 1u 0 1.1u 1.8 5u 1.8)",
        load="pwl(0 0 1u 0 1.5u 8m 3u 5m 5u 5m)",
        rfout="pwl(0 0 1u 0 2u 0.45 5u 0.45)",
        stop="5u",
    ),
    "dead": dict(supply="dc 1.8", load="dc 1u", rfout="dc 0", stop="4u"),
    "rfout_high": dict(
        supply="dc 1.8",
        load="pwl(0 10u 1u 10u 1.2u 5m 4u 5m)",
        rfout="pwl(0 0 1u 0 1.5u 1.2 4u 1.2)",
        stop="4u",
    ),
    "ramping": dict(
        supply="dc 1.8",
        load="pwl(0 10u 1u 10u 1.2u 5m 4u 5m)",
        rfout="pwl(0 0 1u 0 4u 0.6)",
        stop="4u",
    ),
    "already_on": dict(supply="dc 1.8", load="dc 5m", rfout="dc 0.5", stop="4u"),
    "pd": dict(
        supply="dc 1.8",
        load="pwl(0 5m 1u 5m 1.1u 2u 10u 2u)",
        rfout="dc 0",
        stop="10u",
    ),
    "startup_coarse": dict(
        supply="pwl(0 0 1u 0 1.1u 1.8 5u 1.8)",
        load="pwl(0 0 1u 0 1.5u 8m 2u 5m 5u 5m)",
        rfout="pwl(0 0 1u 0 2.5u 0.45 5u 0.45)",
        stop="5u",
        step="100n",
        largest="100n",
    ),
}

SUPPLY_RUNS["wake_coarse"] = dict(SUPPLY_RUNS["wake"], step="100n", largest="100n")


def simulate(deck, directory, **values):
    text = Template((CASES / deck).read_text()).substitute(values) if values else (CASES / deck).read_text()
    netlist = directory / (values.get("name", Path(deck).stem) + ".sp")
    netlist.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    completed = subprocess.run(
        ["ngspice", "-b", netlist.name],
        cwd=directory,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert completed.returncode == 0, f"ngspice failed on {deck}:\n{completed.stdout}\n{completed.stderr}"
    return completed.stdout


def measure(module, *arguments):
    """Run the main of meas.MODULE in this interpreter with the CLI's error handling."""
    program = f"meas.{module}"
    main = importlib.import_module(program).main
    stdout, stderr = io.StringIO(), io.StringIO()
    returncode = 0
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        try:
            run(program, main, [str(argument) for argument in arguments])
        except SystemExit as stop:
            returncode = stop.code if isinstance(stop.code, int) else 1
        except Exception:
            traceback.print_exc()
            returncode = 1
    return subprocess.CompletedProcess([program, *arguments], returncode, stdout.getvalue(), stderr.getvalue())


def command_line(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", f"meas.{module}", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip(), "no figures printed"
    parsed = {}
    for line in completed.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed output line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def refused(completed):
    assert completed.returncode != 0, f"accepted with output:\n{completed.stdout}"
    assert completed.stderr.strip(), "refused without a message"
    assert "Traceback" not in completed.stderr, completed.stderr
    return completed.stderr


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    directory = tmp_path_factory.mktemp("runs")
    outputs = {}
    decks = (
        "ac_real.sp", "ac_complex.sp", "ac_trap.sp", "noise_pad.sp", "noise_source.sp", "noise_quiet_source.sp",
        "tone.sp", "loop.sp", "twotone.sp", "linearity.sp",
    )
    for deck in decks:
        outputs[deck] = simulate(deck, directory)
    for name, values in SUPPLY_RUNS.items():
        simulate("supply.sp", directory, name=name, **{"step": "2n", "largest": "10n", **values})
    return directory, outputs
