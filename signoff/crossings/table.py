import re
import sys
from pathlib import Path

CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_cold_bcs", "ff_hot_wcs"]
CORNERS = {
    "tt": ("tt", "1.2 V", "27 C", "typ"),
    "ss_cold": ("ss", "1.08 V", "0 C", "wcs"),
    "ff_hot": ("ff", "1.32 V", "70 C", "bcs"),
    "ss_cold_high": ("ss", "1.32 V", "0 C", "wcs"),
    "ff_hot_low": ("ff", "1.08 V", "70 C", "bcs"),
    "ss_cold_bcs": ("ss", "1.08 V", "0 C", "bcs"),
    "ff_hot_wcs": ("ff", "1.32 V", "70 C", "wcs"),
}

# figures of each bench, and the row that judges the first of them at a crossing
BENCHES = {
    "offset": (["offset_mv", "decision_ns", "kickback_mv"], None),
    "buffer_loop": (["phase_margin_deg", "loop_gain_db"], "buffer_phase_margin"),
    "bias_start": (["settle_us"], "bias_startup"),
    "wake": (["first_valid_us"], "wake_time"),
    "convert": (["max_error_lsb", "max_residue_error_lsb", "step_error_lsb", "code_diff_lsb", "kick_128_mv",
                 "kick_255_mv", "vrefp_excursion_mv", "top_min_v", "power_uw"], "levels"),
    "model": (["sndr_db", "dnl_max_lsb", "inl_max_lsb"], "model_sndr"),
    "spacing": (["shortest_spacing_cycles"] + [f"step_{way}_{cycles}" for cycles in (27, 24, 22, 20, 18)
                                               for way in ("up", "down")], None),
    "steps": (["conversions", "max_error_lsb", "top_min_v"], None),
    "codes": (["conversions", "max_error_lsb", "top_min_v"], None),
}

FIGURE = re.compile(r"^[A-Za-z_]\w*=\S+$")
MORE = re.compile(r" and \d+ more$")
ECHO = re.compile(r"^(\w+) = (\S+)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\((at (?:most|least) [^)]*)\)")


def read_run(log, bench, crossing):
    run = {"figures": {}, "rows": {}, "error": None, "exit": None, "seconds": None, "commit": None}
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith(f"{bench} {crossing}: "):
            text = line[len(bench) + len(crossing) + 3:]
            # signoff shortens a long line to its first figures; the rest are read from the run's log
            items = MORE.sub("", text).split(", ")
            if all(FIGURE.match(item) for item in items):
                run["figures"] = dict(item.split("=", 1) for item in items)
            else:
                run["error"] = text
        elif ROW.match(line):
            name, status, rest = ROW.match(line).groups()
            limit = LIMIT.search(rest)
            run["rows"][name] = (status, limit.group(1) if limit else "")
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            run["error"] = run["error"] or line
        elif line.startswith("crossing_exit = "):
            run["exit"] = int(line.split("=")[1])
        elif line.startswith("crossing_seconds = "):
            run["seconds"] = int(line.split("=")[1])
        elif line.startswith("crossing_commit = "):
            run["commit"] = line.split("=")[1].strip()
    # a deck's log, or a command bench's
    folder = log.parent / crossing / "spec" / bench / crossing
    deck_log = folder / "run.log" if (folder / "run.log").exists() else folder / "command.log"
    # a deck that quits on a miss prints its figures first, so they are read whatever the exit
    if deck_log.exists():
        for deck_line in deck_log.read_text(errors="replace").splitlines():
            echoed = ECHO.match(deck_line.strip())
            if echoed:
                run["figures"][echoed.group(1)] = echoed.group(2)
    if run["exit"] is None:
        run["error"] = run["error"] or "the run did not finish"
    elif run["exit"] != 0 and not run["figures"] and not run["error"]:
        run["error"] = f"signoff exited with status {run['exit']} and printed no figures"
    return run


def cell(run, figure, row):
    if run is None:
        return "not run"
    if run["error"] and not run["figures"]:
        return "error"
    value = run["figures"].get(figure)
    if value is None or value == "none":
        value = "missing"
    elif run["exit"]:
        value = f"{value} (exit {run['exit']})"
    if row:
        status = run["rows"].get(row, ("not judged", ""))[0]
        return f"{value} ({status})"
    return value


def main():
    folder = Path(sys.argv[1])
    crossings = sys.argv[2:] or CROSSINGS
    unknown = [name for name in crossings if name not in CORNERS]
    if unknown:
        sys.exit(f"table.py: unknown corner {', '.join(unknown)}")
    runs = {}
    for bench in BENCHES:
        for crossing in crossings:
            log = folder / bench / f"{crossing}.log"
            if log.exists():
                runs[bench, crossing] = read_run(log, bench, crossing)

    print("# Crossings of the specification's ranges\n" if crossings == CROSSINGS else "# Corners and crossings\n")
    print("One nominal run of each bench at each corner, no mismatch, schematic netlists "
          "with the DAC array extracted from its layout. "
          "The status in parentheses is signoff's verdict on the row named beside the figure; it reads "
          "'on the schematic' because the other cells have no layout. "
          "A run that printed no figure reads error, and a figure that was not printed reads missing.\n")
    print("| corner | process | vdd | temp | res, cap, hbt |")
    print("|---|---|---|---|---|")
    for name in crossings:
        print(f"| {name} | " + " | ".join(CORNERS[name]) + " |")
    print()

    print("| bench | figure | row | " + " | ".join(crossings) + " |")
    print("|---|---|---|" + "---|" * len(crossings))
    for bench, (figures, row) in BENCHES.items():
        if not any((bench, crossing) in runs for crossing in crossings):
            continue
        for index, figure in enumerate(figures):
            judged = row if index == 0 else None
            limit = ""
            if judged:
                limits = {runs[bench, c]["rows"].get(judged, ("", ""))[1]
                          for c in crossings if (bench, c) in runs}
                limit = f"{judged}, {' '.join(sorted(l for l in limits if l))}".rstrip(", ")
            cells = [cell(runs.get((bench, crossing)), figure, judged) for crossing in crossings]
            print(f"| {bench} | {figure} | {limit} | " + " | ".join(cells) + " |")
    print()

    print("## Runs\n")
    print("| bench | crossing | signoff exit status | wall time | commit |")
    print("|---|---|---|---|---|")
    for (bench, crossing), run in runs.items():
        status = "unfinished" if run["exit"] is None else str(run["exit"])
        seconds = "" if run["seconds"] is None else f"{run['seconds']} s"
        print(f"| {bench} | {crossing} | {status} | {seconds} | {run['commit'] or ''} |")

    errors = [(key, run["error"]) for key, run in runs.items() if run["error"]]
    if errors:
        print("\n## Errors\n")
        for (bench, crossing), text in errors:
            print(f"- {bench} at {crossing}: {text}")


main()
