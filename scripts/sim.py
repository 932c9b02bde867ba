"""Main job: the whole VCO at typical"""
import os
import re
import subprocess
import sys
import threading
import time
import tomllib

BENCH = "startup"
CORNER = "typical"
CONFIG = "signoff/vco.toml"
PENDING = "signoff/pending"
OUT = "build/signoff/sim"
# wall time of `make sim`, measured on a fresh clone while other runs shared the machine
MINUTES = 13
REPORT_EVERY = 30

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b[^:]*:?\s*(.*)$")


def pending_reasons(path=PENDING, config="vco"):
    """Reasons of the pending list's rows of one configuration, by row name."""
    reasons = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"sim: cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def drawn_cells(config=CONFIG):
    """The configuration's cells that run extracted, and those that run as schematics."""
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"sim: cannot read {config}: {error}") from error
    if not cells:
        raise SystemExit(f"sim: {config} lists no cell")
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    schematic = [cell["name"] for cell in cells if not cell.get("layout")]
    return drawn, schematic


def rows(lines):
    """The verdict of every row line, in order; a row line that does not parse is an error."""
    found = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"cannot read the row line: {line}")
        found.append((match.group(1), match.group(2), match.group(3)))
    return found


def summary(found, reasons):
    """Lines to print and whether every row was measured."""
    printed = []
    measured = bool(found)
    for name, verdict, detail in found:
        if verdict == "met":
            printed.append(f"  met      {name}: {detail}")
        elif verdict == "missed" and name in reasons:
            printed.append(f"  open     {name}: {detail}")
            printed.append(f"           pending: {reasons[name]}")
        elif verdict == "missed":
            printed.append(f"  MISSED   {name}: {detail} (not on the pending list)")
        else:
            printed.append(f"  NOT RUN  {name}: {detail}")
            measured = False
    return printed, measured


def run():
    print(f"sim: the {BENCH} bench at {CORNER}: the whole VCO on transistors with its calibration "
          f"logic in co-simulation, en step, first search step, supply current")
    print(f"sim: one ngspice run of about {MINUTES} minutes on one core; progress every "
          f"{REPORT_EVERY} s")
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--out", OUT]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    reader = threading.Thread(target=lambda: lines.extend(process.stdout), daemon=True)
    reader.start()
    start = time.monotonic()
    next_report = REPORT_EVERY
    while process.poll() is None:
        time.sleep(1)
        elapsed = time.monotonic() - start
        if elapsed >= next_report:
            print(f"sim: ngspice running, {elapsed / 60:.1f} of about {MINUTES} minutes", flush=True)
            next_report += REPORT_EVERY
    reader.join()
    lines = [line.rstrip("\n") for line in lines]
    for line in lines:
        if not line.startswith("row "):
            print(f"  {line}")
    return process.returncode, lines


def main():
    returncode, lines = run()
    if returncode not in (0, 1):
        print(f"sim: signoff could not run the bench (exit {returncode})")
        return 1
    try:
        found = rows(lines)
    except ValueError as error:
        print(f"sim: {error}")
        return 1
    printed, measured = summary(found, pending_reasons())
    drawn, schematic = drawn_cells()
    print(f"sim: rows of the {BENCH} bench at {CORNER}, with {', '.join(drawn) or 'no block'} "
          f"extracted and {', '.join(schematic)} as schematics")
    print("\n".join(printed))
    if not measured:
        print("sim: a simulation or a check could not run; see the run folder under " + OUT)
        return 1
    print(f"sim: done; the run folder is {os.path.join(OUT, 'spec', BENCH, CORNER)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
