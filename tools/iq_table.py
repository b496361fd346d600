"""Prints the quiescent-current table of `make iq-sweep` from its logs."""

import glob
import os
import sys

COLUMNS = ["cell_driver", "cell_amp1", "cell_amp2", "mirror_driver", "mirror_amp1", "mirror_amp2"]


def main(build):
    logs = sorted(glob.glob(os.path.join(build, "spec", "iq_sweep", "*", "run.log")))
    if not logs:
        raise SystemExit(f"no iq_sweep logs under {build}")
    for log in logs:
        table, temperature = {}, None
        with open(log) as handle:
            for line in handle:
                name, equals, value = line.partition(" = ")
                name = name.strip()
                if not equals:
                    continue
                if name == "temp_c":
                    temperature = float(value)
                    table[temperature] = {}
                elif name.startswith("iq_") and name.endswith("_ma") and temperature is not None:
                    table[temperature][name[3:-3]] = float(value)
        if not table or any(set(row) != set(COLUMNS) for row in table.values()):
            raise SystemExit(f"{log}: incomplete sweep")
        print(f"quiescent current in mA, {os.path.basename(os.path.dirname(log))}, compensated cell and usual mirror")
        print("temp_c " + " ".join(f"{name:>13}" for name in COLUMNS))
        for temperature in sorted(table):
            print(f"{temperature:6.0f} " + " ".join(f"{table[temperature][name]:13.3f}" for name in COLUMNS))


if __name__ == "__main__":
    main(sys.argv[1])
