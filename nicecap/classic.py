import argparse
import csv
import datetime
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
COMBINED = "/libs.tech/combined/"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

FIGURE_RE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\bfailed!|timestep too small|singular matrix",
                      re.IGNORECASE)
SWITCH_RE = re.compile(r"^\s*\.param\s+mc_(mm|pr)_switch\s*=", re.IGNORECASE)
SEED_RE = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)
INCLUDE_RE = re.compile(r'^(\s*\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)
RC_RE = re.compile(r"r\+c/res_\w+?__cap_\w+?(__lin)?\.spice")


class ClassicError(RuntimeError):
    """A run that could not be made, or that did not give every figure of its bench."""


def read_config(path):
    """The configuration with its includes merged: corners, benches and spec rows."""
    path = Path(path)
    if not path.is_file():
        raise ClassicError(f"no configuration {path}")
    merged = {"corner": [], "bench": [], "spec": []}
    seen = set()

    def take(p):
        p = Path(p)
        if not p.is_file():
            raise ClassicError(f"{path}: no included file {p}")
        if p.resolve() in seen:
            raise ClassicError(f"{p} is included twice")
        seen.add(p.resolve())
        try:
            data = tomllib.loads(p.read_text())
        except tomllib.TOMLDecodeError as e:
            raise ClassicError(f"{p}: not TOML: {e}") from None
        if "include" in data:
            take(data["include"])
        for key in merged:
            merged[key] += data.get(key, [])
        return data

    top = take(path)
    merged["name"] = top.get("name") or path.stem
    return merged


def bench_rows(config, bench):
    """The spec rows that a bench's figures feed: {figure name (lower case): row}."""
    if not any(b.get("name") == bench for b in config["bench"]):
        raise ClassicError(f"no bench {bench!r} in the configuration; there are: "
                           f"{', '.join(b.get('name', '?') for b in config['bench'])}")
    b = next(b for b in config["bench"] if b.get("name") == bench)
    if "deck" not in b:
        raise ClassicError(f"bench {bench!r} is not a deck (a command bench is not supported)")
    if b.get("post"):
        raise ClassicError(f"bench {bench!r} has a post script, which this runner does not run")
    rows = {}
    for row in config["spec"]:
        head, _, figure = row.get("figure", "").partition(".")
        if head != bench:
            continue
        if "at" in row:
            raise ClassicError(f"row {row['name']}: rows with 'at' are not supported")
        rows[figure.lower()] = row
    if not rows:
        raise ClassicError(f"no spec row reads a figure of bench {bench!r}")
    return rows


def library_section(library, section):
    """The lines of `.lib SECTION` ... `.endl` in the library, includes made absolute."""
    library = Path(library)
    if not library.is_file():
        raise ClassicError(f"no model library {library}")
    lines, inside, found = [], False, False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 2 and words[1].lower() == section:
            inside, found = True, True
            continue
        if inside and words[:1] == [".endl"]:
            break
        if inside:
            m = INCLUDE_RE.match(line)
            if m:
                line = f'.include "{(library.parent / m.group(2)).resolve()}"'
            lines.append(line)
    else:
        if inside:
            raise ClassicError(f"{library}: section {section} has no .endl")
    if not found:
        raise ClassicError(f"{library} has no section {section}")
    return lines


def with_rc(lines, res, cap, section):
    """The section's R and C includes set to the corner's res and cap (high, low, typical)."""
    out, swapped = [], 0
    for line in lines:
        m = RC_RE.search(line)
        if m:
            name = f"r+c/res_{res}__cap_{cap}{m.group(1) or ''}.spice"
            line = line[:m.start()] + name + line[m.end():]
            target = Path(INCLUDE_RE.match(line).group(2))
            if not target.is_file():
                raise ClassicError(f"the library has no R and C corner {name}")
            swapped += 1
        out.append(line)
    if not swapped:
        raise ClassicError(f"section {section} has no R and C include to set to "
                           f"res {res}, cap {cap}")
    return out


def classic_deck(deck_text, model_lines, seed=None):
    """A signoff run deck with its combined-model header replaced by `model_lines`."""
    out, placed = [], False
    for line in deck_text.splitlines():
        if COMBINED in line and line.lstrip().lower().startswith((".include", ".lib")):
            if not placed:
                out += model_lines
                placed = True
            continue
        if SWITCH_RE.match(line):
            continue
        if seed is not None and SEED_RE.match(line):
            continue
        out.append(line)
    if not placed:
        raise ClassicError("the deck includes no combined models to swap; it is not a "
                           "deck that signoff assembled")
    if seed is not None:
        out.insert(1, f".option seed={seed}")
    return "\n".join(out) + "\n"


def parse_log(text, rows):
    """{figure (lower case): [values]} of every figure in an ngspice log. An error line, or a
    figure of `rows` that is missing or not a number, raises."""
    errors = [ln.strip() for ln in text.splitlines() if ERROR_RE.search(ln)]
    if errors:
        raise ClassicError("ngspice error: " + "; ".join(errors[:3]))
    found = {}
    for line in text.splitlines():
        m = FIGURE_RE.match(line)
        if not m:
            continue
        name, value = m.group(1).lower(), m.group(2)
        try:
            number = float(value)
        except ValueError:
            if name in rows:
                raise ClassicError(f"figure {name}: {value!r} is not a number "
                                   f"(line {line.strip()!r})") from None
            continue
        found.setdefault(name, []).append(number)
    missing = sorted(set(rows) - set(found))
    if missing:
        raise ClassicError(f"the bench did not print {', '.join(missing)}")
    return found


def worst(values, row):
    """The value of a run or a set of runs that is furthest on the row's wrong side."""
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise ClassicError(f"row {row['name']} has neither min nor max")


def run_one(job):
    """Write the run folder, run ngspice in it, and return (figures, cpu seconds)."""
    folder, deck, cells, rows = job["folder"], job["deck"], job["cells"], job["rows"]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    shutil.copy(cells, folder / "cells.spice")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    log = folder / "run.log"
    try:
        with log.open("w") as f:
            p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=f,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise ClassicError("ngspice is not on PATH") from None
    text = log.read_text()
    errors = [ln.strip() for ln in text.splitlines() if ERROR_RE.search(ln)]
    if p.returncode != 0:
        raise ClassicError(f"ngspice exited {p.returncode} (log {log}): " + "; ".join(errors[:3]))
    return parse_log(text, rows), usage.ru_utime + usage.ru_stime


def plan(config, bench, runs_dir, out_dir, library, corners, samples):
    """One job for each corner and sample."""
    rows = bench_rows(config, bench)
    by_name = {c["name"]: c for c in config["corner"]}
    unknown = [c for c in corners if c not in by_name]
    if unknown:
        raise ClassicError(f"no corner {', '.join(unknown)}; there are: {', '.join(by_name)}")
    typical = next((c for c in config["corner"] if c.get("process") == "tt"), None)
    if samples and typical is None:
        raise ClassicError("samples need a corner with process tt")

    def source(corner):
        folder = Path(runs_dir) / corner
        deck, cells = folder / "run.sp", folder / "cells.spice"
        if not deck.is_file():
            raise ClassicError(f"no deck {deck}: run signoff on the configuration first")
        if not cells.is_file():
            raise ClassicError(f"no cell netlist {cells}")
        if ".subckt" not in cells.read_text().lower():
            raise ClassicError(f"the cell netlist {cells} holds no subcircuit")
        return deck.read_text(), cells

    def models(corner, section):
        lines = library_section(library, section)
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        return with_rc(lines, res, cap, section)

    # a corner run must print the corner rows' figures, a sample run the sample rows'
    corner_rows = {f: r for f, r in rows.items() if "samples" not in r}
    sample_rows = {f: r for f, r in rows.items() if "samples" in r}
    jobs = []
    for name in corners:
        corner = by_name[name]
        deck, cells = source(name)
        text = classic_deck(deck, models(corner, corner["process"]))
        jobs.append({"run": name, "folder": Path(out_dir) / name, "deck": text,
                     "cells": cells, "rows": corner_rows})
    if samples:
        deck, cells = source(typical["name"])
        lines = models(typical, typical["process"] + "_mm")
        for k in range(1, samples + 1):
            run = f"{typical['process']}_mm_sample_{k}"
            jobs.append({"run": run, "folder": Path(out_dir) / run,
                         "deck": classic_deck(deck, lines, seed=k), "cells": cells,
                         "rows": sample_rows})
    return rows, jobs


def summarise(rows, results, corners, samples):
    """Table lines per row: each corner's value, the worst corner, and the sample statistic."""
    table = []
    for figure, row in rows.items():
        line = {"row": row["name"], "figure": figure, "row_def": row, "corners": {}}
        if "samples" not in row:
            allowed = row.get("corners", corners)
            for c in corners:
                if c in allowed:
                    line["corners"][c] = worst(results[c][figure], row)
            if line["corners"]:
                line["worst_at"] = max(line["corners"], key=lambda c: (
                    line["corners"][c] if "max" in row else -line["corners"][c]))
        elif samples:
            names = [r for r in results if "_sample_" in r]
            per_sample = []
            for r in names:
                values = results[r][figure]
                if row.get("statistic") and len(values) != 1:
                    raise ClassicError(f"{r}: {figure} printed {len(values)} times; a sample "
                                       f"statistic takes one value a run")
                per_sample.append(worst(values, row))
            line["samples"] = per_sample
            line["statistic"] = row.get("statistic", "every sample")
            if row.get("statistic") == "sigma":
                line["value"] = statistics.stdev(per_sample)
            elif row.get("statistic") == "mean":
                line["value"] = statistics.fmean(per_sample)
            elif row.get("statistic") in ("sigma/mean", "3sigma"):
                sd, mean = statistics.stdev(per_sample), statistics.fmean(per_sample)
                line["value"] = sd / mean if row["statistic"] == "sigma/mean" else 3 * sd
            else:
                line["value"] = worst(per_sample, row)
        table.append(line)
    return table


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def markdown(table, corners, samples, heading):
    out = [heading, ""]
    corner_rows = [t for t in table if t["corners"]]
    if corner_rows:
        out.append("| row | limit | " + " | ".join(corners) + " | worst |")
        out.append("|---" * (len(corners) + 3) + "|")
        for t in corner_rows:
            unit = t["row_def"].get("unit", "")
            cells = [f"{t['corners'][c]:.4g}" if c in t["corners"] else "" for c in corners]
            out.append(f"| {t['row']} ({unit}) | {limit_text(t['row_def'])} | "
                       + " | ".join(cells) + f" | {t['corners'][t['worst_at']]:.4g} at "
                       f"{t['worst_at']} |")
        out.append("")
    sample_rows = [t for t in table if "samples" in t]
    if sample_rows:
        out.append(f"| {samples} samples | limit | statistic | value | mean | least | greatest |")
        out.append("|---|---|---|---|---|---|---|")
        for t in sample_rows:
            unit = t["row_def"].get("unit", "")
            s = t["samples"]
            out.append(f"| {t['row']} ({unit}) | {limit_text(t['row_def'])} | "
                       f"{t['statistic']} | {t['value']:.4g} | {statistics.fmean(s):.4g} | "
                       f"{min(s):.4g} | {max(s):.4g} |")
        out.append("")
    return "\n".join(out)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True).stdout.strip()
    except FileNotFoundError:
        return "no git"
    return head + (" with uncommitted changes" if dirty else "") if head else "no git"


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python -m nicecap.classic",
        description="run a bench of a signoff configuration under the kit's classic "
                    "library, sky130.lib.spice, on the decks that signoff assembled")
    ap.add_argument("config")
    ap.add_argument("bench")
    ap.add_argument("--corners", default="all", help="comma-separated names, all or none")
    ap.add_argument("--samples", type=int, default=0, help="tt_mm samples, seeds 1 to N")
    ap.add_argument("--runs", help="signoff's run folders of the bench "
                                   "(default build/signoff/NAME/spec/BENCH)")
    ap.add_argument("--out", help="default build/classic/NAME/BENCH")
    ap.add_argument("--library", help="default $PDK_ROOT/" + KIT_LIBRARY)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    try:
        if a.samples < 0 or a.jobs < 1:
            raise ClassicError("--samples must be 0 or more and --jobs 1 or more")
        config = read_config(a.config)
        name = config["name"]
        library = a.library
        if not library:
            if not os.environ.get("PDK_ROOT"):
                raise ClassicError("PDK_ROOT is not set")
            library = Path(os.environ["PDK_ROOT"]) / KIT_LIBRARY
        if a.corners == "all":
            corners = [c["name"] for c in config["corner"]]
        elif a.corners == "none":
            corners = []
        else:
            corners = a.corners.split(",")
        if not corners and not a.samples:
            raise ClassicError("nothing to run: no corner and no sample")
        runs_dir = Path(a.runs or f"build/signoff/{name}/spec/{a.bench}")
        out_dir = Path(a.out or f"build/classic/{name}/{a.bench}")
        rows, jobs = plan(config, a.bench, runs_dir, out_dir, library, corners, a.samples)
        with ThreadPoolExecutor(max_workers=a.jobs) as pool:
            futures = [(j["run"], pool.submit(run_one, j)) for j in jobs]
        results, cpu, failed = {}, {}, []
        for run, fut in futures:
            try:
                results[run], cpu[run] = fut.result()
            except ClassicError as e:
                failed.append(f"{run}: {e}")
        if failed:
            raise ClassicError(f"{len(failed)} of {len(jobs)} runs failed:\n  "
                               + "\n  ".join(failed))
        for run in results:
            figures = ", ".join(f"{k} = {' '.join(f'{v:.6g}' for v in vs)}"
                                for k, vs in sorted(results[run].items()))
            print(f"{run}: {figures} (cpu {cpu[run]:.1f} s)")
        table = summarise(rows, results, corners, a.samples)
        for t in table:
            if "value" in t:
                print(f"{t['row']}: {t['statistic']} over {a.samples} samples = {t['value']:.6g}")
        heading = (f"sky130.lib.spice, from `python -m nicecap.classic {a.config} {a.bench} "
                   f"--corners {a.corners} --samples {a.samples}` on commit {commit()}, "
                   f"{datetime.date.today()}, decks of {runs_dir}; CPU per run "
                   f"{min(cpu.values()):.1f} to {max(cpu.values()):.1f} s")
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "table.md").write_text(markdown(table, corners, a.samples, heading))
        with (out_dir / "values.csv").open("w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["run", "figure", "value", "cpu_s"])
            for run, figures in results.items():
                for k, vs in sorted(figures.items()):
                    for v in vs:
                        w.writerow([run, k, f"{v:.9g}", f"{cpu[run]:.2f}"])
    except ClassicError as e:
        print(f"classic: {e}", file=sys.stderr)
        return 1
    print(f"classic: wrote {out_dir / 'table.md'} and values.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
