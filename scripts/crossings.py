#!/usr/bin/env python3
"""Run every block bench once at the crossings of the specification's ranges and write doc/crossings.md."""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/gorset.toml"


class Crossing:
    def __init__(self, name, label, corner, at=(), process=None, res=None, vdd=None, temp=None):
        self.name, self.label, self.corner, self.at = name, label, corner, at
        self.process, self.res, self.vdd, self.temp = process, res, vdd, temp

    def arguments(self):
        words = ["--corner", self.corner]
        for setting in self.at:
            words += ["--at", setting]
        return words


# Slow and cold, fast and hot at low supply, and the passives against the devices.
# signoff sets res and cap only through a corner, so the last two come from corners in a scratch configuration.
CROSSINGS = [
    Crossing("slow_cold", "ss, -40 C, 1.71 V, high R and C", "ss", at=("temp=-40",)),
    Crossing("fast_hot_low", "ff, 125 C, 1.71 V, low R and C", "ff", at=("temp=125", "vdd=1.71")),
    Crossing("fast_rc_high", "ff, -40 C, 1.89 V, high R and C", "fast_rc_high",
             process="ff", res="high", vdd=1.89, temp=-40),
    Crossing("slow_rc_low", "ss, 125 C, 1.71 V, low R and C", "slow_rc_low",
             process="ss", res="low", vdd=1.71, temp=125),
]

# The lock window's other crossings of temperature and supply at each corner. CI runs its crossed rows only at ss,
# -40 C, 1.71 V and ff, 125 C, 1.71 V (slow_cold and fast_hot_low above), and ss at 125 C, 1.71 V and ff at -40 C,
# 1.89 V are the sign-off corners themselves.
LOCKWIN_CROSSINGS = [
    Crossing("tt_cold_low", "tt, -40 C, 1.71 V, typical R and C", "tt", at=("temp=-40", "vdd=1.71")),
    Crossing("tt_cold_high", "tt, -40 C, 1.89 V, typical R and C", "tt", at=("temp=-40", "vdd=1.89")),
    Crossing("tt_hot_low", "tt, 125 C, 1.71 V, typical R and C", "tt", at=("temp=125", "vdd=1.71")),
    Crossing("tt_hot_high", "tt, 125 C, 1.89 V, typical R and C", "tt", at=("temp=125", "vdd=1.89")),
    Crossing("ss_cold_high", "ss, -40 C, 1.89 V, high R and C", "ss", at=("temp=-40", "vdd=1.89")),
    Crossing("ss_hot_high", "ss, 125 C, 1.89 V, high R and C", "ss", at=("temp=125", "vdd=1.89")),
    Crossing("ff_cold_low", "ff, -40 C, 1.71 V, low R and C", "ff", at=("temp=-40", "vdd=1.71")),
    Crossing("ff_hot_high", "ff, 125 C, 1.89 V, low R and C", "ff", at=("temp=125", "vdd=1.89")),
]

ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>[^:]+): (?P<value>-?[0-9.]+(?:e[-+]?\d+)?)"
                 r"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>.+)$")


def read_config(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    benches, specs = config.get("bench", []), config.get("spec", [])
    if "include" in config:
        included_benches, included_specs = read_config(config["include"])
        benches, specs = included_benches + benches, included_specs + specs
    return benches, specs


def scratch_config(folder):
    """A configuration that adds the passive crossings as corners to the project's."""
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in CROSSINGS:
        if crossing.process:
            lines += ["[[corner]]", f'name = "{crossing.corner}"', f'process = "{crossing.process}"',
                      f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                      f'res = "{crossing.res}"', f'cap = "{crossing.res}"', ""]
    path = os.path.join(folder, "crossings.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def parse_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if match:
            rows.append(match.groupdict())
        else:
            name = line[4:].split(",")[0]
            rows.append({"row": name, "verdict": "no value", "value": "", "unit": "", "limit": "",
                         "where": line.strip()})
    return rows


def run_one(config, crossing, bench, folder):
    out = os.path.join(folder, crossing.name, bench)
    command = ["signoff", "sim", config, bench, *crossing.arguments(), "--samples", "0", "--out", out, "-j", "1"]
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    cpu = usage.ru_utime + usage.ru_stime
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "sim.log"), "w") as handle:
        handle.write(text)

    with open(os.path.join(out, "times.json"), "w") as handle:
        json.dump({"exit": process.returncode, "cpu": cpu, "wall": wall}, handle)
    return result(crossing, bench, text, process.returncode, cpu, wall)


