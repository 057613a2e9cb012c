# ----------------------------------------------------------------------------
# offset.py : offset sensitivities and Monte Carlo of the amplifier
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy

from . import amplifier, benches, kit, ngspice, output, wiring

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "thicket.limits.toml"
BENCH   = "offset"
FIGURES = ("prior_low_mv", "prior_high_mv")
STATES  = ("low", "high")
DEVICES = ("N1", "P1", "R1")

# Ends of the bench's bisection, printed when an end decides the wrong way
BOUND_MV = 150.0

# Relative width step for the beta term
WIDTH_STEP = 0.02

SUBCKT  = re.compile(r"(?i)^\s*\.subckt\s+sense_amp(\s|$)")
ENDS    = re.compile(r"(?i)^\s*\.ends\b")
NODE    = re.compile(r"[A-Za-z0-9_.:<>\[\]#!]+")
MODEL   = re.compile(r"[A-Za-z_]\w*")
SETTING = re.compile(r"([A-Za-z_]\w*)=(\S+)")
VALUE   = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?")
SCALE   = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
           "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

KIND    = {name: kind for name, kind, *_ in amplifier.CORE}
PARTNER = {member: (group, other) for group, (first, second), *_ in amplifier.GROUPS
           for member, other in ((first, second), (second, first))}


class OffsetError(Exception):
    pass


class Sensitivities(NamedTuple):
    threshold: dict
    beta:      dict
    base:      tuple


class Prediction(NamedTuple):
    sigma:  float
    shares: dict


class Spread(NamedTuple):
    mean:     float
    sigma:    float
    lower:    float
    upper:    float
    at_bound: int


class MonteCarlo(NamedTuple):
    seeds:  numpy.ndarray
    low:    numpy.ndarray
    high:   numpy.ndarray
    spread: dict


# ============================================================================
# Netlist edits
# ============================================================================

def _body(lines):
    starts = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(starts) != 1:
        raise OffsetError(f"the netlist holds {len(starts)} '.subckt sense_amp' lines, not one")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if ENDS.match(lines[end]):
            return start, end
    raise OffsetError("'.subckt sense_amp' has no .ends")


def _device_line(cells, device):
    if not re.fullmatch(r"[A-Za-z]\w*", device):
        raise OffsetError(f"device name {device!r} is not a SPICE name")
    lines = cells.split("\n")
    start, end = _body(lines)
    wanted = f"X{device}".upper()
    found = [index for index in range(start + 1, end)
             if lines[index].split() and lines[index].split()[0].upper() == wanted]
    if not found:
        raise OffsetError(f"device {device} has no X line in .subckt sense_amp")
    if len(found) > 1:
        raise OffsetError(f"device {device} has {len(found)} X lines in .subckt sense_amp")

    index = found[0]
    words = lines[index].split()
    nodes, model, settings = words[1:5], words[5:6], words[6:]
    garbled = (len(words) < 6 or not all(NODE.fullmatch(node) for node in nodes)
               or not MODEL.fullmatch(model[0]) or not all(SETTING.fullmatch(word) for word in settings))
    if garbled:
        raise OffsetError(f"the X line of {device} is not read as NAME D G S B MODEL KEY=VALUE...: {lines[index]!r}")
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise OffsetError(f"the X line of {device} goes on over a '+' line, which is not edited here")
    return lines, start, end, index, words


def with_gate_source(cells, device, volts):
    lines, start, end, index, words = _device_line(cells, device)
    gate = words[2]
    node = f"sense_{device}"
    source = f"Vsense_{device}"
    taken = {word.upper() for line in lines[start:end] for word in re.split(r"[\s=()]+", line) if word}
    for name in (node, source):
        if name.upper() in taken:
            raise OffsetError(f"{name} is already a name in .subckt sense_amp")

    # The source's plus node drives the gate, so a positive value raises it
    words[2] = node
    lines[index] = " ".join(words)
    lines.insert(index + 1, f"{source} {node} {gate} {volts:.6g}")
    return "\n".join(lines)


def _metres(written):
    match = VALUE.fullmatch(written)
    if not match:
        raise OffsetError(f"{written!r} is not a SPICE number")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


