import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from meas.raw import MeasError, run

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
NOTE = re.compile(r"^meas\.[a-z]+: ")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(f"{message}\n{self.format_usage().strip()}")


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{path}: not valid TOML ({error})") from None


def bounds(limits):
    """Tightest binding bound of each figure over rows held at every corner."""
    found = {}
    for row in limits.get("spec", []):
        if row.get("stretch") or "corners" in row:
            continue
        low, high, unit = found.get(row["figure"], (-math.inf, math.inf, row.get("unit", "")))
        found[row["figure"]] = (max(low, row.get("min", -math.inf)), min(high, row.get("max", math.inf)), unit)
    return found


def deck_figures(path):
    """Figures that a deck printed itself, among ngspice's own lines in run.log."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file, the run did not finish")
    parsed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                parsed[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return parsed


def figures(folder, has_post):
    """Figures and notes of one run: the deck's own, then the post script's (stdout and stderr)."""
    parsed = deck_figures(folder / "run.log")
    notes = []
    path = folder / "post.log"
    if not has_post:
        if not parsed:
            raise MeasError(f"{folder / 'run.log'}: holds no figures")
        return parsed, notes
    if not path.is_file():
        raise MeasError(f"{path}: no such file, the run did not finish")
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        if NOTE.match(line):
            if " error: " in line:
                raise MeasError(f"{path}: {line}")
            notes.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasError(f"{path}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from None
        parsed[match.group(1)] = value
    if not parsed:
        raise MeasError(f"{path}: holds no figures")
    return parsed, notes


def limit_text(low, high):
    if low > -math.inf and high < math.inf:
        return f"{low:g} to {high:g}"
    if low > -math.inf:
        return f"at least {low:g}"
    if high < math.inf:
        return f"at most {high:g}"
    return ""


def gather(results, points, benches, posts, limits):
    table = {}
    notes = []
    missing = []
    for point in points:
        for bench in benches:
            folder = results / point / bench / "spec" / bench / point
            try:
                values, printed = figures(folder, bench in posts)
            except MeasError as error:
                missing.append(str(error))
                continue
            notes += [f"{point}, {bench}: {note}" for note in printed]
            for name, value in values.items():
                table.setdefault(f"{bench}.{name}", {})[point] = value

    rows = []
    outside = []
    for figure in sorted(table, key=lambda name: (benches.index(name.split(".")[0]), name)):
        low, high, unit = limits.get(figure, (-math.inf, math.inf, ""))
        cells = []
        for point in points:
            if point not in table[figure]:
                cells.append("none")
                continue
            value = table[figure][point]
            text = f"{value:.5g}"
            if not low <= value <= high:
                text += " (fails)"
                outside.append(f"{figure} = {value:.5g} at {point}")
            cells.append(text)
        rows.append([figure, unit, limit_text(low, high), *cells])
    return rows, notes, outside, missing


def markdown(points, rows, notes):
    lines = ["| Figure | Unit | Row | " + " | ".join(points) + " |"]
    lines.append("|" + "---|" * (3 + len(points)))
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    if notes:
        lines += ["", "Notes printed by the measurement scripts:", ""]
        lines += [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = Parser(prog="python -m meas.gather")
    parser.add_argument("results", type=Path)
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--limits", type=Path, required=True)
    parser.add_argument("--benches", required=True, help="comma-separated bench names")
    parser.add_argument("--points", help="comma-separated corners, all of the configuration's by default")
    parser.add_argument("--table", type=Path, required=True)
    arguments = parser.parse_args(argv)

    configuration = load(arguments.config)
    points = [corner["name"] for corner in configuration.get("corner", [])]
    if not points:
        raise MeasError(f"{arguments.config}: names no corners")
    if arguments.points:
        chosen = [name for name in arguments.points.split(",") if name]
        unknown = sorted(set(chosen) - set(points))
        if unknown:
            raise MeasError(f"{arguments.config}: has no corner {', '.join(unknown)}")
        points = chosen
    benches = [name for name in arguments.benches.split(",") if name]
    defined = {bench["name"]: bench for bench in configuration.get("bench", [])}
    unknown = sorted(set(benches) - set(defined))
    if unknown:
        raise MeasError(f"{arguments.config}: has no bench {', '.join(unknown)}")
    posts = {name for name in benches if "post" in defined[name]}
    rows, notes, outside, missing = gather(arguments.results, points, benches, posts, bounds(load(arguments.limits)))

    text = markdown(points, rows, notes)
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(text)
    print(text, end="")
    for line in outside:
        print(f"meas.gather: outside its row: {line}", file=sys.stderr)
    if missing:
        raise MeasError("runs without figures:\n  " + "\n  ".join(missing))


if __name__ == "__main__":
    run("meas.gather", main)