def result(crossing, bench, text, code, cpu, wall):
    rows = parse_rows(text)
    # signoff sim exits 1 when a row is missed, so only a run without rows or a worse exit is a failed bench
    failure = ""
    if code not in (0, 1, None) or not rows:
        tail = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        failure = f"exit {code}: {tail[0]}"
    return {"crossing": crossing, "bench": bench, "rows": rows, "failure": failure, "cpu": cpu, "wall": wall}


def earlier(crossing, bench, folder):
    """The result of a run that an earlier sweep left in the folder, or None."""
    out = os.path.join(folder, crossing.name, bench)
    if not os.path.exists(os.path.join(out, "sim.log")):
        return None
    with open(os.path.join(out, "sim.log")) as handle:
        text = handle.read()
    code = cpu = wall = None
    if os.path.exists(os.path.join(out, "times.json")):
        with open(os.path.join(out, "times.json")) as handle:
            times = json.load(handle)
        code, cpu, wall = times.get("exit"), times["cpu"], times["wall"]
    return result(crossing, bench, text, code, cpu, wall)


def write_document(path, results, specs, command, started, skipped, crossings, planned):
    tt_only = {spec["name"] for spec in specs if spec.get("corners") == ["tt"]}
    stretch = {spec["name"] for spec in specs if spec.get("stretch")}
    lines = [
        "# Crossings",
        "",
        "Generated by scripts/crossings.py. Do not edit by hand.",
        "",
        f"Made with `{command}` on {started:%Y-%m-%d} (UTC), on the schematics.",
        f"Runs finished: {len(results)} of {len(planned)}, counting those kept from an earlier sweep in build/crossings.",
        "",
        "The block benches ran once, outside CI, at the crossings of the specification's ranges below.",
        "The rows and limits are those of the sign-off corners, so a missed row here is a block that stops",
        "meeting its limit at that crossing. The verdicts are signoff's own. A row whose limit the specification",
        "sets at tt alone is marked, and its verdict here binds nothing.",
        "The passive crossings are corners of a scratch configuration in build/crossings, because",
        "signoff sets res and cap only through a corner (neither --at nor -D reaches them).",
        "",
        "| Crossing | Process | Temperature | Supply | R and C |",
        "|---|---|---|---|---|",
    ]
    for crossing in crossings:
        process, temp, supply, passives = (part.strip() for part in crossing.label.split(","))
        lines.append(f"| {crossing.name} | {process} | {temp} | {supply} | {passives} |")

    lines += ["", "## Rows", "", "| Bench | Row | Crossing | Figure | Limit | Verdict |", "|---|---|---|---|---|---|"]
    missed = []
    for result in results:
        for row in result["rows"]:
            name = row["row"]
            if name in stretch:
                name += " (stretch)"
            elif name in tt_only:
                name += " (tt only)"
            figure = f"{row['value']} {row['unit'] or ''}".strip()
            judged = row["verdict"].replace(" on the schematic", "")
            lines.append(f"| {result['bench']} | {name} | {result['crossing'].name} | {figure} | "
                         f"{row['limit']} | {judged} |")
            # a row without a limit prints as measured
            if judged not in ("met", "measured") and row["row"] not in stretch | tt_only:
                missed.append(f"{result['bench']}.{row['row']} at {result['crossing'].name}")
        if result["failure"]:
            lines.append(f"| {result['bench']} | (bench) | {result['crossing'].name} | no value | | "
                         f"failed, {result['failure']} |")
            missed.append(f"{result['bench']} at {result['crossing'].name} (bench failed)")

    lines += ["", "## Missed", ""]
    lines += [f"- {item}" for item in missed] if missed else ["Every judged row was met."]

    lines += ["", "## Run times", "", "| Bench | Crossing | CPU, s | Wall, s |", "|---|---|---|---|"]
    for result in results:
        if result["cpu"] is None:
            lines.append(f"| {result['bench']} | {result['crossing'].name} | not recorded | not recorded |")
        else:
            lines.append(f"| {result['bench']} | {result['crossing'].name} | {result['cpu']:.0f} | "
                         f"{result['wall']:.0f} |")

    lines += ["", "## Not run", ""]
    done = {(result["bench"], result["crossing"].name) for result in results}
    for crossing, bench in planned:
        if (bench, crossing.name) not in done:
            lines.append(f"- {bench} at {crossing.name}: the sweep ended before this run.")
    for bench, reason in skipped.items():
        lines.append(f"- {bench}: {reason}.")
    lines.append("- Mismatch rows are left out (`--samples 0`), because mismatch is sampled at tt.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return missed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--resume", action="store_true", help="keep the runs an earlier sweep finished")
    parser.add_argument("--no-run", action="store_true", help="write the document from finished runs alone")
    options = parser.parse_args()

    benches, specs = read_config(CONFIG)
    skipped = {}
    names = []
    for bench in benches:
        rows = [spec for spec in specs if spec.get("figure", "").startswith(bench["name"] + ".")]
        if "deck" not in bench:
            skipped[bench["name"]] = "a command bench of the whole loop or the logic, not a block deck"
        elif not rows:
            skipped[bench["name"]] = "no row reads its figures"
        elif all("samples" in spec for spec in rows):
            skipped[bench["name"]] = "its rows are mismatch rows, sampled at tt alone"
        else:
            names.append(bench["name"])
    if options.bench:
        unknown = set(options.bench) - set(names)
        if unknown:
            sys.exit(f"crossings: no block bench named {', '.join(sorted(unknown))}")
        names = [name for name in names if name in options.bench]
    crossings = [crossing for crossing in CROSSINGS if not options.crossing or crossing.name in options.crossing]
    extra = [crossing for crossing in LOCKWIN_CROSSINGS
             if "lockwin" in names and (not options.crossing or crossing.name in options.crossing)]
    jobs = [(crossing, bench) for bench in names for crossing in crossings]
    jobs += [(crossing, "lockwin") for crossing in extra]
    if not jobs:
        sys.exit("crossings: nothing to run")
    crossings += extra

    folder = os.path.join(ROOT, "build", "crossings")
    os.makedirs(folder, exist_ok=True)
    config = os.path.relpath(scratch_config(folder), ROOT)
    started = datetime.datetime.now(datetime.timezone.utc)

    command = "python3 scripts/crossings.py" + "".join(f" {word}" for word in sys.argv[1:])
    path = os.path.join(ROOT, options.out)

    kept = {}
    if options.resume or options.no_run:
        for crossing, bench in jobs:
            found = earlier(crossing, bench, folder)
            if found:
                kept[crossing.name, bench] = found
    waiting = [] if options.no_run else [job for job in jobs if (job[0].name, job[1]) not in kept]

    # The document is rewritten as each run ends, so a sweep cut short still says how far it got.
    def ordered():
        return [kept[crossing.name, bench] for crossing, bench in jobs if (crossing.name, bench) in kept]

    missed = write_document(path, ordered(), specs, command, started, skipped, crossings, jobs)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_one, config, crossing, bench, folder) for crossing, bench in waiting]
        for future in as_completed(futures):
            done = future.result()
            kept[done["crossing"].name, done["bench"]] = done
            print(f"{done['bench']} {done['crossing'].name}: {len(done['rows'])} rows, "
                  f"{done['cpu']:.0f} s CPU, {done['wall']:.0f} s wall {done['failure']}", flush=True)
            missed = write_document(path, ordered(), specs, command, started, skipped, crossings, jobs)

    print(f"crossings: {len(kept)} of {len(jobs)} runs, {len(missed)} missed, written to {options.out}")
    return 1 if len(kept) < len(jobs) or any(done["failure"] for done in kept.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
