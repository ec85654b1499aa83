import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
BEGIN = "<!-- results: written by python3 -m newsa.results -->"
END = "<!-- end of results -->"


def limits(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if row["name"] in rows:
                raise SystemExit(f"row {row['name']} is defined twice")
            rows[row["name"]] = row
    return rows


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def drawn_benches(config):
    """Benches whose deck includes the netlist of a cell that the configuration gives a layout."""
    settings = tomllib.loads(Path(config).read_text())
    drawn = [cell["name"] for cell in settings.get("cell", []) if "layout" in cell]
    benches = set()
    for bench in settings.get("bench", []):
        if "deck" not in bench:
            continue
        deck = Path(config).parent.parent / bench["deck"]
        text = deck.read_text()
        if any(f"netlist/{name}.spice" in text for name in drawn):
            benches.add(bench["name"])
    return benches


def table(values_csv, limits_files, run_name, extracted=()):
    rows = limits(limits_files)
    worst = {}
    statuses = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            name = record["row"]
            if name not in rows:
                continue
            corner = re.split(r"[ ,]", record["where"])[0]
            value = float(record["value"])
            if not math.isfinite(value):
                continue
            key = (name, corner)
            if key not in worst or margin(rows[name], value) < margin(rows[name], worst[key][0]):
                netlist = record["netlist"]
                # signoff labels a whole-circuit run "schematic" while its drawn unit is extracted
                if netlist == "schematic" and rows[name]["figure"].split(".")[0] in extracted:
                    netlist = "extracted unit"
                worst[key] = (value, netlist)
    lines = [
        f"Worst figure of each row at each corner, from `{run_name}` (values.csv of that run;"
        " mismatch rows give their statistic where the run reports one).",
        "",
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From | Met |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for name, row in rows.items():
        cells = []
        sources = set()
        met = True
        measured = False
        for corner in CORNERS:
            if (name, corner) in worst:
                value, netlist = worst[(name, corner)]
                cells.append(f"{value:.4g}")
                sources.add(netlist)
                measured = True
                met = met and margin(row, value) >= 0
            else:
                cells.append("")
        verdict = "yes" if measured and met else ("no" if measured else "not run")
        if row.get("stretch"):
            verdict += " (stretch)"
        statuses[name] = verdict
        unit = row.get("unit", "")
        source = ", ".join(sorted(sources))
        lines.append(f"| {name} | {limit_text(row)} | {unit} | " + " | ".join(cells) + f" | {source} | {verdict} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values_csv")
    parser.add_argument("--limits", action="append",
                        help="a file of [[spec]] rows; default the locked limits and the project's own rows")
    parser.add_argument("--run", required=True, help="the run that made values_csv, as named in the README")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()
    files = arguments.limits or ["signoff/newsa.limits.toml", "signoff/newsa.toml"]
    text = table(arguments.values_csv, files, arguments.run, drawn_benches("signoff/newsa.toml"))
    readme = Path(arguments.readme)
    content = readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise SystemExit(f"{readme} has no results markers")
    readme.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", content))


if __name__ == "__main__":
    main()
