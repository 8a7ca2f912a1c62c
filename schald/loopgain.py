# ----------------------------------------------------------------------------
# loopgain.py    Loop gain and phase margin from Tian's injections
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LOADS_FILE = "loop_loads.txt"
DECK_LOG = "run.log"
WITHHELD = "loop gain not measured:"
LOADS_HEADER = ["index", "load_a"]
LOOP_FILE = re.compile(r"loop_(\d+)\.txt")
LOOP_COLUMNS = 9


class LoopDataError(Exception):
    pass


@dataclass
class Crossing:
    frequency_hz: float
    phase_deg: float
    margin_deg: float


@dataclass
class LoopResult:
    index: int
    load_a: float
    crossings: list = field(default_factory=list)
    reversed_sign: bool = False

    @property
    def worst(self):
        return min(self.crossings, key=lambda crossing: crossing.margin_deg)

    @property
    def pm_deg(self):
        return self.worst.margin_deg

    @property
    def ugf_hz(self):
        return self.worst.frequency_hz


# ============================================================================
# File reading
# ============================================================================

def read_table(path, columns):
    """Return the header tokens and the numeric rows of a whitespace table.

    Lines starting with '#' are allowed above the header only. Every row must
    hold exactly `columns` finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopDataError(f"{path}: file is missing")
    lines = path.read_text().splitlines()

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        if header is None:
            if text.startswith("#"):
                continue
            header = text.split()
            if len(header) != columns:
                raise LoopDataError(
                    f"{path}:{number}: header has {len(header)} names, expected {columns}")
            continue

        tokens = text.split()
        if len(tokens) != columns:
            raise LoopDataError(
                f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise LoopDataError(f"{path}:{number}: cannot parse line {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopDataError(f"{path}:{number}: value is not finite in {text!r}")
        rows.append((number, tokens, values))

    if header is None:
        raise LoopDataError(f"{path}: file is empty")
    if not rows:
        raise LoopDataError(f"{path}: file is empty below its header")
    return header, rows


def read_loads(directory):
    path = Path(directory) / LOADS_FILE
    header, rows = read_table(path, len(LOADS_HEADER))
    if header != LOADS_HEADER:
        raise LoopDataError(f"{path}: header is {' '.join(header)!r}, expected 'index load_a'")

    loads = {}
    for number, tokens, values in rows:
        try:
            index = int(tokens[0])
        except ValueError:
            raise LoopDataError(f"{path}:{number}: index {tokens[0]!r} is not an integer") from None
        if index in loads:
            raise LoopDataError(f"{path}:{number}: index {index} is listed twice")
        loads[index] = values[1]
    return loads


def read_loop(path):
    """Return frequency and the four complex responses vv, iv, vi, ii."""
    header, rows = read_table(path, LOOP_COLUMNS)
    if header[0] != "frequency":
        raise LoopDataError(f"{path}: first column is {header[0]!r}, expected 'frequency'")
    if len(rows) < 2:
        raise LoopDataError(f"{path}: needs at least two frequency points")

    data = np.array([values for _, _, values in rows])
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopDataError(f"{path}: frequency must be positive and rising")
    responses = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, responses[:, 0], responses[:, 1], responses[:, 2], responses[:, 3]


# ============================================================================
# Loop gain
# ============================================================================

def loop_gain(vv, iv, vi, ii):
    """Tian's loop gain from run V (vv, iv) and run I (vi, ii).

    The circuit outside Vinj and Iinj is a two-port at fb (1) and fbd (2),
    with currents y V flowing into it. The bench forces v1 = v2 + a,
    i1 = -i(Vinj) and i2 = i(Vinj) + b, so the two runs give
        y11 + y12 + y21 + y22 = 1 / vi
        y11 + y12             = -ii / vi
        y11 + y21             = -vv / vi
        y11                   = (vv ii - iv vi) / vi
    Tian's loop gain is the return ratio of both transfer terms together,
    T = (y12 + y21) / (y11 + y22), which is y21 / (y11 + y22) when nothing
    returns from fbd to fb (Tian et al., "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001). With
    N = vv + ii + 2 (vv ii - iv vi) this is T = -N / (1 + N), positive for
    negative feedback.
    """
    n = vv + ii + 2.0 * (vv * ii - iv * vi)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -n / (1.0 + n)
    if not np.all(np.isfinite(gain)):
        raise LoopDataError("loop gain is not finite (1 + N is zero)")
    return gain


def unity_crossings(frequency, gain):
    """Unity-gain crossings of T with their phase margins.

    The phase is unwrapped from the lowest frequency. A loop with Re T < 0
    there has positive feedback, and its phase is started in (-360, 0] deg so
    that it reads as a margin at or below zero.
    """
    reversed_sign = bool(gain[0].real < 0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if reversed_sign and phase[0] > 0:
        phase -= 360.0
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))
    log_frequency = np.log10(frequency)

    crossings = []
    above = magnitude_db >= 0.0
    for k in np.flatnonzero(above[:-1] != above[1:]):
        log_hz, crossing_phase = _interpolate_crossing(log_frequency, magnitude_db, phase, k)
        crossing_hz = 10.0 ** log_hz
        margin = 180.0 + crossing_phase
        if reversed_sign:
            margin = min(margin, 0.0)
        crossings.append(Crossing(float(crossing_hz), float(crossing_phase), float(margin)))
    return crossings, reversed_sign


def _interpolate_crossing(log_frequency, magnitude_db, phase, k):
    """Crossing between points k and k + 1 on cubics through four neighbours.

    Straight lines between the points cost up to half a degree next to a
    resonance, even at 40 points a decade.
    """
    window = slice(max(k - 1, 0), min(k + 3, len(log_frequency)))
    x = log_frequency[window] - log_frequency[k]
    magnitude_fit = np.polyfit(x, magnitude_db[window], len(x) - 1)
    phase_fit = np.polyfit(x, phase[window], len(x) - 1)

    # bisection keeps the root inside the interval that changed sign
    low, high = 0.0, log_frequency[k + 1] - log_frequency[k]
    low_value = np.polyval(magnitude_fit, low)
    for _ in range(60):
        middle = 0.5 * (low + high)
        middle_value = np.polyval(magnitude_fit, middle)
        if (middle_value >= 0.0) == (low_value >= 0.0):
            low, low_value = middle, middle_value
        else:
            high = middle
    root = 0.5 * (low + high)
    return log_frequency[k] + root, float(np.polyval(phase_fit, root))


# ============================================================================
# Folder analysis
# ============================================================================

def withheld_reason(directory):
    """The deck's own line when it stopped before listing any load."""
    log = Path(directory) / DECK_LOG
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if line.strip().startswith(WITHHELD):
            return line.strip()
    return None


def analyze(directory):
    directory = Path(directory)
    if not directory.is_dir():
        raise LoopDataError(f"{directory}: folder is missing")
    if not (directory / LOADS_FILE).is_file():
        reason = withheld_reason(directory)
        if reason:
            raise LoopDataError(f"{directory}: {reason}")
    loads = read_loads(directory)

    on_disk = {int(match.group(1)) for match in
               (LOOP_FILE.fullmatch(path.name) for path in directory.iterdir()) if match}
    unlisted = sorted(on_disk - set(loads))
    if unlisted:
        raise LoopDataError(
            f"{directory}: loop_{unlisted[0]}.txt has no line in {LOADS_FILE}")
    for index in loads:
        if index not in on_disk:
            raise LoopDataError(
                f"{directory}: loop_{index}.txt is missing but listed in {LOADS_FILE}")

    results = []
    for index, load in loads.items():
        path = directory / f"loop_{index}.txt"
        frequency, vv, iv, vi, ii = read_loop(path)
        try:
            gain = loop_gain(vv, iv, vi, ii)
        except LoopDataError as error:
            raise LoopDataError(f"{path}: {error}") from None
        crossings, reversed_sign = unity_crossings(frequency, gain)
        if not crossings:
            side = "above" if abs(gain[0]) >= 1 else "below"
            raise LoopDataError(
                f"{path}: loop gain never crosses unity (stays {side} 1 from "
                f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
        results.append(LoopResult(index, load, crossings, reversed_sign))
    return results


def report(results, out=None, err=None):
    out = out or sys.stdout
    err = err or sys.stderr
    for result in results:
        line = (f"load {result.load_a:10.4e} A   pm {result.pm_deg:8.2f} deg   "
                f"ugf {result.ugf_hz:10.4e} Hz   crossings {len(result.crossings)}")
        if result.reversed_sign:
            line += "   reversed sign, positive feedback at low frequency"
            print(f"loopgain: load {result.load_a:.4e} A has its loop sign reversed "
                  f"(positive feedback at low frequency), margin held at or below 0",
                  file=err)
        print(line, file=out)

    worst = min(results, key=lambda result: result.pm_deg)
    print(f"pm_min_deg = {worst.pm_deg:.6g}", file=out)
    print(f"load_worst_a = {worst.load_a:.6g}", file=out)
    print(f"ugf_worst_hz = {worst.ugf_hz:.6g}", file=out)
    return worst


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m schald.loopgain [DIR]", file=sys.stderr)
        return 2
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not directory:
        print("loopgain: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results = analyze(directory)
    except LoopDataError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
