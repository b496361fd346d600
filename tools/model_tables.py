"""Copy each corner's freshly fitted model table, with its detector curve, from a make model run
into wesmul/tables."""

import glob
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from wesmul import model  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: model_tables.py RUN_FOLDER TABLE_FOLDER 'COMMAND THAT MADE THE RUNS'", file=sys.stderr)
        return 2
    out, tables, bench = argv
    missing = []
    fresh = {}
    for corner in model.CORNERS:
        # the run at the corner's own point, named with the fin that make model pins
        runs = [path for path in glob.glob(os.path.join(out, "spec", "model", corner + "*"))
                if os.path.basename(path) in (corner, f"{corner}_fin_25000000000.0")]
        if len(runs) != 1:
            missing.append(f"{corner}: {len(runs)} run folders")
            continue
        (run,) = runs
        path = os.path.join(run, f"table_{corner}.json")
        try:
            with open(path, encoding="ascii") as handle:
                table = json.load(handle)
            model.check_table(table, corner)
        except (OSError, ValueError) as error:
            missing.append(f"{corner}: {error}")
            continue
        if "detector" not in table:
            missing.append(f"{corner}: the run fitted no detector curve")
            continue
        table.pop("source", None)
        table["generated"] = {
            "note": "generated file, do not edit",
            "command": "make model",
            "bench": bench,
            "generator": "tools/model_tables.py",
            "run": run,
        }
        fresh[corner] = table
    if missing:
        print("model_tables: no fresh table for " + "; ".join(missing), file=sys.stderr)
        return 1

    os.makedirs(tables, exist_ok=True)
    for corner, table in fresh.items():
        with open(os.path.join(tables, f"{corner}.json"), "w", encoding="ascii") as handle:
            json.dump(table, handle, indent=1)
            handle.write("\n")
        print(f"{os.path.join(tables, corner)}.json from {table['generated']['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
