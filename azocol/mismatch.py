"""Pelgrom coefficients of the LVT devices, fitted from Monte Carlo of single devices at tt."""

import json
import math
from pathlib import Path

import numpy as np

from azocol import kit, lut, ngspice

PATH = lut.BUILD / "mismatch.json"
SECTION = "tt_mm"
TEMP = 27.0
SEED = 11
SAMPLES = 400
# Width and length (um) of every size drawn, from the shortest the tables serve to 8 um^2
SIZES = {
    "nfet_01v8_lvt": [(0.5, 0.15), (0.5, 0.5), (1.0, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 2.0)],
    "pfet_01v8_lvt": [(0.5, 0.35), (0.5, 0.5), (1.0, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 2.0)],
}
# The fit reads the model's threshold (@m[vth]) and not VGS at a fixed current. A delvto step moves a pfet's
# VGS at a fixed current by only 0.75 to 0.9 of itself, depending on size, so VGS would not follow 1/sqrt(WL).
# A pfet pair's VGS offset is smaller than A_vt predicts by the same factor.
# Gate and drain, in volts from the source
BIAS = 0.6
MIN_SIZES = 3
MIN_SAMPLES = 30
# Below this many volts the draws are copies of one sample
MIN_SIGMA = 1e-6


class MismatchError(lut.TableError):
    pass


