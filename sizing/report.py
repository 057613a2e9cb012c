# ----------------------------------------------------------------------------
# report.py : sizing tables of docs/sizing.md, predicted and simulated
# ----------------------------------------------------------------------------

import csv
import dataclasses
import pickle
import shlex
import sys
from pathlib import Path

from . import amplifier, benches, kit, models, ngspice, offset, output, search, standby, wiring

ROOT = Path(__file__).resolve().parent.parent

# Points of the energy row: tt over the supply and temperature range
ENERGY_POINTS = [(vdd, temp) for vdd in (1.08, 1.2, 1.32) for temp in (-40, 27, 125)]
STANDBY_SUPPLIES = (1.08, 1.2, 1.32)


class ReportError(Exception):
    pass


def arguments(parser):
    parser.add_argument("--netlist", required=True, help="extracted netlist of the amplifier built from the description")
    parser.add_argument("--description", default=str(ROOT / "cells" / "sense_amp.toml"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "thicket.limits.toml"))
    parser.add_argument("--form", action="append", default=[], metavar="NAME=NETLIST,DESCRIPTION",
                        help="a rejected form, by its extracted netlist and description")
    parser.add_argument("--iteration", action="append", default=[], metavar="TEXT",
                        help="one row of the iteration table: wiring,delay_ps,energy_fj,note")
    parser.add_argument("--samples", type=int, default=64, help="Monte Carlo samples at tt")
    parser.add_argument("--corner-samples", type=int, default=30, help="Monte Carlo samples at the other corners")
    parser.add_argument("--runs", default="build/sizing/report", help="folder of the runs")
    parser.add_argument("--workers", type=int, default=ngspice.workers_default())
    parser.add_argument("--out", default=str(ROOT / "docs" / "sizing.md"))
    parser.add_argument("--reuse", action="store_true", help="render the results of the last run again")


# ============================================================================
# Runs
# ============================================================================

@dataclasses.dataclass
class Results:
    corners:    list
    sizes:      dict
    pairs:      dict
    totals:     dict
    points:     dict = dataclasses.field(default_factory=dict)
    delay:      dict = dataclasses.field(default_factory=dict)
    energy:     dict = dataclasses.field(default_factory=dict)
    standby:    dict = dataclasses.field(default_factory=dict)
    offsets:    dict = dataclasses.field(default_factory=dict)
    forms:      dict = dataclasses.field(default_factory=dict)


def _text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the {what} ({error.strerror})") from None


