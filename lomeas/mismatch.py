"""Mismatch spread of bench figures"""

import math
import re
import sys
from pathlib import Path

from . import MeasureError

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
WORST = ("abs", "min", "max")


def read_figures(text):
    """Figures printed as name = number lines. A later line wins, as in the sign-off."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise MeasureError(f"{name} is printed as {word!r}, which is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{name} is printed as {word}")
        figures[name] = value
    return figures


def sample_folders(out, bench):
    """Sample folders of one bench in a signoff output folder, in sample order."""
    root = Path(out) / "spec" / bench
    if not root.is_dir():
        raise MeasureError(f"{root} does not exist, so the bench did not run there")
    found = []
    for folder in root.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if folder.is_dir() and match:
            found.append((match.group(1), int(match.group(2)), folder))
    if not found:
        raise MeasureError(f"{root} holds no sample folders")
    return [folder for _, _, folder in sorted(found)]


def sample_value(folder, name):
    """One figure of one sample, from its script's log or else from the simulator's log."""
    for log in ("post.log", "run.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        figures = read_figures(path.read_text(encoding="utf-8", errors="replace"))
        if name in figures:
            return figures[name]
    raise MeasureError(f"{folder} gives no value of {name}")


def summary(values, worst):
    """Mean, sample sigma and worst value. Worst is the largest magnitude, the least or the greatest."""
    if worst not in WORST:
        raise ValueError(f"worst is one of {', '.join(WORST)}, not {worst!r}")
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasureError(f"a spread needs 2 values or more, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("the values hold one that is not a number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if worst == "abs":
        extreme = max(values, key=abs)
    elif worst == "min":
        extreme = min(values)
    else:
        extreme = max(values)
    return mean, sigma, extreme


def parse_request(word):
    """FIGURE:WORST from the command line."""
    name, _, worst = word.partition(":")
    if not name or worst not in WORST:
        raise MeasureError(f"{word!r} is not FIGURE:WORST with WORST one of {', '.join(WORST)}")
    return name, worst


def main(argv=None):
    """Print the mean, sigma and worst of figures over the samples of one bench."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m lomeas.mismatch OUT BENCH FIGURE:WORST [FIGURE:WORST ...]", file=sys.stderr)
        print("WORST is abs (largest magnitude), min or max", file=sys.stderr)
        return 2
    out, bench, words = argv[0], argv[1], argv[2:]

    # Collect every sample's value of each figure
    try:
        requests = [parse_request(word) for word in words]
        folders = sample_folders(out, bench)
        print(f"{bench}: reading {len(folders)} samples under {out}", flush=True)
        table = []
        for name, worst in requests:
            values = [sample_value(folder, name) for folder in folders]
            table.append((name, *summary(values, worst)))
            print(f"{bench}: {name} read from every sample", flush=True)
    except (OSError, MeasureError) as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1

    # Print one row per figure
    print(f"{'figure':<20} {'samples':>7} {'mean':>11} {'sigma':>11} {'worst':>11}")
    for name, mean, sigma, extreme in table:
        print(f"{name:<20} {len(folders):>7} {mean:>11.4g} {sigma:>11.4g} {extreme:>11.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
