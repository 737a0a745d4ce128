#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent
MODEL_LIBRARY = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = ("1.08", "1.2", "1.32")
TEMPERATURES = ("-40", "25", "125")
# the two sign-off corners, then the cold corners where the hiper-cg write fails
HOLD_CORNERS = (("tt", "1.2", "25"), ("ss", "1.08", "125"),
                ("tt", "1.08", "-40"), ("ss", "1.08", "-40"), ("sf", "1.08", "-40"))

EDGE = 1e-9
PHASE = 1e-9
BAND = 0.1
TEST_CURRENT = 100e-9
OBSERVE = 100e-9

# hold sweeps: +-150 ps, a wider one for a boundary outside it, then 0.1 ps steps
SWEEPS = {"window": (-150e-12, 5e-12, 61), "wide": (-400e-12, 5e-12, 50)}
FINE_SPACING = 0.1e-12
FINE_COUNT = 51
FINE_LIMIT = 4
PULL_LIMIT = 6
TIMING_REPEATS = 5

# write cases: instance suffix, latch, edge of D
INSTANCES = (("hr", "hiper", "rise"), ("hf", "hiper", "fall"),
             ("cr", "hiper-cg", "rise"), ("cf", "hiper-cg", "fall"))
STATE_NETS = ("q", "qint", "int1a", "int1b", "int2", "int3")
OLD_STATE = {"q": 0, "qint": 1, "int1a": 0, "int1b": 0, "int2": 1, "int3": 0}

# fixed budget rows: core-minutes, minutes on 2 cores
FIXED_ROWS = (("install and unit tests", 4, 4), ("cells and extraction", 2, 1),
              ("held-clock, spacing, delay and energy benches", 6, 3),
              ("loop proof (Release 2)", 15, 8), ("routed block", 4, 4),
              ("signoff run and its faults", 20, 10))


class RunError(Exception):
    pass


def spiceinit_text():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RunError("PDK_ROOT is not set")
    source = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    osdi = [line for line in source.read_text().splitlines() if line.startswith("osdi")]
    if not osdi:
        raise RunError(f"no osdi line in {source}")
    return "set num_threads=1\n" + "\n".join(osdi) + "\n"


def set_lines(text, changes):
    lines = text.splitlines()
    for prefix, line in changes.items():
        hits = [i for i, old in enumerate(lines) if old.startswith(prefix)]
        if len(hits) != 1:
            raise RunError(f"{len(hits)} deck lines start with {prefix!r}")
        lines[hits[0]] = line
    return "\n".join(lines) + "\n"


def corner(process, supply=None, temperature=None):
    changes = {".lib ": f".lib {MODEL_LIBRARY} mos_{process}"}
    if supply is not None:
        changes[".param vdd="] = f".param vdd={supply}"
    if temperature is not None:
        changes[".temp "] = f".temp {temperature}"
    return changes


class Runner:
    def __init__(self, work):
        self.work = work
        self.spiceinit = spiceinit_text()

    def prepare(self, name, deck, changes):
        folder = self.work / name
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        shutil.copy(DECKS / "latches.sp", folder)
        (folder / deck).write_text(set_lines((DECKS / deck).read_text(), changes))
        return folder

    def run(self, folder, deck):
        if shutil.which("ngspice") is None:
            raise RunError("ngspice not found")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        start = time.perf_counter()
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = child.stdout.read()
        child.stdout.close()

        # wait4 gives the child's own cpu time, which a pool of threads cannot read otherwise
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        wall = time.perf_counter() - start
        (folder / "ngspice.log").write_text(output)
        if child.returncode != 0:
            raise RunError(f"ngspice exit {child.returncode} in {folder}")
        for line in output.splitlines():
            if re.match(r"\s*error", line, re.IGNORECASE) or "failed!" in line:
                raise RunError(f"{folder}: {line.strip()}")
        return output, usage.ru_utime + usage.ru_stime, wall

    def run_many(self, jobs, workers=None):
        workers = workers or os.cpu_count()
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def load_table(path):
    if not path.exists():
        raise RunError(f"missing {path}")
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise RunError(f"{path}: {len(names)} names, {data.shape[1]} columns")
    return {name.removeprefix("v(").removesuffix(")"): data[:, i] for i, name in enumerate(names)}


