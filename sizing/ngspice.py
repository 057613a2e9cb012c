# ----------------------------------------------------------------------------
# ngspice.py : batch ngspice runs and their printed figures
# ----------------------------------------------------------------------------

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

from . import kit

TIMEOUT = 600
TAIL    = 25

THREADS = re.compile(r"(?im)^[ \t]*set[ \t]+num_threads[ \t]*=[ \t]*1[ \t]*$")

# A figure is a line "name = value" from echo or print, name at the start
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")

ERROR = re.compile(r"(?i)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line|undefined parameter|"
                   r"unable to open|cannot open|too (few|many) parameters|could not find a valid modelname")


class SimError(Exception):
    pass


def _tail(text):
    return "\n".join(text.rstrip().split("\n")[-TAIL:])


def figures(text, log="log"):
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        match = FIGURE.match(line.rstrip())
        if not match:
            continue
        name, written = match[1], match[2].strip()
        if not kit.NUMBER.fullmatch(written):
            raise SimError(f"{log}:{number}: figure line {line.strip()!r} holds no number")
        value = float(written)
        if name in found and found[name] != value:
            raise SimError(f"{log}:{number}: figure {name} printed twice with different values")
        found[name] = value
    return found


def run(deck_text, folder, name, expect=(), timeout=TIMEOUT):
    folder = Path(folder)
    if not re.fullmatch(r"\w+", name):
        raise SimError(f"deck name {name!r} must be letters, digits and _")
    if not THREADS.search(deck_text):
        raise SimError(f"deck {name} does not hold 'set num_threads=1', so it is not run")

    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    (folder / ".spiceinit").write_text("\n".join(kit.init_lines()) + "\n")

    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder.resolve())}
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout)
        except FileNotFoundError:
            raise SimError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SimError(f"{deck}: ngspice still running after {timeout} s, stopped") from None
    text = log.read_text(errors="replace")

    if result.returncode != 0:
        raise SimError(f"{deck}: ngspice exit {result.returncode}\n{_tail(text)}")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise SimError(f"{deck}: ngspice reported {errors[0]!r}\n{_tail(text)}")

    found = figures(text, log)
    missing = [figure for figure in expect if figure not in found]
    if missing:
        raise SimError(f"{deck}: no figure {', '.join(missing)} in {log}\n{_tail(text)}")
    return found


def workers_default():
    written = os.environ.get("SIZING_WORKERS", "2")
    if not written.isdigit() or int(written) < 1:
        raise SimError(f"SIZING_WORKERS = {written!r} is not a count of workers")
    return int(written)


def _job(job):
    deck_text, folder, name, *rest = job
    return run(deck_text, folder, name, *rest)


def run_many(jobs, workers=None):
    jobs = list(jobs)
    workers = workers_default() if workers is None else workers
    if workers < 1:
        raise SimError(f"{workers} workers cannot run")
    folders = [Path(job[1]).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SimError("every job of run_many needs a folder of its own")
    if not jobs:
        return []

    with concurrent.futures.ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(_job, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise
