import json
import math
import re

import numpy as np
import pytest

from azocol import kit, mismatch, ngspice

SIZES = [(0.5, 0.15), (1.0, 1.0), (4.0, 2.0)]
PAIRS = 300
PAIR_SEED = 101
# Weak inversion, where VGS follows a threshold step most closely
PAIR_CURRENT_PER_SQUARE = 20e-9


def drawn(sigmas, count=mismatch.MIN_SAMPLES, seed=3):
    """Samples whose sample sigma is exactly the one given, one row per size."""
    rng = np.random.default_rng(seed)
    rows = []
    for sigma in sigmas:
        values = rng.standard_normal(count)
        rows.append(0.45 + sigma * (values - values.mean()) / values.std(ddof=1))
    return np.array(rows)


def pelgrom(sizes, a_vt):
    return [a_vt / math.sqrt(width * length) for width, length in sizes]


@pytest.fixture(scope="session")
def fitted():
    if not mismatch.PATH.is_file():
        pytest.fail(f"mismatch fit missing, run make lut first: {mismatch.PATH}")
    return mismatch.load()


# Fit
def test_fit_returns_the_coefficient_of_exact_samples():
    assert mismatch.fit(SIZES, drawn(pelgrom(SIZES, 5.0e-3))) == pytest.approx(5.0e-3, rel=1e-9)


def test_fit_weighs_every_size_alike():
    sigmas = pelgrom(SIZES, 5.0e-3)
    sigmas[0] *= 1.3
    assert mismatch.fit(SIZES, drawn(sigmas)) == pytest.approx(5.0e-3 * (1 + 0.3 / 3), rel=1e-9)


@pytest.mark.parametrize("sizes,fails", [(SIZES[:2], True), (SIZES, False)])
def test_fit_needs_three_sizes(sizes, fails):
    samples = drawn(pelgrom(sizes, 5.0e-3))
    if fails:
        with pytest.raises(mismatch.MismatchError, match="2 distinct areas"):
            mismatch.fit(sizes, samples)
    else:
        mismatch.fit(sizes, samples)


def test_sizes_of_one_area_count_once():
    sizes = [(0.5, 2.0), (1.0, 1.0), (4.0, 2.0)]
    with pytest.raises(mismatch.MismatchError, match="2 distinct areas"):
        mismatch.fit(sizes, drawn(pelgrom(sizes, 5.0e-3)))


@pytest.mark.parametrize("count,fails", [(mismatch.MIN_SAMPLES - 1, True), (mismatch.MIN_SAMPLES, False)])
def test_fit_needs_thirty_samples(count, fails):
    samples = drawn(pelgrom(SIZES, 5.0e-3), count)
    if fails:
        with pytest.raises(mismatch.MismatchError, match=f"{count} samples"):
            mismatch.fit(SIZES, samples)
    else:
        mismatch.fit(SIZES, samples)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_fit_refuses_values_that_are_not_finite(value):
    samples = drawn(pelgrom(SIZES, 5.0e-3))
    samples[1, 7] = value
    with pytest.raises(mismatch.MismatchError, match="not finite"):
        mismatch.fit(SIZES, samples)


def test_fit_refuses_samples_without_spread():
    # What a deck gives when every instance shares one draw
    samples = drawn(pelgrom(SIZES, 5.0e-3))
    samples[2] = 0.45
    with pytest.raises(mismatch.MismatchError, match="no spread at W 4 L 2"):
        mismatch.fit(SIZES, samples)


@pytest.mark.parametrize("scale,fails", [(0.99, True), (1.01, False)])
def test_spread_check_at_its_limit(scale, fails):
    sigmas = pelgrom(SIZES, 5.0e-3)
    sigmas[1] = scale * mismatch.MIN_SIGMA
    samples = drawn(sigmas)
    if fails:
        with pytest.raises(mismatch.MismatchError, match="no spread at W 1 L 1"):
            mismatch.fit(SIZES, samples)
    else:
        mismatch.fit(SIZES, samples)


