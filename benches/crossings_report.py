#!/usr/bin/env python3
"""Crossings report"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")
INTRO = """# Corner crossings

Each block's shortest bench was run once, outside CI, at the combinations of process, supply, temperature and passives that the three signed-off corners leave out (`make crossings`, configuration `benches/crossings.toml`, schematic). This file is written by `benches/crossings_report.py` from that run's `values.csv`; the notes below the table are kept in the script.

| Crossing | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ss_passives_low | ss | 1.8 | 27 | low |
| ff_passives_high | ff | 1.8 | 27 | high |

Rows that the main configuration judges at one corner only (gm_cells_typical at tt, gm_spare_fast at ff_cold) are listed for information and are not misses here.
"""
NOTES = """
## Misses and their state

Each miss below stands in `signoff/pending` under a key of its own until the block is mended and the case kept as a row.

- The beta multiplier's currents (bias_start, bias_fixed, bias_cell) move by -32% to +49% across the crossings, because the multiplier's current goes as 1/(µR²) and the crossings pair slow devices with high resistors and the reverse. The reference voltages hold within 0.3%. The search core's 2.8 mA and the cells' 0.6 mA follow these currents, so the Gm search's range moves with them.
- The CML divider (div2_range, and with it div_chain's duty cycle and division) fails at ff_hot_low and ss_passives_low. Its tail current comes from the beta multiplier (149 uA at ff_hot_low) and its loads are res_high_po, so its swing moves as I·R over the passives against the transistors.
- The Gm search does not reach 800 mV with every cell on at ff_passives_high, where the high resistors cut the search current.
- The varactor gates' bias noise reads -114.9 dBc/Hz at ff_hot_low against its own -115 dBc/Hz row.
"""


def limits():
    rows = {}
    for path in (ROOT / "signoff" / "alktankclock.limits.toml", ROOT / "signoff" / "alktankclock.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings_report.py VALUES_CSV OUTPUT_MD")
    print(f"crossings report from {sys.argv[1]}", flush=True)
    rows = limits()
    values = {}
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()[0]
            if where not in CROSSINGS:
                raise SystemExit(f"unknown crossing {record['where']!r}")
            key = (record["row"], where)
            value = float(record["value"])
            # Keep the worst value of a row that is swept over temperature
            if key in values and record["row"] in rows:
                row = rows[record["row"]]
                if verdict(row, values[key]) and not verdict(row, value):
                    values[key] = value
            else:
                values.setdefault(key, value)
    # Rows of every bench that the run holds, measured or not
    folder = Path(sys.argv[1]).parent
    benches = {path.name for path in folder.iterdir() if path.is_dir()}

    # values.csv leaves out a row that failed at any crossing, so read those from the command logs
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        for where in CROSSINGS:
            log = folder / bench / where / "command.log"
            if (name, where) in values or not log.exists():
                continue
            for line in log.read_text().splitlines():
                words = line.split("=")
                if len(words) == 2 and words[0].strip() == figure:
                    values[(name, where)] = float(words[1])
    lines = [INTRO, "| Row | Limit | " + " | ".join(CROSSINGS) + " |", "|---|---|" + "---|" * len(CROSSINGS)]
    for name, row in rows.items():
        if row["figure"].split(".")[0] not in benches:
            continue
        bounds = ", ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                             f"at most {row['max']:g}" if "max" in row else "") if part)
        cells = []
        for where in CROSSINGS:
            if (name, where) not in values:
                cells.append("not measured")
                continue
            value = values[(name, where)]
            cells.append(f"{value:.4g}" + ("" if verdict(row, value) else " (missed)"))
        lines.append(f"| {name} | {bounds} {row.get('unit', '')} | " + " | ".join(cells) + " |")
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n" + NOTES)
    print(f"wrote {sys.argv[2]}", flush=True)


if __name__ == "__main__":
    main()
