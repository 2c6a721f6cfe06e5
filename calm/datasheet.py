"""The specification table of a block's datasheet, from the values of a signoff run.

Usage: python -m calm.datasheet CONFIG VALUES.csv DOC.md"""

import csv
import io
import sys
import tomllib
from pathlib import Path

START = "<!-- table written by calm/datasheet.py from a signoff run; do not edit -->"
END = "<!-- end of table -->"
CORNERS = ("tt", "ss_hot", "ff_cold")


class DatasheetError(RuntimeError):
    pass


def table(config: dict, text: str) -> str:
    """Rows of the configuration with a corner row's values by corner and its _mc twin's worst sample."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise DatasheetError("no row, where and value columns")
    found = {}
    for row in rows:
        found.setdefault(row["row"], {})[row["where"]] = (float(row["value"]), row.get("unit", ""))
    specs = {row["name"]: row for row in config.get("include_spec", []) + config.get("spec", [])}
    corners = tuple(config.get("include_corner", [])) or CORNERS
    lines = ["| row | limit | " + " | ".join(corners) + " | worst of the samples | worst | margin |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|"]
    for name, row in specs.items():
        if name.endswith("_mc") or name not in found:
            continue
        values = found[name]
        unit = next(iter(values.values()))[1]
        side = "min" if "min" in row else "max"
        limit = f"{'at least' if side == 'min' else 'at most'} {row[side]:g} {unit}".strip()
        cells = [f"{values[corner][0]:.4g}" if corner in values else "" for corner in corners]
        samples = [value for value, _ in found.get(name + "_mc", {}).values()]
        worst = (min if side == "min" else max)(samples) if samples else None
        pick = min if side == "min" else max
        overall = pick([value for value, _ in values.values()] + samples)
        margin = overall - row[side] if side == "min" else row[side] - overall
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {'' if worst is None else f'{worst:.4g}'} "
                     f"| {overall:.4g} | {margin:.3g} {unit}".rstrip() + " |")
    return "\n".join(lines)


def config_with_limits(path: Path) -> dict:
    config = tomllib.loads(path.read_text())
    included = tomllib.loads((Path(path).parent.parent / config["include"]).read_text()) if "include" in config else {}
    config["include_spec"] = included.get("spec", [])
    config["include_corner"] = [corner["name"] for corner in included.get("corner", [])]
    return config


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.splitlines()[-1])
        return 2
    config, values, doc = (Path(item) for item in argv)
    try:
        text = doc.read_text()
        if START not in text or END not in text:
            raise DatasheetError(f"{doc} has no place for the table")
        body = table(config_with_limits(config), values.read_text())
    except (OSError, ValueError, KeyError, DatasheetError) as error:
        print(f"datasheet: {error}")
        return 1
    head, rest = text.split(START, 1)
    doc.write_text(head + START + "\n" + body + "\n" + END + rest.split(END, 1)[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
