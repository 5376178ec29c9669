import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from crossings import limit  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# where each row's figure comes from, for each configuration that the table reads
WHOLE = "stage of extracted blocks, wires from the stage's extraction"
OPENED = "core schematic with its extraction's capacitance, other blocks extracted, stage wires"
MODEL = "model, parameters from block benches on extracted blocks"
TWO_STAGES = "S/H of extracted blocks with stage wires; second stage schematic with extracted input switches, clock buffers and bias"
SECOND = "second stage schematic with extracted input switches, clock buffers and bias"
SECOND_OPENED = "second stage opened, schematic with extracted input switches, clock buffers and bias"
THRESHOLD = "threshold schematic, clock buffers and bias extracted"
SOURCES = {
    "tayres": {
        "function_typ": WHOLE, "function": WHOLE, "settle": WHOLE, "settle_mismatch": WHOLE,
        "swing": WHOLE, "power": WHOLE, "startup": WHOLE, "settle_10msps": WHOLE,
        "hold_pm": OPENED, "sample_pm": OPENED, "cmfb_pm": OPENED, "noise": OPENED,
        "offset": "comparator and clock buffers extracted", "sndr": MODEL,
        "agreement": "model against the stage of extracted blocks", "sndr_static": MODEL,
    },
    "stage": {
        "function": "stage extracted whole, flat, with its load copy",
        "coupling_sumn": "extracted stage", "coupling_sump": "extracted stage", "coupling_clocks": "extracted stage",
    },
    "core": {
        "coupling_sumn": "extracted core", "coupling_sump": "extracted core", "coupling_clocks": "extracted core",
    },
    "bootstrap": {"boot_ron": "extracted bootstrap"},
    "refsw": {"refsw_ron": "extracted refsw"},
    "comparator": {"decision_corners": "extracted comparator and clock buffers"},
    "clkbuf": {"clock_lead_rise": "extracted clock buffers"},
    "bias": {"bias_startup": "extracted bias generator"},
    "mdac": {
        "pipeline_function_typ": TWO_STAGES, "pipeline_function": TWO_STAGES,
        "pipeline_codes": TWO_STAGES + "; correction RTL in Icarus through d_cosim",
        "mdac_mismatch": SECOND, "mdac_swing": SECOND, "mdac_startup": SECOND,
        "mdac_hold_pm": SECOND_OPENED, "mdac_cmfb_pm": SECOND_OPENED, "mdac_sample_pm": SECOND_OPENED,
        "threshold_error_hi": THRESHOLD, "threshold_error_lo": THRESHOLD,
        "threshold_systematic_hi": THRESHOLD, "threshold_systematic_lo": THRESHOLD,
        "dacsw_ron_refhi": "dacsw schematic", "dacsw_ron_reflo": "dacsw schematic",
        "dacsw_ron_vcm": "dacsw schematic", "dacsw_overlap": "dacsw schematic", "dacsw_select": "dacsw schematic",
        "correction": "correction RTL in Icarus", "correction_reset": "correction RTL in Icarus",
    },
}


class ResultsError(RuntimeError):
    pass


def rows(config):
    # the rows of a configuration and of the files that it includes, in order
    text = tomllib.loads((ROOT / config).read_text())
    found = []
    for include in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        found += rows(include)
    return found + text.get("spec", [])


def read_run(folder):
    report = folder / "report.json"
    values = folder / "spec" / "values.csv"
    for path in (report, values):
        if not path.is_file():
            raise ResultsError(f"{path} is missing: run signoff run first")
    figures = json.loads(report.read_text()).get("figures", {})
    by_corner = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            where = " ".join(record["where"].split())
            by_corner.setdefault(record["row"], {})[where] = float(record["value"])
    return figures, by_corner


def number(value):
    return f"{value:.4g}"


def table(configs):
    lines = []
    for config, folder in configs:
        figures, by_corner = read_run(folder)
        name = Path(config).stem
        sources = SOURCES[name]
        for row in rows(config):
            if row["name"] not in sources:
                continue
            values = by_corner.get(row["name"], {})
            judged = figures.get(f"spec.{row['name']}")
            cells = [number(values[corner]) if corner in values else "" for corner in CORNERS]
            other = [f"{where}: {number(value)}" for where, value in values.items()
                     if where not in CORNERS and " sample " not in f" {where} "]
            judged_text = number(judged) if judged is not None else "not measured"
            stretch = " (stretch)" if row.get("stretch") else ""
            lines.append([row["name"] + stretch, name, limit(row), *cells, judged_text, "; ".join(other),
                          sources[row["name"]]])
    header = ["Row", "Run", "Limit", *CORNERS, "Judged", "Other conditions", "Source"]
    widths = [max(len(str(line[k])) for line in lines + [header]) for k in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += [" ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out) + "\n"


def main(arguments):
    build = Path(arguments[0]) if arguments else ROOT / "build" / "signoff"
    configs = [(f"signoff/{name}.toml", build / name) for name in SOURCES]
    try:
        text = table(configs)
    except (ResultsError, OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "results.rst").write_text(
        ".. generated by doc/results.py from report.json and spec/values.csv of signoff run on each\n"
        ".. configuration that the table names (the Run column)\n\n"
        + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