def with_width(cells, device, factor):
    lines, _, _, index, words = _device_line(cells, device)
    places = [place for place, word in enumerate(words[6:], 6) if word.lower().startswith("w=")]
    if len(places) != 1:
        raise OffsetError(f"the X line of {device} does not give w once: {lines[index]!r}")
    place = places[0]
    width = _metres(words[place][2:]) * factor
    words[place] = f"w={width * 1e6:.6g}u"
    lines[index] = " ".join(words)
    return "\n".join(lines)


# ============================================================================
# Sensitivities
# ============================================================================

def _offsets(found, label):
    values = tuple(found[figure] for figure in FIGURES)
    for figure, value in zip(FIGURES, values):
        if abs(value) >= BOUND_MV - 1e-6:
            raise OffsetError(f"{label}: {figure} = {value:g} mV is a bisection end, so no offset was found")
    return values


# N2, P2 and R2 mirror N1, P1 and R1 by symmetry, with the opposite sign,
# so only one device of each pair is run.
def sensitivities(cells, corner, folder, step=0.010, devices=DEVICES, workers=3):
    if step == 0:
        raise OffsetError("a gate step of 0 V gives no sensitivity")
    folder = Path(folder)
    expect = benches.EXPECT[BENCH]

    variants = [("base", cells)]
    for device in devices:
        variants.append((f"gate_{device}", with_gate_source(cells, device, step)))
        variants.append((f"width_{device}", with_width(cells, device, 1 + WIDTH_STEP)))
    jobs = [(benches.deck(BENCH, text, corner), folder / f"{name}_{corner.name}", BENCH, expect)
            for name, text in variants]
    results = ngspice.run_many(jobs, workers)
    offsets = {name: _offsets(found, f"{name} at {corner.name}") for (name, _), found in zip(variants, results)}

    base = offsets["base"]
    threshold, beta = {}, {}
    for device in devices:
        # The width step also adds the device's own capacitance, which the
        # beta term then carries with it.
        threshold[device] = tuple((moved - still) / (step * 1e3)
                                  for moved, still in zip(offsets[f"gate_{device}"], base))
        beta[device] = tuple((moved - still) / WIDTH_STEP
                             for moved, still in zip(offsets[f"width_{device}"], base))
    return Sensitivities(threshold, beta, base)


# ============================================================================
# Predicted sigma
# ============================================================================

def predicted_sigma(sizes, sens, table=None):
    table = table or kit.read_mismatch()
    terms = {}
    for device, threshold in sens.threshold.items():
        if device not in PARTNER or device not in KIND:
            raise OffsetError(f"device {device} is not one of a matched pair of the sense core")
        group, partner = PARTNER[device]
        if device not in sens.beta:
            raise OffsetError(f"device {device} has no beta sensitivity")
        for name in (device, partner):
            if name not in sizes:
                raise OffsetError(f"no size for {name}")
        if sizes[device] != sizes[partner]:
            raise OffsetError(f"{device} and {partner} differ in size, so the pair is not symmetric")

        size = sizes[device]
        mos = f"sg13_lv_{KIND[device]}"
        sigma_vth = kit.sigma_vth(mos, size.w * 1e-6, size.l * 1e-6, table=table) * 1e3
        sigma_beta = kit.sigma_beta(mos, size.w * 1e-6, size.l * 1e-6, table=table)
        terms[group] = [2 * (threshold[k] * sigma_vth) ** 2 + 2 * (sens.beta[device][k] * sigma_beta) ** 2
                        for k in range(len(STATES))]

    if not terms:
        raise OffsetError("no sensitivities to predict from")
    predictions = {}
    for k, state in enumerate(STATES):
        total = sum(term[k] for term in terms.values())
        if total <= 0:
            raise OffsetError(f"every sensitivity after a {state} prior state is zero, so no pair has a share")
        shares = {group: term[k] / total for group, term in terms.items()}
        predictions[state] = Prediction(math.sqrt(total), shares)
    return predictions


# ============================================================================
# Monte Carlo
# ============================================================================

def _spread(values):
    mean = float(numpy.mean(values))
    sigma = float(numpy.std(values, ddof=1))
    at_bound = int(numpy.sum(numpy.abs(values) >= BOUND_MV - 1e-6))
    return Spread(mean, sigma, mean - 3 * sigma, mean + 3 * sigma, at_bound)