@pytest.mark.parametrize("sizes,samples,message", [
    ([(0.5, 0.15), (1.0, 0.0), (4.0, 2.0)], None, "positive"),
    ([(0.5, 0.15), (1.0, 1.0)], None, "do not match"),
    ([(0.5, 0.15), (1.0, "one"), (4.0, 2.0)], None, "not numbers"),
    (SIZES, [["0.45"] * 30, ["0.46"] * 30, ["wide"] * 30], "not numbers"),
])
def test_fit_refuses_garbled_input(sizes, samples, message):
    if samples is None:
        samples = drawn(pelgrom(SIZES, 5.0e-3))
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.fit(sizes, samples)


# Check against the fit
@pytest.mark.parametrize("scale,fails", [(1.01, True), (0.99, False)])
def test_check_at_its_limit(scale, fails):
    limit = mismatch.sigma_tolerance(mismatch.MIN_SAMPLES)
    sigmas = pelgrom(SIZES, 5.0e-3)
    sigmas[1] *= 1 + scale * limit
    samples = drawn(sigmas)
    if fails:
        with pytest.raises(mismatch.MismatchError, match="W 1 L 1"):
            mismatch.check(SIZES, samples, 5.0e-3)
    else:
        assert mismatch.check(SIZES, samples, 5.0e-3)[0] == (1.0, 1.0)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_check_names_the_farthest_size(order):
    sigmas = pelgrom(SIZES, 5.0e-3)
    near, far = order
    sigmas[near] *= 1.05
    sigmas[far] *= 0.9
    size, deviation = mismatch.check(SIZES, drawn(sigmas), 5.0e-3)
    assert size == SIZES[far]
    assert deviation == pytest.approx(-0.1)


@pytest.mark.parametrize("a_vt", [0.0, -5.0e-3, math.nan])
def test_check_refuses_a_coefficient_that_is_not_positive(a_vt):
    with pytest.raises(mismatch.MismatchError, match="not a positive number"):
        mismatch.check(SIZES, drawn(pelgrom(SIZES, 5.0e-3)), a_vt)


def test_pair_sigma():
    assert mismatch.pair_sigma(5.0e-3, 4.0, 1.0) == pytest.approx(math.sqrt(2) * 2.5e-3)


# Reading ngspice and the fit file
def test_missing_or_garbled_print_fails():
    with pytest.raises(mismatch.MismatchError, match="vth1"):
        mismatch.read_samples("vth0 = 4.51e-01\n", 2)
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.read_samples("vth0 = 4.51e-01\nvth1 = high\n", 2)


def record(a_vt):
    return {"seed": 11, "samples": 400, "devices": {device: {"a_vt_v_um": a_vt, "sizes_um": [[1.0, 1.0]]}
                                                    for device in kit.DEVICES}}


def test_fit_file_is_read(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(record(5.1e-3)))
    assert mismatch.load(path) == {device: 5.1e-3 for device in kit.DEVICES}


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch fit"):
        mismatch.load(tmp_path / "mismatch.json")


@pytest.mark.parametrize("text", [
    "{\"devices\": {\"nfet_01v8_lvt\": ",
    json.dumps({"seed": 11}),
    json.dumps({"devices": {"nfet_01v8_lvt": {"a_vt_v_um": 5.1e-3}}}),
    json.dumps(record("five")),
    json.dumps(record(None)),
])
def test_garbled_fit_file_fails(tmp_path, text):
    path = tmp_path / "mismatch.json"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match="not a mismatch fit"):
        mismatch.load(path)


@pytest.mark.parametrize("value", ["NaN", "-0.005", "0"])
def test_fit_file_with_a_coefficient_that_is_not_positive_fails(tmp_path, value):
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(record(1.0)).replace("1.0", value, 1))
    with pytest.raises(mismatch.MismatchError, match="A_vt of nfet_01v8_lvt"):
        mismatch.load(path)


