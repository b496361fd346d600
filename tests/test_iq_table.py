import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "tools"))

import iq_table  # noqa: E402


def write_run(build, corner, vdd, currents, temperatures=iq_table.TEMPERATURES, printed_vdd=None):
    folder = build / "spec" / "iq_sweep" / f"{corner}_vdd_{vdd:g}"
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for temperature in temperatures:
        lines.append(f"temp_c = {temperature:g}")
        lines.append(f"vdd_v = {vdd if printed_vdd is None else printed_vdd:g}")
        for column in iq_table.COLUMNS:
            value = currents(column, corner, vdd, temperature)
            lines.append(f"iq_{column}      =  {value:e} from=  5.000000e-09 to=  1.000000e-08")
            lines.append(f"iq_{column}_ma = {value:g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def flat(column, corner, vdd, temperature):
    return 10.0


def build_sweep(tmp_path, currents=flat):
    for corner in iq_table.CORNERS:
        for vdd in iq_table.SUPPLIES:
            write_run(tmp_path, corner, vdd, currents)
    return tmp_path


@pytest.mark.parametrize("high, low", [(("ss_cold", 2.3, -40.0), ("ff_cold", 2.7, 125.0)),
                                       (("ff_cold", 2.7, 125.0), ("ss_cold", 2.3, -40.0))])
def test_drift_picks_largest_in_both_orders(tmp_path, high, low):
    def currents(column, corner, vdd, temperature):
        if (corner, vdd, temperature) == high:
            return 11.5
        if (corner, vdd, temperature) == low:
            return 9.0
        return 10.0

    sweep = iq_table.read_sweep(build_sweep(tmp_path, currents))
    worst, where = iq_table.drift(sweep, "cell_driver")
    assert worst == pytest.approx(15.0)
    assert where == high
    assert iq_table.span(sweep, "cell_driver") == (9.0, 11.5)


def test_drift_is_against_tt_at_reference(tmp_path):
    def currents(column, corner, vdd, temperature):
        nominal = 8.0 if column.startswith("mirror") else 10.0
        return nominal * (1.2 if corner == "ff_cold" else 1.0)

    rows = iq_table.comparison(iq_table.read_sweep(build_sweep(tmp_path, currents)))
    for row in rows:
        assert row["cell"]["nominal"] == pytest.approx(10.0)
        assert row["mirror"]["nominal"] == pytest.approx(8.0)
        assert row["cell"]["drift"] == pytest.approx(20.0)
        assert row["mirror"]["where"][0] == "ff_cold"


def test_missing_run_fails(tmp_path):
    for corner in iq_table.CORNERS:
        for vdd in iq_table.SUPPLIES:
            if (corner, vdd) != ("ss_cold", 2.7):
                write_run(tmp_path, corner, vdd, flat)
    with pytest.raises(iq_table.SweepError, match="ss_cold_vdd_2.7"):
        iq_table.read_sweep(tmp_path)


def test_incomplete_run_fails(tmp_path):
    build_sweep(tmp_path)
    log = tmp_path / "spec" / "iq_sweep" / "tt_vdd_2.5" / "run.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(iq_table.SweepError, match="tt_vdd_2.5"):
        iq_table.read_sweep(tmp_path)


def test_wrong_supply_fails(tmp_path):
    write_run(tmp_path, "tt", 2.5, flat, printed_vdd=2.7)
    with pytest.raises(iq_table.SweepError, match="ran at 2.7 V"):
        iq_table.read_sweep(tmp_path, ["tt"], [2.5])


def test_table_script_exits_on_missing_sweep(tmp_path):
    with pytest.raises(SystemExit, match="no such log"):
        iq_table.main([str(tmp_path)])
