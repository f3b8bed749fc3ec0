# THD record table tests

import subprocess
import sys
from pathlib import Path

import pytest

from measure import records

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = {2: -105.2, 3: -77.5, 4: -134.2, 5: -84.1, 6: -126.3, 7: -92.3}
MODEL = {2: -120.0, 3: -76.9, 4: -140.0, 5: -85.0, 6: -130.0, 7: -95.0}


def make_run(folder, corner, circuit=-76.6, model=-75.9, circuit_harmonics=CIRCUIT, model_harmonics=MODEL):
    """A run folder as signoff sim leaves it for the thd and model benches at one corner."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     f"thd,{corner},{circuit},dBc,schematic\n"
                                     f"model_thd,{corner},{model},dBc,schematic\n")
    for bench, log, harmonics, total in (("thd", "post.log", circuit_harmonics, circuit),
                                         ("model", "command.log", model_harmonics, model)):
        (spec / bench / corner).mkdir(parents=True)
        lines = [f"{bench}: 64 samples"] + [f"hd{order}_dbc = {level}" for order, level in harmonics.items()]
        (spec / bench / corner / log).write_text("\n".join(lines + [f"thd_dbc = {total}", ""]))
    return folder


def run_main(*folders):
    result = subprocess.run([sys.executable, "-m", "measure.records", *map(str, folders)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


# known answers

def test_table_of_two_corners(tmp_path):
    print("records: ss_cold within 2 dB, tt with the transistors below -90 dBc")
    runs = records.collect([make_run(tmp_path / "a", "ss_cold"),
                            make_run(tmp_path / "b", "tt", circuit=-95.4, model=-101.0)])
    assert runs[0]["circuit"]["harmonics"] == CIRCUIT
    assert runs[0]["model"]["harmonics"] == MODEL
    lines = records.tables(runs)
    assert lines[2] == "| ss_cold | -76.6 dBc | -75.9 dBc | +0.7 dB | within 2 dB |"
    assert lines[3] == "| tt | -95.4 dBc | -101.0 dBc | -5.6 dB | transistors at or below -90 dBc |"
    assert "| ss_cold | transistors | -105.2 | -77.5 | -134.2 | -84.1 | -126.3 | -92.3 |" in lines
    assert "| tt | model | -120.0 | -76.9 | -140.0 | -85.0 | -130.0 | -95.0 |" in lines


@pytest.mark.parametrize("model, words, gap", [(-73.0, "gap of +2.5 dB", True), (-78.0, "gap of -2.5 dB", True),
                                                (-73.6, "within 2 dB", False), (-77.4, "within 2 dB", False)])
def test_agreement_on_either_side(model, words, gap):
    assert records.agreement(-75.5, model) == (words, gap)


def test_main_prints_the_table_then_fails_on_a_gap(tmp_path):
    good = make_run(tmp_path / "good", "tt", circuit=-84.0, model=-83.0)
    bad = make_run(tmp_path / "bad", "ff_hot", circuit=-72.0, model=-80.0)
    result = run_main(good)
    assert result.returncode == 0
    assert "| tt | -84.0 dBc | -83.0 dBc | +1.0 dB | within 2 dB |" in result.stdout
    result = run_main(good, bad)
    assert result.returncode != 0
    assert "| ff_hot | -72.0 dBc | -80.0 dBc | -8.0 dB | gap of -8.0 dB |" in result.stdout
    assert "at ff_hot" in result.stderr


def test_benches_of_one_corner_from_two_runs(tmp_path):
    whole = make_run(tmp_path / "whole", "ff_hot", circuit=-80.1, model=-79.0)
    values = whole / "spec" / "values.csv"
    text = values.read_text().splitlines()
    values.write_text("\n".join(line for line in text if "model_thd" not in line) + "\n")
    model = make_run(tmp_path / "model", "ff_hot", circuit=-80.1, model=-79.0)
    values = model / "spec" / "values.csv"
    values.write_text("\n".join(line for line in text if not line.startswith("thd,")) + "\n")
    runs = records.collect([whole, model])
    assert len(runs) == 1
    assert (runs[0]["circuit"]["thd"], runs[0]["model"]["thd"]) == (-80.1, -79.0)
    with pytest.raises(records.RecordsError, match="a second thd row at ff_hot"):
        records.collect([whole, whole])


# missing or garbled runs

def test_missing_values_fail(tmp_path):
    with pytest.raises(records.RecordsError, match="no such file"):
        records.collect([tmp_path])
    assert run_main(tmp_path).returncode != 0


def test_missing_model_row_fails(tmp_path):
    folder = make_run(tmp_path, "tt")
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "model_thd" not in line) + "\n")
    with pytest.raises(records.RecordsError, match="no model_thd row"):
        records.collect([folder])


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "tt")
    (folder / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(records.RecordsError, match="command.log: no such file"):
        records.collect([folder])
    assert run_main(folder).returncode != 0


@pytest.mark.parametrize("value", ["x", "nan"])
def test_garbled_value_fails(tmp_path, value):
    folder = make_run(tmp_path, "tt", circuit=value)
    with pytest.raises(records.RecordsError, match="thd reads"):
        records.collect([folder])


def test_garbled_harmonic_fails(tmp_path):
    folder = make_run(tmp_path, "tt", circuit_harmonics={**CIRCUIT, 5: "-8q.1"})
    with pytest.raises(records.RecordsError, match="hd5_dbc reads"):
        records.collect([folder])


def test_missing_harmonic_fails(tmp_path):
    folder = make_run(tmp_path, "tt", model_harmonics={order: MODEL[order] for order in range(2, 7)})
    with pytest.raises(records.RecordsError, match="holds no hd7_dbc"):
        records.collect([folder])


def test_rows_of_two_corners_fail(tmp_path):
    folder = make_run(tmp_path, "tt")
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("model_thd,tt", "model_thd,ss_cold"))
    with pytest.raises(records.RecordsError, match="one corner expected"):
        records.collect([folder])
