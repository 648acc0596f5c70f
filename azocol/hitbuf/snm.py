"""Static noise margin of a bitcell from its two butterfly curves."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Near the rails a cold cell's curve rises by up to 0.6 mV where its input sits at 0 V, so only a rise of
# more than this along a transfer curve means a garbled sweep
MONOTONIC_TOLERANCE = 2e-3
MINIMUM_POINTS = 10
EDGE = 0.01
BISECTIONS = 60


class SnmError(ValueError):
    pass


@dataclass
class Curve:
    """Transfer curve of one inverter: output against input, input rising."""

    inputs: np.ndarray
    outputs: np.ndarray

    def __call__(self, value: float) -> float:
        return float(np.interp(value, self.inputs, self.outputs))


def curve(inputs, outputs, name: str = "curve") -> Curve:
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise SnmError(f"{name}: inputs and outputs differ in shape ({inputs.shape}, {outputs.shape})")
    if len(inputs) < MINIMUM_POINTS:
        raise SnmError(f"{name}: {len(inputs)} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise SnmError(f"{name}: values that are not finite")
    if np.any(np.diff(inputs) <= 0.0):
        raise SnmError(f"{name}: the input does not rise at every step")
    if np.any(np.diff(outputs) > MONOTONIC_TOLERANCE):
        raise SnmError(f"{name}: the output rises somewhere, so it is not an inverter's transfer curve")
    return Curve(inputs, np.minimum.accumulate(outputs))


def _crossing(function, low, high):
    """Root of a falling function between low and high, by bisection, for arrays of brackets as well."""
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = function(middle) > 0.0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return 0.5 * (low + high)


def _span(first: Curve, second: Curve) -> tuple[float, float]:
    low = min(first.inputs[0], second.inputs[0], first.outputs[-1], second.outputs[-1])
    high = max(first.inputs[-1], second.inputs[-1], first.outputs[0], second.outputs[0])
    return low, high


def _meeting(forward: Curve, backward: Curve, offsets, low: float, high: float):
    """Where the lines qb = q + offset meet each curve, as q, for an array of offsets."""
    offsets = np.asarray(offsets, dtype=float)
    reach = np.abs(offsets) + (high - low) + 1.0
    on_forward = _crossing(lambda x: np.interp(x, forward.inputs, forward.outputs) - x - offsets,
                           low - reach, high + reach)
    on_backward = _crossing(lambda y: np.interp(y, backward.inputs, backward.outputs) - y + offsets,
                            low - reach, high + reach) - offsets
    return on_forward, on_backward


def lobe_spans(forward: Curve, backward: Curve, points: int = 800) -> dict:
    """Offsets of the 45 degree lines that cross each lobe.

    Along the offset, the gap between the curves changes sign at every equilibrium of the cell, and a lobe
    is a run of one sign with an equilibrium at both ends. Gaps within EDGE of zero count as meeting, which
    closes the lobes at the rails when the cell holds. A run that reaches the end of the sweep with the
    curves still apart lies beyond the outer equilibrium and is no lobe.
    """
    low, high = _span(forward, backward)
    offsets = np.linspace(low - high, high - low, points)
    gaps = np.subtract(*_meeting(forward, backward, offsets, low, high))
    signs = np.where(gaps > EDGE, 1, np.where(gaps < -EDGE, -1, 0))
    spans, sizes = {}, {}
    start = 0
    while start < len(signs):
        stop = start
        while stop + 1 < len(signs) and signs[stop + 1] == signs[start]:
            stop += 1
        closed = start > 0 and stop < len(signs) - 1
        if signs[start] != 0 and closed:
            # q low above the diagonal, where the forward curve lies right of the backward one
            name = "q_low" if signs[start] > 0 else "q_high"
            size = float(np.max(np.abs(gaps[start:stop + 1])))
            if size > sizes.get(name, 0.0):
                spans[name], sizes[name] = (float(offsets[start - 1]), float(offsets[stop + 1])), size
        start = stop + 1
    return spans


def rotated_lobe(forward: Curve, backward: Curve, span: tuple[float, float], points: int = 400) -> float:
    """Side of the largest square in a lobe: the widest gap between the curves along a 45 degree line."""
    low, high = _span(forward, backward)
    gaps = np.subtract(*_meeting(forward, backward, np.linspace(span[0], span[1], points), low, high))
    return float(np.max(np.abs(gaps)))


def square_lobe(upper: Curve, left: Curve, span: tuple[float, float], points: int = 400) -> float:
    """Side of the largest square below y = upper(x) and right of x = left(y), by direct search.

    The square's lower left corner sits on the left curve at height y0, and it grows until its upper right
    corner reaches the upper curve. Both curves fall, so no other corner can leave the lobe first. Only
    corners whose diagonal lies within the lobe's span of offsets count.
    """
    low, high = _span(upper, left)
    best = 0.0
    for start in np.linspace(low, high, points):
        x0 = left(start)
        if not span[0] <= start - x0 <= span[1]:
            continue

        def room(side, x0=x0, start=start):
            return upper(x0 + side) - start - side

        if room(0.0) <= 0.0:
            continue
        best = max(best, float(_crossing(room, 0.0, high - low)))
    return best


def lobes(forward: Curve, backward: Curve, method: str = "rotated") -> tuple[float, float]:
    """Both lobes of the butterfly, q low first, where forward gives qb from q and backward q from qb.
    A lobe that the equilibria do not close is 0."""
    spans = lobe_spans(forward, backward)
    sizes = []
    for name in ("q_low", "q_high"):
        if name not in spans:
            sizes.append(0.0)
        elif method == "rotated":
            sizes.append(rotated_lobe(forward, backward, spans[name]))
        elif name == "q_low":
            sizes.append(square_lobe(forward, backward, spans[name]))
        else:
            # the same search with q and qb exchanged, which turns the offsets round
            sizes.append(square_lobe(backward, forward, (-spans[name][1], -spans[name][0])))
    return sizes[0], sizes[1]


def snm(forward: Curve, backward: Curve, method: str = "rotated") -> float:
    """The smaller lobe."""
    return min(lobes(forward, backward, method))


def read_sweep(path: Path, name: str) -> Curve:
    """A wrdata file of one sweep: the forced node, then the free one (ngspice repeats the scale)."""
    if not Path(path).is_file():
        raise SnmError(f"missing sweep {path}")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError as error:
            raise SnmError(f"{path}:{number}: not a row of numbers") from error
        if len(values) != 4:
            raise SnmError(f"{path}:{number}: {len(values)} columns, 4 expected")
        rows.append(values)
    if not rows:
        raise SnmError(f"{path}: empty")
    table = np.array(rows)
    return curve(table[:, 1], table[:, 3], name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m azocol.hitbuf.snm",
                                     description="SNM of the hold bench's two sweeps, printed as name = value")
    parser.add_argument("folder", type=Path, nargs="?",
                        help="the run folder with hold_forward.txt and hold_backward.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--square", action="store_true", help="also the direct square search")
    args = parser.parse_args(argv)
    try:
        folder = args.folder
        if folder is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise SnmError("no run folder given and SIGNOFF_DIR is not set")
            folder = Path(os.environ["SIGNOFF_DIR"])
        forward = read_sweep(folder / "hold_forward.txt", "forward")
        backward = read_sweep(folder / "hold_backward.txt", "backward")
        low, high = lobes(forward, backward)
        print(f"snm_mv = {min(low, high) * 1e3:.3f}")
        print(f"snm_q_low_mv = {low * 1e3:.3f}")
        print(f"snm_q_high_mv = {high * 1e3:.3f}")
        if args.square:
            print(f"snm_square_mv = {snm(forward, backward, 'square') * 1e3:.3f}")
    except SnmError as error:
        print(f"azocol snm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