def crossing(time_points, wave, level, start, rising):
    after = time_points >= start
    t, v = time_points[after], wave[after]
    beyond = v > level if rising else v < level
    if not beyond.any():
        return None
    i = int(np.argmax(beyond))
    if i == 0:
        return t[0]
    return t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])


def settled(time_points, wave, high, vdd, start, end):
    inside = wave >= (1 - BAND) * vdd if high else wave <= BAND * vdd
    final = np.interp(end, time_points, wave)
    if not (final >= (1 - BAND) * vdd if high else final <= BAND * vdd):
        return None
    window = np.where((time_points >= start) & (time_points <= end))[0]
    outside = window[~inside[window]]
    if len(outside) == 0:
        return start
    return time_points[outside[-1] + 1]


def level_name(value, high, vdd):
    if abs(value - high * vdd) <= BAND * vdd:
        return "new"
    if abs(value - (not high) * vdd) <= BAND * vdd:
        return "old"
    return f"{value:.2f} V"


def picoseconds(value, origin):
    return "-" if value is None else f"{(value - origin) * 1e12:.0f}"


def write_case(runner):
    folders = [runner.prepare(f"fight_{process}", "write_fight.sp", corner(process))
               for process in PROCESSES]
    runner.run_many([(folder, "write_fight.sp") for folder in folders])

    rows = []
    for process, folder in zip(PROCESSES, folders):
        for supply in SUPPLIES:
            for temperature in TEMPERATURES:
                table = load_table(folder / f"fight_{supply}_{temperature}.txt")
                vdd = float(supply)
                t = table["time"]
                for suffix, latch, d_edge in INSTANCES:
                    rising = d_edge == "rise"
                    d_wave = table["d_rise" if rising else "d_fall"]
                    start = crossing(t, d_wave, vdd / 2, 0, rising)
                    if start is None:
                        raise RunError(f"D never switches in {folder}")
                    end = start + PHASE
                    row = {"latch": latch, "d": d_edge, "process": process,
                           "vdd": supply, "temp": temperature}
                    for net, high in (("qint", not rising), ("int2", not rising),
                                      ("int3", rising), ("q", rising)):
                        wave = table[f"{net}_{suffix}"]
                        half = crossing(t, wave, vdd / 2, start, high)
                        level = settled(t, wave, high, vdd, start, end)
                        row[net] = (half, level, np.interp(end, t, wave), wave[-1])
                    row["start"] = start
                    row["closed"] = level_name(table[f"q_{suffix}l"][-1], rising, vdd)
                    rows.append(row)

    print("case 1: write while transparent, times in ps from D at half vdd")
    print("  half = crossing of half vdd, level = within 10% of vdd of the new rail to the end "
          "of the 1 ns phase, '-' = not within the phase, Q latched = Q at 6 ns when GATE_N "
          "rises 1 ns after D")
    print(f"  {'latch':9} {'D':4} {'corner':14} {'qint half/level':>16} {'int2 half/level':>16} "
          f"{'int3 half':>9} {'Q half/level':>13}  int2 at 1 ns / at 6 ns  Q latched")
    for row in rows:
        s = row["start"]
        cells = [f"{picoseconds(row[n][0], s)}/{picoseconds(row[n][1], s)}" for n in ("qint", "int2")]
        print(f"  {row['latch']:9} {row['d']:4} {row['process']} {row['vdd']:>4} V {row['temp']:>4} C "
              f"{cells[0]:>16} {cells[1]:>16} {picoseconds(row['int3'][0], s):>9} "
              f"{picoseconds(row['q'][0], s) + '/' + picoseconds(row['q'][1], s):>13}  "
              f"{row['int2'][2]:.3f} / {row['int2'][3]:.3f} V  {row['closed']}")

    print("  summary over 45 corners (5 processes x 3 supplies x 3 temperatures)")
    for _, latch, d_edge in INSTANCES:
        group = [r for r in rows if r["latch"] == latch and r["d"] == d_edge]
        parts = []
        for net in ("qint", "int2", "q"):
            missed = [r for r in group if r[net][1] is None]
            reached = [r for r in group if r[net][1] is not None]
            worst = max(reached, key=lambda r: r[net][1] - r["start"]) if reached else None
            text = f"{net} missed {len(missed)}"
            if worst:
                text += (f", slowest {picoseconds(worst[net][1], worst['start'])} ps "
                         f"({worst['process']} {worst['vdd']} V {worst['temp']} C)")
            parts.append(text)
        print(f"  {latch} D {d_edge}: " + "; ".join(parts))
        lost = [r for r in group if r["closed"] != "new"]
        if lost:
            names = ", ".join(f"{r['process']} {r['vdd']} V {r['temp']} C ({r['closed']})" for r in lost)
            print(f"    Q after GATE_N rises 1 ns after D is not the new value: {names}")
        never = [r for r in group if r["int2"][0] is None]
        if never:
            names = ", ".join(f"{r['process']} {r['vdd']} V {r['temp']} C" for r in never)
            print(f"    int2 never crosses half vdd within 5 ns: {names}")