def collect(form, options):
    runs = Path(options.runs)
    corners = kit.read_corners(options.limits)
    by_name = {corner.name: corner for corner in corners}
    for name in ("tt", "ss_hot", "ff_cold"):
        if name not in by_name:
            raise ReportError(f"{options.limits}: no corner {name}")
    extracted = _text(options.netlist, "extracted netlist")
    description = _text(options.description, "description")
    sizes = amplifier.read_sizes(options.description, form)
    pairs = wiring.read(options.netlist, options.description)
    result = Results(corners, sizes, pairs, wiring.totals(pairs))
    schematic = amplifier.schematic(description, pairs, source=options.description)
    tt = by_name["tt"]
    hot = benches.corner_at(tt, 1.32, 125)

    # device points at every corner and the energy points
    for corner in [*corners, hot]:
        result.points[corner.name] = models.device_points(form, sizes, corner, runs / "points" / corner.name, options.workers)

    # delay, energy and standby, on the schematic with wiring and on the extraction
    energy_corners = [benches.corner_at(tt, vdd, temp) for vdd, temp in ENERGY_POINTS]
    standby_corners = [benches.corner_at(tt, vdd, 27) for vdd in STANDBY_SUPPLIES]
    jobs, keys = [], []
    for corner in corners:
        for label, cells in (("schematic", schematic), ("extracted", extracted)):
            jobs.append(("delay", cells, corner, None))
            keys.append(("delay", corner.name, label))
    for corner in energy_corners:
        jobs.append(("energy_probe", extracted, corner, None))
        keys.append(("energy", corner.name, "extracted"))
    jobs.append(("energy_probe", schematic, hot, None))
    keys.append(("energy", hot.name, "schematic"))
    for corner in standby_corners:
        jobs.append(("standby_probe", extracted, corner, None))
        keys.append(("standby", corner.name, "extracted"))
    found = _run(jobs, keys, runs, options.workers)
    for (kind, name, label), figures in found.items():
        getattr(result, kind)[name, label] = figures

    # offset: sensitivities and Monte Carlo at each corner
    for corner in corners:
        samples = options.samples if corner.name == "tt" else options.corner_samples
        # the extracted netlist names no device, so the sources go into the schematic with its wiring
        sens = offset.sensitivities(schematic, corner, runs / "offset" / corner.name, workers=options.workers)
        prediction = offset.predicted_sigma(sizes, sens)
        carlo = offset.monte_carlo(extracted, corner, runs / "monte_carlo" / corner.name, samples=samples,
                                   workers=options.workers)
        result.offsets[corner.name] = (sens, prediction, carlo, samples)

    # rejected forms, each on its own extraction
    for entry in options.form:
        name, _, paths = entry.partition("=")
        netlist, _, source = paths.partition(",")
        if not (name and netlist and source):
            raise ReportError(f"--form {entry!r} is not NAME=NETLIST,DESCRIPTION")
        cells = _text(netlist, f"extracted netlist of form {name}")
        jobs = [("delay", cells, corner, None) for corner in corners]
        jobs += [("energy_probe", cells, tt, None), ("energy_probe", cells, hot, None)]
        keys = [(name, corner.name, "delay") for corner in corners] + [(name, "tt", "energy"), (name, hot.name, "energy")]
        figures = _run(jobs, keys, runs / "forms" / name, options.workers)
        result.forms[name] = (figures, wiring.totals(wiring.read(netlist, source)), source)
    return result


def _run(jobs, keys, folder, workers):
    runs = []
    for (bench, cells, corner, seed), key in zip(jobs, keys):
        name = "_".join(str(part) for part in key)
        runs.append((benches.deck(bench, cells, corner, seed), Path(folder) / name, bench, benches.EXPECT[bench]))
    return dict(zip(keys, ngspice.run_many(runs, workers)))


# ============================================================================
# Document
# ============================================================================

def _row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def _table(header, rows):
    return [_row(header), _row(["---"] * len(header)), *(_row(row) for row in rows)]


def _ps(seconds):
    return f"{seconds * 1e12:.0f}"


def _fj(joules):
    return f"{joules * 1e15:.1f}"