# Simulation
def test_a_fixed_seed_draws_the_same_samples(tmp_path):
    runs = {}
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        deck = mismatch.deck("nfet_01v8_lvt", (1.0, 1.0), mismatch.MIN_SAMPLES, seed)
        runs[name] = mismatch.read_samples(ngspice.run(deck, tmp_path / name, "mismatch"), mismatch.MIN_SAMPLES)
    assert np.array_equal(runs["first"], runs["again"])
    assert not np.array_equal(runs["first"], runs["other"])
    assert runs["first"].std() > 1e-3


def kit_coefficient(device):
    text = (kit.model_library().parent / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", text)
    if not found:
        pytest.fail(f"no matching constant of {device} in the kit")
    return float(found.group(1))


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_fit_reproduces_the_kit_constant(fitted, device):
    # Six sizes of 400 samples each put the fit within 1.5 percent (one standard error) of the kit's value
    assert fitted[device] == pytest.approx(kit_coefficient(device), rel=0.06)


def pair_deck(device, width, length, count, seed):
    """Differential pairs with a tail current each. A behavioural loop moves one gate until both drain
    currents are equal, so that gate's offset from the other is the pair's VGS difference."""
    n = kit.DEVICES[device]["polarity"] == "n"
    current = PAIR_CURRENT_PER_SQUARE * width / length
    lines = [f"* {device} matched pairs at W {width:g} L {length:g}", f".lib {kit.model_library()} tt_mm",
             ".temp 27", f".option seed={seed}", "vcm cm 0 0.6", f"vdrain drain 0 {1.0 if n else 0.2}",
             "vtop top 0 1.2"]
    for pair in range(count):
        sense = "+" if n else "-"
        lines += [f"i{pair} {f's{pair} 0' if n else f'top s{pair}'} {2 * current:g}",
                  f"vma{pair} {f'drain a{pair}' if n else f'a{pair} drain'} 0",
                  f"vmb{pair} {f'drain b{pair}' if n else f'b{pair} drain'} 0",
                  f"xa{pair} a{pair} cm s{pair} s{pair} sky130_fd_pr__{device} w={width:g} l={length:g} nf=1",
                  f"xb{pair} b{pair} g{pair} s{pair} s{pair} sky130_fd_pr__{device} w={width:g} l={length:g} nf=1",
                  f"bg{pair} g{pair} 0 v = 0.6 {sense} 1e10 * (i(vma{pair}) - i(vmb{pair}))"]
    lines += [".control", "op"]
    for pair in range(count):
        lines += [f"let offset{pair} = v(g{pair}) - 0.6", f"print offset{pair}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("device", list(kit.DEVICES))
def test_matched_pair_follows_the_fit(tmp_path, fitted, device):
    # 300 pairs give their sigma to 4.1 percent (one standard error, 1/sqrt(2 * 299)), and the fit adds
    # 1.5 percent, so a correct nfet lies within 13 percent (three combined errors). In the pfet model VGS
    # follows a threshold step by only about 0.9 in weak inversion, which puts the pfet near 0.9. 20 percent
    # holds both, while a factor of two, or a pair sigma without its sqrt(2) (29 percent), fails.
    width, length = 4.0, 2.0
    names = [f"offset{pair}" for pair in range(PAIRS)]
    output = ngspice.run(pair_deck(device, width, length, PAIRS, PAIR_SEED), tmp_path / "pair", "pair")
    values = ngspice.printed(output, names)
    offsets = np.array([values[name] for name in names])
    ratio = offsets.std(ddof=1) / mismatch.pair_sigma(fitted[device], width, length)
    assert 0.8 < ratio < 1.2, f"pair sigma is {ratio:.3f} of sqrt(2) A_vt / sqrt(WL)"