def classify(values, vdd):
    for name, state in (("old", OLD_STATE), ("new", {n: 1 - v for n, v in OLD_STATE.items()})):
        if all(abs(values[n] - state[n] * vdd) <= BAND * vdd for n in STATE_NETS):
            return name
    return "mixed"


def sampled_lines(output):
    rows = []
    for line in output.splitlines():
        if line.startswith("sampled "):
            numbers = [float(x) for x in line.split()[1:]]
            if len(numbers) != 1 + len(STATE_NETS):
                raise RunError(f"garbled line: {line}")
            rows.append((numbers[0], dict(zip(STATE_NETS, numbers[1:]))))
    return rows


def hold_folder(runner, name, point, first, spacing, count, stop=None, pull=None):
    process, supply, temperature = point
    changes = corner(process, supply, temperature)
    changes[".csparam first="] = f".csparam first={first:.4e}"
    changes[".csparam spacing="] = f".csparam spacing={spacing:.4e}"
    changes[".csparam count="] = f".csparam count={count}"
    if stop is not None:
        changes[".csparam stop="] = f".csparam stop={stop:.4e}"
    if pull is not None:
        changes[".param pull="] = f".param pull={pull:.4e}"
    return runner.prepare(name, "hold_float.sp", changes)


def point_name(point):
    return f"{point[0]} {point[1]} V {point[2]} C"


def folder_name(point):
    return "_".join(point).replace("-", "m").replace(".", "p")


