# Datasheet tables from a signoff run

import argparse
import csv
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = "tt_1v80_27"
COLUMNS = ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Netlist", "Status"]


class TableError(Exception):
    pass


def read_specs(config):
    # list the rows in file order with the heading comment above each
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    specs = []
    if "include" in data:
        specs += read_specs(ROOT / data["include"])
    headings, heading, previous = [], "", ""
    for line in config.read_text().splitlines():
        stripped = line.strip()
        if stripped == "[[spec]]":
            if previous.startswith("# "):
                heading = previous[2:]
            headings.append(heading)
        if stripped.startswith("#"):
            if not previous.startswith("#"):
                block_start = stripped
            previous = block_start
        else:
            previous = stripped
    rows = data.get("spec", [])
    if len(rows) != len(headings):
        raise TableError(f"{config}: {len(rows)} [[spec]] tables but {len(headings)} [[spec]] lines")
    for spec, heading in zip(rows, headings):
        specs.append(dict(spec, group=heading[:1].upper() + heading[1:] if heading else "Other rows"))
    return specs


def split_row(line):
    # split a markdown table line on pipes that are not escaped
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        raise TableError(f"not a table line: {line[:60]}")
    return [cell.strip() for cell in cells[1:-1]]


def read_status(path):
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise TableError(f"no sign-off table: {error}") from None
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = split_row(lines[0])
    for name in ("Row", "Status"):
        if name not in header:
            raise TableError(f"{path} has no {name} column")
    rows = []
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(header):
            raise TableError(f"{path}: {len(cells)} cells in a row of {len(header)} columns: {line[:60]}")
        row = dict(zip(header, cells))
        rows.append((row["Row"].replace("\\|", "|"), row["Status"]))
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise TableError(f"{path} lacks the columns {', '.join(sorted(missing))}")
            rows = list(reader)
    except OSError as error:
        raise TableError(f"no value table: {error}") from None
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {row['value']}") from None
        values.setdefault(row["row"], []).append((row["where"], value, row["value"], row["unit"], row["netlist"]))
    return values


def match_rows(specs, status_rows):
    # pair each sign-off row with the next spec of the same text, since two rows can share one
    matched, start = [], 0
    for about, status in status_rows:
        for index in range(start, len(specs)):
            if specs[index].get("about", specs[index]["name"]) == about:
                matched.append((specs[index], status))
                start = index + 1
                break
        else:
            raise TableError(f"the sign-off table's row '{about[:60]}' matches no spec in order")
    return matched


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "none"


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def summary(entries):
    # pick the extremes over corners and seeds, and the typical corner's value or median
    if not entries:
        return "", "", ""
    numbers = [entry[1] for entry in entries]
    typical = [entry[1] for entry in entries if corner_of(entry[0]) == TYPICAL]
    middle = f"{statistics.median(typical):.5g}" if typical else ""
    return f"{min(numbers):.5g}", middle, f"{max(numbers):.5g}"


def extracted_blocks(run, spec):
    # name the blocks that the row's bench simulated as extracted layout, from its cells.spice files
    bench = spec.get("figure", "").split(".")[0]
    blocks = set()
    for path in (run / "spec" / bench).glob("*/cells.spice"):
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\* (\w+), extracted.*", line.strip())
            if match:
                blocks.add(match.group(1))
    return sorted(blocks)


def git(folder, *arguments):
    try:
        return subprocess.run(["git", "-C", str(folder), *arguments],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None


def tables(run, config):
    run = Path(run)
    specs = read_specs(config)
    matched = match_rows(specs, read_status(run / "spec" / "table.md"))
    values = read_values(run / "spec" / "values.csv")
    known = {spec["name"] for spec, _ in matched}
    unknown = sorted(set(values) - known)
    if unknown:
        raise TableError(f"values.csv has rows that the sign-off table lacks: {', '.join(unknown)}")

    # name the generator and the run
    folder = run.resolve()
    commit = git(folder, "rev-parse", "--short", "HEAD")
    top = git(folder, "rev-parse", "--show-toplevel")
    shown = folder.relative_to(top) if top else folder
    lines = [f"Generated by doc/plots/datasheet_table.py from the sign-off run {shown}"
             + (f" (checkout at commit {commit})" if commit else "") + ". Do not edit."]

    # write one table per group
    group = None
    for spec, status in matched:
        if spec["group"] != group:
            group = spec["group"]
            lines += ["", f"## {group}", "", "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
        entries = values.get(spec["name"], [])
        low, typical, high = summary(entries)
        units = sorted({entry[3] for entry in entries}) or [spec.get("unit", "")]
        netlists = sorted({entry[4] for entry in entries})
        if netlists:
            netlists += [f"{block} extracted" for block in extracted_blocks(run, spec)]
            # The model's figures come from the model, whose parameters come from these block runs.
            if spec.get("figure", "").startswith("model_fft."):
                netlists = ["model on block runs of the " + " and ".join(netlists)]
            elif spec.get("figure") == "adc.model_code_diff_lsb":
                netlists = ["model against the " + " and ".join(netlists)]
        cells = [spec["name"], limit_text(spec), low, typical, high, ", ".join(units), ", ".join(netlists), status]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet tables of a signoff run.")
    parser.add_argument("run", help="signoff run folder (holding spec/values.csv and spec/table.md)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "hydrotrim.toml"),
                        help="configuration that lists the rows (it includes the limits)")
    parser.add_argument("--output", help="markdown file to write (default: standard output)")
    arguments = parser.parse_args()
    try:
        text = tables(arguments.run, arguments.config)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"wrote {arguments.output}")
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
