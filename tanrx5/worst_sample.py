# ==============================================================================
# worst_sample.py  Wake runs at the detector's worst mismatch sample
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = "detector_mismatch"
FIGURE = "offset_mv"
PARAMETER = "@n.xtop.xdet.xfol_a.nsg13_lv_nmos[delvto]"
SHIFTS = (-10, 10)
CAL_LOSS_MAX_DB = 1.5
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class SampleError(Exception):
    pass


# ---- mismatch run ------------------------------------------------------------

def printed_value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*{NUMBER}\s*$", text)
    return float(found[-1]) if found else None


def read_sample(folder):
    """Seed, figure and drawn parameter of one sample folder of a mismatch run."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise SampleError(f"{folder}: no run.sp or run.log")
    seed = re.findall(r"(?mi)^\.options?\s+seed=(\d+)", deck.read_text(errors="replace"))
    if len(seed) != 1:
        raise SampleError(f"{deck}: no single .option seed")
    text = log.read_text(errors="replace")
    figure = printed_value(text, FIGURE)
    if figure is None or figure != figure:
        raise SampleError(f"{log}: no {FIGURE}")
    return {"folder": folder, "seed": int(seed[0]), "figure": figure, "parameter": printed_value(text, PARAMETER)}


def worst_sample(run_folder):
    """The sample with the largest figure, and the samples that could not be read."""
    folders = sorted((Path(run_folder) / "spec" / BENCH).glob("*_sample_*"))
    if not folders:
        raise SampleError(f"{run_folder}: no samples of {BENCH}")
    samples, failed = [], []
    for folder in folders:
        try:
            samples.append(read_sample(folder))
        except SampleError as error:
            failed.append(str(error))
    if not samples:
        raise SampleError(f"{run_folder}: no sample printed {FIGURE}")
    return max(samples, key=lambda sample: sample["figure"]), samples, failed


# ---- wake deck at one seed ------------------------------------------------------

def wake_deck(sample_deck, wake_text, shift, root):
    """The wake bench under the sample's models, seed, cells and top level."""
    lines = sample_deck.splitlines()
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    tails = [i for i, line in enumerate(lines) if re.match(r"\.param vdd=", line)]
    if not ends or not tails or tails[-1] <= ends[-1]:
        raise SampleError("the sample deck has no included cells or no closing parameters")
    head = lines[: ends[-1] + 1]
    tail = lines[tails[-1]:]

    # The includes are in the head already, and the tail closes the deck.
    body = [line for line in wake_text.splitlines()[1:] if not line.lower().startswith(".include")]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    text = "\n".join(body)
    text, count = re.subn(r"(?m)^\.param\s+shift\s*=.*$", f".param shift     = {shift}", text)
    if count != 1:
        raise SampleError("the wake deck has no single shift parameter")
    text, count = re.subn(r"(?m)^run\s*$", f"run\nprint {PARAMETER}", text)
    if count != 1:
        raise SampleError("the wake deck has no single run command")
    text = text.replace("$ROOT", str(root))
    return "\n".join(head) + "\n" + text + "\n" + "\n".join(tail) + "\n"


def run_wake(folder, spice_init, root):
    log = folder / "run.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init), PDK="ihp-sg13g2")
    with open(log, "w") as out:
        simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment).returncode
    post = subprocess.run([sys.executable, "-m", "tanrx5.wake", str(folder)], cwd=root, capture_output=True, text=True)
    (folder / "wake.out").write_text(post.stdout + post.stderr)
    loss = printed_value(post.stdout, "cal_loss_db")
    return {"simulated": simulated, "cal_loss_db": loss, "parameter": printed_value(log.read_text(errors="replace"), PARAMETER),
            "error": next((line for line in post.stdout.splitlines() if line.startswith("Error")), "")}


# ---- report ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="wake runs at the worst sample of each mismatch run")
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders of the mismatch bench")
    parser.add_argument("--out", type=Path, default=Path("build/worst_sample"))
    parser.add_argument("--wake", type=Path, default=Path("benches/wake.sp"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()

    jobs = []
    for run in args.runs:
        try:
            worst, samples, failed = worst_sample(run)
        except SampleError as error:
            print(f"Error: {error}")
            return 1
        corner = worst["folder"].name.rsplit("_sample_", 1)[0]
        figures = sorted(sample["figure"] for sample in samples)
        print(f"{corner}: {len(samples)} samples, {FIGURE} {figures[0]:.3f} to {figures[-1]:.3f}, "
              f"worst seed {worst['seed']} at {worst['figure']:.3f}")
        for reason in failed:
            print(f"{corner}: failed sample, {reason}")
        for shift in SHIFTS:
            folder = (args.out / f"{corner}_seed_{worst['seed']}_shift_{shift:+d}").resolve()
            folder.mkdir(parents=True, exist_ok=True)
            deck = wake_deck((worst["folder"] / "run.sp").read_text(), args.wake.read_text(), shift, root)
            (folder / "run.sp").write_text(deck)
            (folder / "cells.spice").write_bytes((worst["folder"] / "cells.spice").read_bytes())
            jobs.append((corner, worst, shift, folder, run.resolve() / "spice"))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_wake(job[3], job[4], root), jobs))

    healthy = True
    for (corner, worst, shift, folder, _), result in zip(jobs, results):
        print(f"{corner} seed {worst['seed']} shift {shift:+d}: {PARAMETER} = {worst['parameter']} "
              f"in {BENCH}, {result['parameter']} in wake")
        if result["parameter"] is None or result["parameter"] != worst["parameter"]:
            print(f"{corner} seed {worst['seed']} shift {shift:+d}: the drawn parameter differs")
            healthy = False
        if result["cal_loss_db"] is None:
            print(f"{corner} seed {worst['seed']} shift {shift:+d}: cal_loss_db failed "
                  f"(ngspice exit {result['simulated']}; {result['error'] or 'no figure'}; {folder})")
            healthy = False
            continue
        within = result["cal_loss_db"] <= CAL_LOSS_MAX_DB
        print(f"{corner} seed {worst['seed']} shift {shift:+d}: cal_loss_db = {result['cal_loss_db']:.3f} "
              f"({'within' if within else 'over'} {CAL_LOSS_MAX_DB} dB)")
        healthy &= within
    return 0 if healthy else 1


if __name__ == "__main__":
    sys.exit(main())