def hold_case(runner):
    print("case 2: hiper hold race, D rises delta after GATE_N, state 5 ns after the edge")
    sweeps = {point: {} for point in HOLD_CORNERS}
    jobs = []
    for point in HOLD_CORNERS:
        for label, (first, spacing, count) in SWEEPS.items():
            folder = hold_folder(runner, f"hold_{folder_name(point)}_{label}", point, first, spacing, count)
            jobs.append((point, label, count, folder))
    outputs = runner.run_many([(folder, "hold_float.sp") for *_, folder in jobs])
    for (point, label, count, _), (output, _, _) in zip(jobs, outputs):
        rows = sampled_lines(output)
        if len(rows) != count:
            raise RunError(f"hold {point_name(point)} {label}: {len(rows)} of {count} points")
        sweeps[point][label] = rows

    # boundaries on the 5 ps grid, resolved at 0.1 ps
    fine_jobs = []
    for point in HOLD_CORNERS:
        vdd = float(point[1])
        grid = sorted({round(d * 1e15): (d, v) for rows in sweeps[point].values()
                       for d, v in rows}.values(), key=lambda item: item[0])
        changes = [(a[0], b[0]) for a, b in zip(grid, grid[1:])
                   if classify(a[1], vdd) != classify(b[1], vdd)]
        if len(changes) > FINE_LIMIT:
            print(f"  {point_name(point)}: {len(changes)} class changes, resolving the first {FINE_LIMIT}")
        for k, (low, _) in enumerate(changes[:FINE_LIMIT]):
            folder = hold_folder(runner, f"hold_{folder_name(point)}_fine{k}", point, low,
                                 FINE_SPACING, FINE_COUNT)
            fine_jobs.append((point, k, folder))
    outputs = runner.run_many([(folder, "hold_float.sp") for *_, folder in fine_jobs])
    for (point, k, _), (output, _, _) in zip(fine_jobs, outputs):
        rows = sampled_lines(output)
        if len(rows) != FINE_COUNT:
            raise RunError(f"hold {point_name(point)} fine {k}: {len(rows)} of {FINE_COUNT} points")
        sweeps[point][f"fine{k}"] = rows

    # test current on mixed states, and the same run without it
    pull_jobs = []
    for point in HOLD_CORNERS:
        vdd = float(point[1])
        mixed = sorted({round(d * 1e15): (d, v) for rows in sweeps[point].values()
                        for d, v in rows if classify(v, vdd) == "mixed"}.values(),
                       key=lambda item: item[0])
        if len(mixed) > PULL_LIMIT:
            picks = np.linspace(0, len(mixed) - 1, PULL_LIMIT).round().astype(int)
            mixed = [mixed[i] for i in sorted(set(picks))]
        for k, (delta, values) in enumerate(mixed):
            against = TEST_CURRENT if values["qint"] > vdd / 2 else -TEST_CURRENT
            for current in (against, 0.0):
                name = f"pull_{folder_name(point)}_{k}_{'on' if current else 'off'}"
                folder = hold_folder(runner, name, point, delta, 0, 1,
                                     stop=EDGE + 5e-9 + OBSERVE + 20e-12, pull=current)
                pull_jobs.append((point, delta, values, current, folder))
    outputs = runner.run_many([(job[-1], "hold_float.sp") for job in pull_jobs])
    pulled = {}
    for (point, delta, values, current, folder), (output, _, _) in zip(pull_jobs, outputs):
        vdd = float(point[1])
        repeat = sampled_lines(output)
        drift = max(abs(repeat[0][1][n] - values[n]) for n in STATE_NETS)
        table = load_table(folder / "pulled.txt")
        sample = EDGE + 5e-9
        turn = crossing(table["time"], table["q"], vdd / 2, sample, values["q"] < vdd / 2)
        pulled[(point, round(delta * 1e15), current != 0)] = (
            None if turn is None else turn - sample, drift)

    # planted float, the sense check of the test current
    planted = {}
    folders = [runner.prepare(f"planted_{folder_name(point)}", "planted_float.sp", corner(*point))
               for point in HOLD_CORNERS]
    runner.run_many([(folder, "planted_float.sp") for folder in folders])
    for point, folder in zip(HOLD_CORNERS, folders):
        vdd = float(point[1])
        table = load_table(folder / "planted.txt")
        planted[point] = {name: crossing(table["time"], table[f"q_{name}"], vdd / 2, 1e-9, True)
                          for name in ("float", "held")}

    def after(value):
        return "holds 100 ns" if value is None else f"changes at {value * 1e9:.1f} ns"

    for point in HOLD_CORNERS:
        vdd = float(point[1])
        print(f"  {point_name(point)}")
        for label, rows in sweeps[point].items():
            runs = []
            for d, v in rows:
                c = classify(v, vdd)
                if runs and runs[-1][2] == c:
                    runs[-1][1] = d
                else:
                    runs.append([d, d, c])
            spans = ", ".join(f"{a * 1e12:.1f} to {b * 1e12:.1f} ps {c}" for a, b, c in runs)
            print(f"    sweep {label} ({len(rows)} points): {spans}")
        for key in sorted(k for k in pulled if k[0] == point and k[2]):
            delta = key[1] * 1e-15
            values = next(v for rows in sweeps[point].values() for d, v in rows
                          if round(d * 1e15) == key[1])
            nets = " ".join(f"{n}={values[n]:.3f}" for n in STATE_NETS)
            with_current, drift = pulled[key]
            without, drift_off = pulled[(point, key[1], False)]
            print(f"      mixed at {delta * 1e12:.1f} ps: {nets}; with 100 nA Q {after(with_current)}, "
                  f"without Q {after(without)} (repeat drift {max(drift, drift_off) * 1e3:.2f} mV)")
        float_turn = planted[point]["float"]
        held_turn = planted[point]["held"]
        print("    planted float (int2, int3 flipped under qint = 1), 100 nA on qint: Q "
              + after(None if float_turn is None else float_turn - 1e-9) + "; driven state: Q "
              + after(None if held_turn is None else held_turn - 1e-9))


def timing_case(runner):
    print("case 5: run time of one transient, schematic hiper latch, tt, one thread")
    cores = os.cpu_count()
    figures = {}
    variants = (("latch 6 ns, 5 ps step", "timing_latch.sp", {}),
                ("hit 20 ns, 5 ps step for 2 ns", "timing_hit.sp", {}),
                ("hit 20 ns, 5 ps step throughout", "timing_hit.sp",
                 {".csparam coarse=": ".csparam coarse=5p"}))
    dips = {}
    for label, deck, extra in variants:
        changes = dict(corner("tt"), **extra)
        for workers in sorted({1, 2, cores}):
            count = max(TIMING_REPEATS, 2 * workers)
            folders = [runner.prepare(f"timing_{deck[:-3]}_{len(extra)}_{workers}_{k}", deck, changes)
                       for k in range(count)]
            results = runner.run_many([(folder, deck) for folder in folders],
                                      workers=workers)
            analysis = []
            for output, _, _ in results:
                found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
                if not found:
                    raise RunError(f"{deck}: no analysis time")
                analysis.append(float(found.group(1)))
                if "int2_min" in output:
                    value = float(re.search(r"int2_min\s*=\s*([0-9.eE+-]+)", output).group(1))
                    dips.setdefault(label, []).append(value)
            process_cpu = statistics.median(cpu for _, cpu, _ in results)
            figures[(label, workers)] = process_cpu
            print(f"  {label}: {workers} at once, median of {count}: process {process_cpu:.2f} s cpu, "
                  f"analysis {statistics.median(analysis):.2f} s, "
                  f"wall {statistics.median(wall for *_, wall in results):.2f} s")
    window = statistics.median(dips["hit 20 ns, 5 ps step for 2 ns"])
    uniform = statistics.median(dips["hit 20 ns, 5 ps step throughout"])
    print(f"  int2 dip under the hit: {window:.4f} V with the 2 ns window, {uniform:.4f} V throughout")
    if abs(window - uniform) > 0.01 * abs(uniform):
        print("  the windowed step changes the hit by more than 1%, the table uses the uniform step")
        hit_label = "hit 20 ns, 5 ps step throughout"
    else:
        hit_label = "hit 20 ns, 5 ps step for 2 ns"

    latch_run = figures[("latch 6 ns, 5 ps step", 2)]
    hit_run = figures[(hit_label, 2)]
    budget_table("the budget's per-run times (latch 0.75 s, flip-flop 1.5 s)", 0.75, 1.5, 0.75, 1.5)
    budget_table(f"measured, 2 at once (latch {latch_run:.2f} s, hit run {hit_run:.2f} s, "
                 f"flip-flop twice the latch)", latch_run, 2 * latch_run, hit_run, 2 * hit_run)


def budget_table(title, latch_run, flop_run, latch_hit, flop_hit):
    characterisation = (3 * 2 * 250 * flop_run + 5 * 2 * 250 * latch_run) / 60
    hits = (3 * 2 * 450 * flop_hit + 4 * 2 * 100 * latch_hit) / 60
    rows = list(FIXED_ROWS[:2]) + [
        ("characterisation (3 flip-flops, 5 other cells, 250 runs a corner)",
         characterisation, characterisation / 2),
        ("hit benches (3 flip-flops x 450, 4 latches x 100, 2 corners)", hits, hits / 2),
    ] + list(FIXED_ROWS[2:])
    print(f"  budget with {title}")
    for name, core_minutes, two_cores in rows:
        print(f"    {name:68} {core_minutes:7.1f} core-min {two_cores:7.1f} min on 2 cores")
    total = sum(r[1] for r in rows)
    print(f"    {'total':68} {total:7.1f} core-min {sum(r[2] for r in rows):7.1f} min on 2 cores")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", type=int, help="case numbers 1, 2 and 5, all by default")
    parser.add_argument("--work", type=Path, help="empty folder for the run folders")
    arguments = parser.parse_args()
    cases = {1: write_case, 2: hold_case, 5: timing_case}
    unknown = set(arguments.cases) - set(cases)
    if unknown:
        raise RunError(f"no case {sorted(unknown)}")
    work = arguments.work or Path(tempfile.mkdtemp(prefix="cases_"))
    work.mkdir(parents=True, exist_ok=True)
    if any(work.iterdir()):
        raise RunError(f"{work} is not empty")
    runner = Runner(work)
    for number in arguments.cases or sorted(cases):
        cases[number](runner)
    print(f"run folders in {work}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, ValueError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)