def deck(device: str, size: tuple, count: int, seed: int) -> str:
    """Instances of one size, each drawing its own delvto, and a print of every threshold."""
    sign = 1 if kit.DEVICES[device]["polarity"] == "n" else -1
    width, length = size
    lines = [f"* {device} mismatch, {count} samples at W {width:g} L {length:g}",
             f".lib {kit.model_library()} {SECTION}", f".temp {TEMP:g}", f".option seed={seed}",
             f"vg g 0 {sign * BIAS:g}"]
    lines += [f"x{sample} g g 0 0 sky130_fd_pr__{device} w={width:g} l={length:g} nf=1" for sample in range(count)]
    lines += [".control", "op"]
    for sample in range(count):
        lines += [f"let vth{sample} = abs(@m.x{sample}.msky130_fd_pr__{device}[vth])", f"print vth{sample}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_samples(output: str, count: int) -> np.ndarray:
    """The threshold of every instance from what ngspice printed."""
    names = [f"vth{sample}" for sample in range(count)]
    try:
        values = ngspice.printed(output, names)
    except ngspice.SimulationError as error:
        raise MismatchError(str(error)) from error
    return np.array([values[name] for name in names])


def sigma_tolerance(count: int) -> float:
    """Four standard errors of a sample sigma from count Gaussian samples, relative to the sigma."""
    return 4.0 / math.sqrt(2.0 * (count - 1))


def spreads(sizes, samples) -> tuple[np.ndarray, np.ndarray]:
    """1/sqrt(WL) and the sample sigma of every size, after refusing what no fit should see."""
    try:
        sizes = np.asarray(sizes, dtype=float)
        samples = np.asarray(samples, dtype=float)
    except (ValueError, TypeError) as error:
        raise MismatchError(f"sizes or samples that are not numbers: {error}") from error
    if samples.ndim != 2 or sizes.shape != (samples.shape[0], 2):
        raise MismatchError(f"sizes of shape {sizes.shape} do not match samples of shape {samples.shape}")
    areas = sizes[:, 0] * sizes[:, 1]
    if not np.all(np.isfinite(areas)) or np.any(sizes <= 0.0):
        raise MismatchError(f"a size that is not a positive W and L: {sizes.tolist()}")
    if len(np.unique(areas)) < MIN_SIZES:
        raise MismatchError(f"{len(np.unique(areas))} distinct areas, the fit needs {MIN_SIZES}")
    if samples.shape[1] < MIN_SAMPLES:
        raise MismatchError(f"{samples.shape[1]} samples of each size, the fit needs {MIN_SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise MismatchError("samples that are not finite")
    sigmas = samples.std(axis=1, ddof=1)
    if np.any(sigmas < MIN_SIGMA):
        flat = sizes[int(np.argmin(sigmas))]
        raise MismatchError(f"no spread at W {flat[0]:g} L {flat[1]:g}, so the models drew no mismatch")
    return 1.0 / np.sqrt(areas), sigmas


def fit(sizes, samples) -> float:
    """A_vt (V um) of sigma = A_vt / sqrt(WL), by least squares through the origin. Each sigma is weighted
    by its own standard error, which is proportional to it, so the fit is the mean of sigma * sqrt(WL)."""
    inverse_root, sigmas = spreads(sizes, samples)
    return float(np.mean(sigmas / inverse_root))


def check(sizes, samples, a_vt: float) -> tuple[tuple, float]:
    """The size farthest from the fit and its relative deviation. Raises beyond four standard errors."""
    inverse_root, sigmas = spreads(sizes, samples)
    if not math.isfinite(a_vt) or a_vt <= 0.0:
        raise MismatchError(f"A_vt {a_vt} is not a positive number")
    deviations = sigmas / (a_vt * inverse_root) - 1.0
    worst = int(np.argmax(np.abs(deviations)))
    size = tuple(float(value) for value in np.asarray(sizes, dtype=float)[worst])
    limit = sigma_tolerance(np.shape(samples)[1])
    if abs(deviations[worst]) > limit:
        raise MismatchError(f"sigma at W {size[0]:g} L {size[1]:g} is {deviations[worst]:+.1%} off "
                            f"A_vt/sqrt(WL), more than {limit:.1%}")
    return size, float(deviations[worst])


def pair_sigma(a_vt: float, width: float, length: float) -> float:
    """Sigma (V) of the VGS difference of two matched devices."""
    return math.sqrt(2.0) * a_vt / math.sqrt(width * length)


def build(folder: Path = lut.BUILD, seed: int = SEED, count: int = SAMPLES) -> Path:
    """One deck per device and size, each with its own seed, so that no two sizes share their draws. ngspice
    takes about 3 ms per instance up to 600 instances and five times as much at 2400."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = []
    for device in kit.DEVICES:
        for size in SIZES[device]:
            jobs.append((device, size, seed + len(jobs)))

    def one(job):
        device, (width, length), deck_seed = job
        output = ngspice.run(deck(device, (width, length), count, deck_seed),
                             folder / "run" / f"mismatch_{device}_{width:g}_{length:g}", "mismatch")
        return read_samples(output, count)

    samples = ngspice.run_all(jobs, one)
    record = {"kit": kit.KIT, "section": SECTION, "temp": TEMP, "seed": seed, "samples": count,
              "bias_v": BIAS, "devices": {}}
    for device in kit.DEVICES:
        chosen = [number for number, job in enumerate(jobs) if job[0] == device]
        drawn = np.array([samples[number] for number in chosen])
        a_vt = fit(SIZES[device], drawn)
        farthest, deviation = check(SIZES[device], drawn, a_vt)
        record["devices"][device] = {"a_vt_v_um": a_vt, "sizes_um": [list(size) for size in SIZES[device]],
                                     "seeds": [jobs[number][2] for number in chosen],
                                     "sigma_v": spreads(SIZES[device], drawn)[1].tolist(),
                                     "farthest_size_um": list(farthest), "farthest_deviation": deviation}
    path = folder / PATH.name
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load(path: Path = PATH) -> dict:
    """A_vt (V um) of every device."""
    if not path.is_file():
        raise MismatchError(f"no mismatch fit {path}; run azocol lut --mismatch")
    try:
        devices = json.loads(path.read_text())["devices"]
        coefficients = {device: float(devices[device]["a_vt_v_um"]) for device in kit.DEVICES}
    except (ValueError, KeyError, TypeError) as error:
        raise MismatchError(f"{path} is not a mismatch fit: {error!r}") from error
    for device, value in coefficients.items():
        if not math.isfinite(value) or value <= 0.0:
            raise MismatchError(f"{path}: A_vt of {device} is {value}")
    return coefficients