def write(form, options, path):
    # the runs take minutes, so their results are kept for a second rendering
    kept = Path(options.runs) / "results.pickle"
    output.check(path)
    if options.reuse and kept.is_file():
        try:
            result = pickle.loads(kept.read_bytes())
        except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, ValueError) as error:
            raise ReportError(f"{kept}: cannot be read as the results of an earlier run ({error})") from None
        if not isinstance(result, Results):
            raise ReportError(f"{kept}: holds no results of an earlier run")
    else:
        output.check(kept)
        result = collect(form, options)
        output.write(kept, pickle.dumps(result))
    # --reuse renders the same runs again, so the command that made them is named
    command = "python -m sizing report " + " ".join(shlex.quote(argument) for argument in sys.argv[2:] if argument != "--reuse")
    runs = Path(options.runs)
    by_name = {corner.name: corner for corner in result.corners}
    tt = by_name["tt"]
    hot = benches.corner_at(tt, 1.32, 125)
    lines = []
    say = lines.append

    say("# Sense amplifier sizing")
    say("")
    say(f"This file is generated by `{command}`, from the description `cells/sense_amp.toml` and its extraction "
        f"`{options.netlist}`. The runs behind every figure are kept under `{options.runs}/`, in the folder that "
        "each table names, and every deck there is a deck of `benches/` run on the kit's models at the corner given.")
    say("")

    # design
    say("## 1. Design")
    say("")
    say(f"The amplifier has the sense core of the reference paper and an output stage of form `{form.name}` "
        f"({form.about}). The sizes are listed in the following table, in um.")
    say("")
    rows = [(name, kind, f"{result.sizes[name].w:g}", f"{result.sizes[name].l:g}", result.sizes[name].fingers,
             drain, gate, source) for name, kind, drain, gate, source, _ in form.devices]
    lines += _table(("Device", "Type", "W", "L", "Fingers", "Drain", "Gate", "Source"), rows)
    say("")

    # forms
    if result.forms:
        say("## 2. Output stage")
        say("")
        say("Each form was laid out by the generator, extracted by `signoff run --only drc,lvs,pex` and simulated "
            f"on that extraction with `benches/delay.sp` and `benches/energy_probe.sp` (runs in `{runs / 'forms'}/`). "
            "The delay is to the later output, and the energy includes both bitline sources. The figures are "
            "listed in the following table.")
        say("")
        rows = []
        for name, (figures, totals, source) in result.forms.items():
            rows.append((name, *(f"{figures[name, corner.name, 'delay']['delay_ps']:.0f}" for corner in result.corners),
                         f"{figures[name, 'tt', 'energy']['energy_fj']:.1f}",
                         f"{figures[name, hot.name, 'energy']['energy_fj']:.1f}",
                         f"{totals.get('SA0', 0.0):.2f}", f"`{source}`"))
        delay_now = {corner.name: result.delay[corner.name, "extracted"]["delay_ps"] for corner in result.corners}
        rows.append((f"{form.name} (chosen)", *(f"{delay_now[corner.name]:.0f}" for corner in result.corners),
                     f"{result.energy['tt', 'extracted']['energy_fj']:.1f}",
                     f"{result.energy[hot.name, 'extracted']['energy_fj']:.1f}",
                     f"{result.totals.get('SA0', 0.0):.2f}", "`cells/sense_amp.toml`"))
        header = ("Form", *(f"Delay {corner.name} (ps)" for corner in result.corners), "Energy tt 1.2 V (fJ)",
                  "Energy tt 1.32 V 125 C (fJ)", "SA0 wiring (fF)", "GDS (bytes)")
        sizes = {name: amplifier.gds_size(_text(source, f"description of form {name}"), source=source)
                 for name, (_, _, source) in result.forms.items()}
        sizes[f"{form.name} (chosen)"] = amplifier.gds_size(_text(options.description, "description"),
                                                           source=options.description)
        lines += _table(header, [(*row[:-1], sizes[row[0]]) for row in rows])
        say("")
        reasons = ROOT / "sizing" / "forms" / "reasons.csv"
        if reasons.is_file():
            with open(reasons, newline="") as handle:
                entries = {entry["form"]: entry for entry in csv.DictReader(handle)}
            say(f"The chosen form drives both outputs at once with a single gate between each sense node and its "
                f"drivers, and its GDS fits the amplifier's {amplifier.GDS_LIMIT} bytes. Each rejected form was "
                f"made as the list gives, and the reasons are listed below (`sizing/forms/reasons.csv`).")
            say("")
            for name in result.forms:
                entry = entries.get(name)
                if entry is None:
                    raise ReportError(f"{reasons}: no reason for form {name}")
                say(f"- `{name}`, from `{entry['made_by']}`. {entry['reason']}")
            say("")

    # iterations
    history = ROOT / "sizing" / "iterations.csv"
    if history.is_file():
        with open(history, newline="") as handle:
            entries = list(csv.DictReader(handle))
        say("## 3. Iterations")
        say("")
        say("The wiring of each search is that of the extraction of the sizes before it, because the wiring grows "
            "with the devices. The iterations are listed in the following table (`sizing/iterations.csv`), with "
            "the delay at ss_hot on the schematic with that wiring and after the layout of the result was "
            "extracted, and the energy at tt and 1.2 V after extraction. The schematic figures are those that "
            "the search of `sizing/search.py` printed, and the extracted ones come from `signoff sim signoff/thicket.toml "
            "delay --corner ss_hot` and `signoff sim signoff/crosscheck.toml energy_probe --corner tt` on each "
            "extraction, whose runs were not kept. Iterations 1 to 3 were measured with the first draft of the "
            "energy probe, whose window closed 1.5 ns after SAEN fell, which read the sizes of iteration 3 within "
            "1 fJ of the present probe.")
        say("")
        rows = [(entry["iteration"], entry["start"], entry["wiring"], entry["step"], entry["schematic_ps"] or "",
                 entry["extracted_ps"] or "", entry["extracted_tt_fj"] or "") for entry in entries]
        lines += _table(("Iteration", "Start", "Wiring", "Step", "Schematic (ps)", "Extracted (ps)", "Energy (fJ)"), rows)
        say("")

    # delay
    say("## 4. Delay")
    say("")
    say("The delay runs from SAEN at 50 % to the later of the two outputs at 50 %, at 100 mV of differential "
        "into 10 fF. The model adds the tail turning on, regeneration of the differential to half the supply "
        "with the time constant of the sense node over the pair's transconductance, and the output stage "
        "(the inverter and the stacked pull-down, or the stacked pull-up, whichever is slower). The schematic "
        "column is `benches/delay.sp` on the generator's netlist with the extracted wiring added as capacitors, "
        f"and the extracted column is the same deck on the extracted netlist (runs `{runs}/delay_*`). The figures "
        "are listed in the following table.")
    say("")
    rows = []
    for corner in result.corners:
        model = models.delay(form, result.sizes, result.points[corner.name], result.totals, corner)
        rows.append((corner.name, _ps(model["tail"]), _ps(model["regeneration"]), _ps(model["stage"]),
                     _ps(model["total"]), f"{result.delay[corner.name, 'schematic']['delay_ps']:.0f}",
                     f"{result.delay[corner.name, 'extracted']['delay_ps']:.0f}"))
    lines += _table(("Corner", "Tail (ps)", "Regeneration (ps)", "Stage (ps)", "Model (ps)", "Schematic (ps)",
                     "Extracted (ps)"), rows)
    say("")

    # energy
    say("## 5. Energy")
    say("")
    say("The energy per sense is drawn from VDD and both bitline sources over two senses of opposite data, "
        "divided by two, with the SAEN source left out. The budget takes each node's capacitance as its "
        "extracted wiring plus the gate and drain capacitance of the devices on it, from operating points of "
        "the kit's models at half the supply, and counts one full swing of each node that a sense toggles. "
        "The crossover and other current is the simulated energy less the sum of the terms. The budget at "
        f"tt, 1.32 V and 125 C is listed in the following table (device points in `{runs}/points/`).")
    say("")
    terms = models.energy(form, result.sizes, result.points[hot.name], result.totals, result.pairs, hot)
    simulated = result.energy[hot.name, "extracted"]["energy_fj"] * 1e-15
    rows = [(name, _fj(value)) for name, value in terms.items() if name != "total"]
    rows.append(("crossover and other", _fj(simulated - terms["total"])))
    rows.append(("simulated after extraction", _fj(simulated)))
    lines += _table(("Term", "Energy (fJ)"), rows)
    say("")
    bare = models.energy(form, result.sizes, result.points[hot.name], {}, {}, hot)
    largest = sorted(((value, name) for name, value in terms.items() if name != "total"), reverse=True)[:2]
    say(f"The sizing's target at this point is under {search.ENERGY_TARGET:.0f} fJ, and the simulated energy is "
        f"{simulated * 1e15:.1f} fJ, so the target is not met. The two largest terms are the {largest[0][1]} "
        f"({_fj(largest[0][0])} fJ) and the {largest[1][1]} ({_fj(largest[1][0])} fJ). Without the wiring the "
        f"terms add up to {_fj(bare['total'])} fJ, so the extracted wiring carries "
        f"{_fj(terms['total'] - bare['total'])} fJ of the budget.")
    say("")
    share = models.bitline_share(form, result.points[hot.name], result.totals, hot)
    sim = result.energy[hot.name, "extracted"]
    say(f"The bitline sources delivered {sim['energy_fj'] - sim['vdd_only_fj']:.1f} fJ of it in the simulation, "
        f"against {_fj(share)} fJ for the sense node restore and the tail in the budget. The energy over the "
        f"supply and temperature range at tt is listed in the following table (runs `{runs}/energy_*`).")
    say("")
    rows = [(f"{vdd:g}", f"{temp:g}", f"{result.energy[benches.corner_at(tt, vdd, temp).name, 'extracted']['energy_fj']:.1f}",
             f"{result.energy[benches.corner_at(tt, vdd, temp).name, 'extracted']['vdd_only_fj']:.1f}")
            for vdd, temp in ENERGY_POINTS]
    lines += _table(("VDD (V)", "Temperature (C)", "Energy (fJ)", "From VDD alone (fJ)"), rows)
    say("")

    # standby
    say("## 6. Standby")
    say("")
    say("The standby current is drawn from VDD and both bitline sources with SAEN low and both bitlines at "
        "VDD, after a settled transient in each held state. The model sums the off current of every device "
        "with the supply across it, the stacks and the gate current of the devices that are on, each from its "
        f"own run on the kit's models (`{runs}/standby_model/`). The figures are listed in the following table "
        f"(probe runs `{runs}/standby_*`).")
    say("")
    rows = []
    for vdd in STANDBY_SUPPLIES:
        corner = benches.corner_at(tt, vdd, 27)
        held = standby.predicted(result.sizes, tt, runs / "standby_model" / corner.name, vdd=vdd, temp=27)
        probe = result.standby[corner.name, "extracted"]
        rows.append((f"{vdd:g}", f"{held['low'].total * 1e9:.3f}", f"{held['high'].total * 1e9:.3f}",
                     f"{probe['low_na']:.3f}", f"{probe['high_na']:.3f}"))
    lines += _table(("VDD (V)", "Model, OUT low (nA)", "Model, OUT high (nA)", "Extracted, OUT low (nA)",
                     "Extracted, OUT high (nA)"), rows)
    say("")

    # offset
    say("## 7. Offset")
    say("")
    say("The offset is BL minus BLB at the decision point, bisected by `benches/offset.sp` after a low and "
        "after a high result. Each pair's sensitivity is the offset moved by a 10 mV source in series with "
        "the gate of its BL-side device (threshold) and by a 2 % wider device (current factor), on the "
        "generator's netlist with the extracted wiring and without mismatch, because the extracted netlist does "
        "not name its devices. The predicted sigma combines them with the kit's mismatch "
        "coefficients, read from its mismatch library, for both devices of each pair. The Monte Carlo uses "
        "the kit's mismatch sections with seeds from 1 upwards on the extracted netlist "
        f"(runs `{runs}/offset/` and `{runs}/monte_carlo/`). The figures are listed in the following table.")
    say("")
    rows = []
    for corner in result.corners:
        sens, prediction, carlo, samples = result.offsets[corner.name]
        for k, state in enumerate(("low", "high")):
            spread = carlo.spread[state]
            rows.append((corner.name, state, f"{sens.threshold['N1'][k]:.3f}", f"{sens.threshold['P1'][k]:.3f}",
                         f"{sens.threshold['R1'][k]:.3f}", f"{prediction[state].sigma:.2f}", samples,
                         f"{spread.mean:.2f}", f"{spread.sigma:.2f}", f"{spread.lower:.1f} to {spread.upper:.1f}"))
    lines += _table(("Corner", "Prior state", "N1", "P1", "R1", "Predicted sigma (mV)", "Samples", "Mean (mV)",
                     "Sigma (mV)", "Mean -+ 3 sigma (mV)"), rows)
    say("")

    # wiring
    say("## 8. Wiring")
    say("")
    say(f"The extracted wiring capacitance of each net, summed over every capacitor that touches it, is listed in "
        f"the following table (`{options.netlist}`).")
    say("")
    coupled = result.pairs.get(("SA0", "SAB0"), 0.0)
    rows = [(net, f"{value:.2f}") for net, value in sorted(result.totals.items(), key=lambda item: -item[1])]
    lines += _table(("Net", "Total (fF)"), rows)
    say("")
    say(f"SA0 and SAB0 couple to each other by {coupled:.2f} fF.")
    say("")

    output.write(path, "\n".join(lines).rstrip() + "\n")
