# ----------------------------------------------------------------------------
# search.py : joint sizing of the amplifier for delay and energy
# ----------------------------------------------------------------------------

import dataclasses
import json
from pathlib import Path

from . import amplifier, benches, ngspice, output

# Sizing targets: delay to the later output at ss_hot and energy at tt,
# 1.32 V, 125 C, each 15 % under its bound
DELAY_TARGET  = 255.0
ENERGY_TARGET = 100.0

STEP_LIMIT = 24
FACTORS    = (1.5, 0.67, 1.2, 0.83)

# Groups of devices sized together, with the finger width bounds and the
# largest total width of each device (um). SAEN's driver belongs to the
# array, and the energy row leaves the SAEN source out, so the devices on
# SAEN are held to a total width rather than left free to grow on a load
# that the row does not see.
GROUPS = {
    "n_pair": (("N1", "N2"),                  0.30, 2.00, 10.0),
    "p_pair": (("P1", "P2"),                  0.30, 2.00, 10.0),
    "tail":   (("N3",),                       0.30, 2.00,  6.0),
    "pull":   (("ND1", "ND2", "NG1", "NG2"),  0.30, 4.00, 10.0),
    "push":   (("PU1", "PU2", "PG1", "PG2"),  0.30, 4.00, 10.0),
    "invert": (("NS1", "NS2", "PS1", "PS2"),  0.15, 4.00, 10.0),
    "enable": (("NI", "PI"),                  0.15, 2.00,  3.0),
}

# Groups that a step may also move together, because the later output
# changes from OUT to OUTB when one driver alone outgrows the other
JOINT = {"drive": ("pull", "push")}
GRID = 0.005


class SearchError(Exception):
    pass


@dataclasses.dataclass
class Point:
    sizes:   dict
    figures: dict

    def delay(self):
        return self.figures["delay_ss_hot"]

    def energy(self):
        return self.figures["energy_hot"]


def hot_corner(corners):
    tt = next((c for c in corners if c.name == "tt"), None)
    if tt is None:
        raise SearchError("the corners hold no tt corner, at which the energy is sized")
    return benches.corner_at(tt, 1.32, 125)


def evaluate(form, candidates, pairs, corners, folder, workers, hot):
    """Delay at each of `corners` and energy at the corner `hot` of every
    sizing in `candidates`, on the generator's netlist with the extracted
    wiring, run side by side. A candidate that cannot be built or run gives
    None and its reason."""
    jobs, owners, results = [], [], []
    for index, sizes in enumerate(candidates):
        try:
            cells = amplifier.schematic(amplifier.description(form, sizes, ["sizing candidate"]), pairs)
        except amplifier.FormError as error:
            results.append(str(error))
            continue
        results.append(None)
        for corner in corners:
            jobs.append(("delay", cells, corner, None))
            owners.append((index, f"delay_{corner.name}", "delay_ps"))
        jobs.append(("energy_probe", cells, hot, None))
        owners.append((index, "energy_hot", "energy_fj"))
    runs = [(benches.deck(bench, cells, corner, seed), Path(folder) / f"{owner[0]}_{owner[1]}", bench, benches.EXPECT[bench])
            for (bench, cells, corner, seed), owner in zip(jobs, owners)]
    found = ngspice.run_many(runs, workers) if runs else []
    figures = [{} if result is None else result for result in results]
    for (index, name, figure), values in zip(owners, found):
        figures[index][name] = values[figure]
    return figures


def scale(sizes, group, factor):
    """Sizes with every device of `group` at `factor` times its width, on the
    5 nm grid per finger, its finger count doubled or halved to keep the
    finger width inside the group's bounds. None when no change is possible."""
    names, narrowest, widest, largest = GROUPS[group]
    changed = dict(sizes)
    for name in names:
        size = sizes[name]
        fingers = size.fingers
        width = size.w * factor / fingers
        # cross pairs and centred devices keep their finger counts even
        step = 4 if name in ("N1", "N2", "P1", "P2") else (2 if size.fingers % 2 == 0 else 1)
        while width > widest and fingers * 2 <= 100:
            fingers *= 2
            width /= 2
        while width < narrowest and fingers // 2 >= step and (fingers // 2) % step == 0:
            width *= fingers / (fingers // 2)
            fingers //= 2
        width = max(narrowest, min(widest, round(width / GRID) * GRID))
        if width * fingers > largest + 1e-9:
            return None
        changed[name] = amplifier.Size(round(width * fingers, 4), size.l, fingers)
    return None if changed == sizes else changed


def descend(form, sizes, pairs, corners, folder, workers, log=print, target=DELAY_TARGET):
    """Greedy steps on the groups at ss_hot, where the delay is longest:
    while the delay misses its target, take the step that buys the most
    delay for its energy; once it is met, take steps that lower the energy
    and keep the delay."""
    folder = Path(folder)
    hot = hot_corner(corners)
    corners = [corner for corner in corners if corner.name == "ss_hot"]
    if not corners:
        raise SearchError("the corners hold no ss_hot corner, at which the delay is sized")
    start = evaluate(form, [sizes], pairs, corners, folder / "start", workers, hot)[0]
    if isinstance(start, str):
        raise SearchError(f"the starting sizes cannot be run: {start}")
    current = Point(sizes, start)
    log(f"start: {current.delay():.1f} ps, {current.energy():.1f} fJ")
    for step in range(STEP_LIMIT):
        trials = []
        for group in [*GROUPS, *JOINT]:
            for factor in FACTORS:
                candidate = current.sizes
                for member in JOINT.get(group, (group,)):
                    candidate = candidate and scale(candidate, member, factor)
                if candidate is not None:
                    trials.append((group, factor, candidate))
        results = evaluate(form, [candidate for _, _, candidate in trials], pairs, corners, folder / f"step{step}", workers, hot)
        points = []
        for (group, factor, candidate), figures in zip(trials, results):
            if isinstance(figures, str):
                log(f"  {group} x{factor}: {figures}")
                continue
            points.append((group, factor, Point(candidate, figures)))

        def gain(entry):
            _, _, point = entry
            saved = current.delay() - point.delay()
            spent = point.energy() - current.energy()
            if current.delay() > target:
                return saved / max(spent, 0.05) if saved > 0 else float("-inf")
            if point.delay() > target:
                return float("-inf")
            return -spent

        best = max(points, key=gain, default=None)
        if best is None or gain(best) <= 0:
            break
        group, factor, point = best
        log(f"step {step}: {group} x{factor}: {point.delay():.1f} ps, {point.energy():.1f} fJ")
        current = point
    return current


def save(point, path):
    data = {"sizes": {name: dataclasses.asdict(size) for name, size in point.sizes.items()}, "figures": point.figures}
    output.write(path, json.dumps(data, indent=1) + "\n")


def load(path, form):
    """The sizes and figures of a search's JSON, every device of `form` sized
    and each size checked."""
    sizes, figures = amplifier.read_sizes_json(path, form)
    return Point(sizes, figures)