def monte_carlo(cells, corner, folder, samples=64, first_seed=1, workers=3):
    if samples < 2:
        raise OffsetError(f"{samples} samples give no sigma; at least 2 are needed")
    seeds = numpy.arange(first_seed, first_seed + samples)
    jobs = [(BENCH, cells, corner, int(seed)) for seed in seeds]
    results = benches.run_many(jobs, folder, workers)
    low = numpy.array([found["prior_low_mv"] for found in results])
    high = numpy.array([found["prior_high_mv"] for found in results])
    return MonteCarlo(seeds, low, high, {"low": _spread(low), "high": _spread(high)})


def write_samples(path, result):
    text = io.StringIO(newline="")
    writer = csv.writer(text)
    writer.writerow(("seed", *FIGURES))
    for seed, low, high in zip(result.seeds, result.low, result.high):
        writer.writerow((int(seed), f"{low:.4f}", f"{high:.4f}"))
    output.write(path, text.getvalue())


# ============================================================================
# Command
# ============================================================================

def _lines(corner, sens, prediction, result):
    lines = [("corner", corner.name)]
    for state, value in zip(STATES, sens.base):
        lines.append((f"base_prior_{state}_mv", f"{value:.4f}"))
    for device in sens.threshold:
        for k, state in enumerate(STATES):
            lines.append((f"threshold_{device}_{state}", f"{sens.threshold[device][k]:.4f}"))
        for k, state in enumerate(STATES):
            lines.append((f"beta_{device}_{state}_mv", f"{sens.beta[device][k]:.3f}"))
    for state in STATES:
        lines.append((f"predicted_{state}_sigma_mv", f"{prediction[state].sigma:.4f}"))
        for group, share in prediction[state].shares.items():
            lines.append((f"predicted_{state}_share_{group}", f"{share:.4f}"))
    lines.append(("samples", str(len(result.seeds))))
    for state in STATES:
        spread = result.spread[state]
        lines += [(f"mc_{state}_mean_mv",         f"{spread.mean:.4f}"),
                  (f"mc_{state}_sigma_mv",        f"{spread.sigma:.4f}"),
                  (f"mc_{state}_minus_3sigma_mv", f"{spread.lower:.4f}"),
                  (f"mc_{state}_plus_3sigma_mv",  f"{spread.upper:.4f}"),
                  (f"mc_{state}_at_bound",        str(spread.at_bound))]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.offset")
    parser.add_argument("--description", required=True, help="description TOML whose sizes are run")
    parser.add_argument("--netlist", required=True, help="extracted netlist whose wiring is added")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", default=str(LIMITS), help="limits TOML holding the [[corner]] tables")
    parser.add_argument("--samples", type=int, default=64)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--step", type=float, default=0.010, help="gate step in V")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default="build/sizing/offset")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    try:
        workers = ngspice.workers_default() if options.workers is None else options.workers
        corners = {corner.name: corner for corner in kit.read_corners(options.corners)}
        if options.corner not in corners:
            raise OffsetError(f"{options.corners}: no corner {options.corner}")
        corner = corners[options.corner]
        samples = out / f"offset_{corner.name}_samples.csv"
        output.check(samples)
        sizes = amplifier.read_sizes(options.description)
        pairs = wiring.read(options.netlist, options.description)
        out.mkdir(parents=True, exist_ok=True)
        cells = amplifier.schematic(Path(options.description).read_text(), pairs, folder=out, source=options.description)

        start = time.monotonic()
        sens = sensitivities(cells, corner, out / "sensitivities", options.step, workers=workers)
        prediction = predicted_sigma(sizes, sens)
        middle = time.monotonic()
        result = monte_carlo(cells, corner, out / "monte_carlo", options.samples, options.first_seed, workers)
        end = time.monotonic()
        write_samples(samples, result)
    except (OffsetError, kit.KitError, ngspice.SimError, amplifier.FormError, wiring.WiringError,
            output.OutputError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    lines = _lines(corner, sens, prediction, result)
    lines += [("sensitivity_s", f"{middle - start:.1f}"), ("monte_carlo_s", f"{end - middle:.1f}"),
              ("samples_csv", str(samples))]
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
