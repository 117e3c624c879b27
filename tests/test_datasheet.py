# =============================================================================
# tests/test_datasheet.py
# Datasheet figures from recorded signoff runs
# =============================================================================

import hashlib
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from cavrange import datasheet

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "datasheet" / "cavrange"
CONFIGS = {"cavrange": datasheet.ROOT / "signoff" / "cavrange.toml"}


def copy_run(tmp_path, name="cavrange", extracted=True):
    folder = tmp_path / name
    shutil.copytree(CASE, folder)
    (folder / "netlists").mkdir()
    (folder / "netlists" / ("stage1.spice" if extracted else "stage1.schematic.spice")).write_text("* stage1\n")
    return folder


def figures_of(*folders):
    records = [datasheet.read_record(folder, CONFIGS) for folder in folders]
    for index, record in enumerate(records, start=1):
        record.label = f"R{index}"
    rows = datasheet.load_rows(CONFIGS["cavrange"])
    return datasheet.collect(records, rows), records, rows


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

def test_recorded_figures_land_in_their_rows(tmp_path):
    figures, _, _ = figures_of(copy_run(tmp_path))

    gain = figures["gain_e5"]
    assert (gain.worst, gain.where, gain.status) == (0.61, "ff_hot sample 2", "met")
    assert gain.source == "extracted stage 1"
    assert gain.missing == ["ff_hot sample 1 (R1)"]

    stability = figures["stability_dm"]
    assert (stability.worst, stability.where, stability.status) == (58.5, "ss_cold", "missed")
    assert stability.source == "extracted stage 1, schematic stages 2 and 3"

    assert (figures["power"].worst, figures["power"].where) == (0.981528, "tt")
    assert (figures["function_unresolved"].worst, figures["function_unresolved"].where) == (0.0, "tt")
    assert figures["model_agreement"].source == "model"


def test_missing_figures_print_as_not_recorded(tmp_path):
    figures, _, _ = figures_of(copy_run(tmp_path))
    lines = {line[0]: line for line in datasheet.result_lines(figures, pending=["ramp_peak"])}
    assert lines["ramp_peak"][2] == "not recorded"
    assert lines["ramp_peak"][-1] == "not run, pending"
    assert lines["noise"][2] == "not recorded"
    assert lines["gain_e5"][2] == "0.61"
    assert lines["gain_e5"][4] == "ff_hot sample 2, no figure at 1 more"
    assert lines["gain_e5"][6] == "5"
    assert lines["noise"][6] == "0"


def test_schematic_run_is_labelled_schematic(tmp_path):
    figures, _, _ = figures_of(copy_run(tmp_path, extracted=False))
    assert figures["gain_e5"].source == "schematic"


def test_gain_table_by_corner(tmp_path):
    _, records, rows = figures_of(copy_run(tmp_path))
    table, values = datasheet.gain_section(records, rows)
    assert values["gain_e5"] == {"ff_hot": (0.61, 1), "tt": (0.35, 0)}
    assert values["gain_e0"] == {}
    assert table[1].split() == ["gain", "tt", "ff_hot"]
    row_32 = next(line for line in table if line.startswith("32 "))
    assert row_32.split() == ["32", "0.35", "0.61,", "1", "without"]
    row_1 = next(line for line in table if line.startswith("1 "))
    assert row_1.split() == ["1", "not", "run", "not", "run"]


def test_model_figures_come_from_the_bench_log(tmp_path):
    _, records, _ = figures_of(copy_run(tmp_path))
    lines, found = datasheet.figure_lines(records, "model", datasheet.MODEL_FIGURES)
    assert found["gain32_error_pct"][:2] == (0.51, "tt")
    assert found["dynamic_range_db"][:2] == (67.2, "tt")
    assert all(line[-1] == "model [R1]" for line in lines)
    assert datasheet.figure_lines(records, "flow", datasheet.FLOW_FIGURES) == ([], {})


def test_model_figures_of_every_corner(tmp_path):
    folder = copy_run(tmp_path)
    model = folder / "spec" / "model"
    shutil.copytree(model / "tt", model / "ss_hot")
    log = model / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace("= 0.51", "= 0.73"))
    _, records, _ = figures_of(folder)
    lines = datasheet.corner_figure_lines(records, "model", datasheet.MODEL_FIGURES)
    errors = [(line[4], line[2]) for line in lines if line[0] == "model.gain32_error_pct"]
    assert errors == [("tt", "0.51"), ("ss_hot", "0.73")]
    assert datasheet.corner_figure_lines(records, "flow", datasheet.FLOW_FIGURES) == []


# -----------------------------------------------------------------------------
# Worst of unequal values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    rows = datasheet.load_rows(CONFIGS["cavrange"])
    values = [("tt", 0.2), ("ss_hot", 0.7), ("ff_hot", None)][::order]
    assert datasheet.worst_of(rows["gain_e1"], values) == ("ss_hot", 0.7)
    margins = [("tt", 70.0), ("ff_hot", 61.0)][::order]
    assert datasheet.worst_of(rows["stability_dm"], margins) == ("ff_hot", 61.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_runs_in_both_orders(tmp_path, order):
    first = copy_run(tmp_path / "a")
    second = copy_run(tmp_path / "b")
    values = second / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ff_hot sample 2,0.61", "ff_hot sample 2,0.72")
                      .replace("ss_cold,58.5", "ss_cold,61.0"))
    figures, records, _ = figures_of(*[first, second][::order])
    worse = next(record for record in records if record.folder == second)
    assert (figures["gain_e5"].worst, figures["gain_e5"].record) == (0.72, worse)
    assert figures["stability_dm"].worst == 58.5


@pytest.mark.parametrize("order", [1, -1])
def test_run_of_a_newer_commit_replaces_an_older_one(tmp_path, monkeypatch, order):
    first = copy_run(tmp_path / "a")
    second = copy_run(tmp_path / "b")
    values = first / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ff_hot sample 2,0.61", "ff_hot sample 2,0.72"))
    records = [datasheet.read_record(folder, CONFIGS) for folder in (first, second)]
    monkeypatch.setattr(datasheet, "commit_time", lambda record: 1 if record is records[0] else 2)
    figures = datasheet.collect(records[::order], datasheet.load_rows(CONFIGS["cavrange"]))
    assert (figures["gain_e5"].worst, figures["gain_e5"].record) == (0.61, records[1])


def test_commit_time_of_the_head_commit():
    head = subprocess.run(["git", "log", "-1", "--format=%h %ct"], cwd=datasheet.ROOT, capture_output=True,
                          text=True, check=True).stdout.split()
    record = datasheet.Record(Path("."), "cavrange", [], {}, {}, None, f"commit {head[0]}, the last before the run")
    assert datasheet.commit_time(record) == int(head[1])
    record.commit = "uncommitted files"
    assert datasheet.commit_time(record) == 0


# -----------------------------------------------------------------------------
# Missing and garbled records
# -----------------------------------------------------------------------------

def test_missing_folder_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.read_record(tmp_path / "cavrange", CONFIGS)


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_run(tmp_path)
    (folder / "spec" / name).unlink()
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.read_record(folder, CONFIGS)


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "power,tt,0.981528", "power,tt,0.98x"),
    ("values.csv", "row,where,value", "row;where;value"),
    ("values.csv", "power,tt,0.981528,mW,schematic", "power,tt"),
    ("values.csv", "power,tt", "powr,tt"),
    ("table.md", "| at most 1.6 | 0.98153 | mW |", "| at most 1.6 | 0.98153 |"),
    ("table.md", "segment gain 32", "segment gain 64"),
    ("table.md", "| Row |", "| Name |"),
])
def test_garbled_record_fails(tmp_path, name, old, new):
    folder = copy_run(tmp_path)
    path = folder / "spec" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(datasheet.RecordError):
        datasheet.read_record(folder, CONFIGS)


def test_whole_circuit_figure_without_netlist_fails(tmp_path):
    folder = tmp_path / "cavrange"
    shutil.copytree(CASE, folder)
    with pytest.raises(datasheet.RecordError, match="stage 1 netlist"):
        figures_of(folder)


def test_run_of_unknown_configuration_fails(tmp_path):
    folder = copy_run(tmp_path, name="nokit")
    with pytest.raises(datasheet.RecordError, match="no configuration"):
        datasheet.read_record(folder, CONFIGS)


# -----------------------------------------------------------------------------
# README block and pending list
# -----------------------------------------------------------------------------

def test_readme_block_and_pending_rows(tmp_path):
    figures, records, _ = figures_of(copy_run(tmp_path))
    pending = tmp_path / "pending"
    pending.write_text("# open items\ncavrange:spec:gain_e5   no slope\nmontecarlo   outside CI\n")
    rows, others = datasheet.read_pending(pending)
    assert (rows, others) == (["gain_e5"], ["montecarlo"])
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{datasheet.README_BEGIN}\nstale words\n{datasheet.README_END}\n\n## 2. Next\n")
    datasheet.write_readme(readme, records, figures, rows, others)
    text = readme.read_text()
    assert "stale words" not in text and text.endswith("## 2. Next\n")
    gain = next(line for line in text.splitlines() if line.startswith("| gain_e5 |"))
    assert "0.61 %" in gain and "ff_hot sample 2 [R1]" in gain and gain.endswith("met, pending |")
    power = next(line for line in text.splitlines() if line.startswith("| power |"))
    assert "pending" not in power
    noise = next(line for line in text.splitlines() if line.startswith("| noise |"))
    assert [cell.strip() for cell in noise.split("|")][3:7] == ["not recorded", "", "", "0"]


def test_readme_without_markers_fails(tmp_path):
    figures, records, _ = figures_of(copy_run(tmp_path))
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    with pytest.raises(datasheet.RecordError, match="markers"):
        datasheet.write_readme(readme, records, figures, [], [])


def test_garbled_pending_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.read_pending(tmp_path / "pending")


# -----------------------------------------------------------------------------
# Commit of a run
# -----------------------------------------------------------------------------

def test_commit_is_found_from_input_hashes():
    path = "spice/ota1.spice"
    committed = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=datasheet.ROOT, capture_output=True, check=True).stdout
    inputs = {path: hashlib.sha256(committed).hexdigest()}
    inputs["build/layout/stage1.gds"] = "0" * 64
    now = int(time.time())
    assert datasheet.commit_of_inputs(inputs, now) == "commit " + datasheet.git("rev-parse", "--short", "HEAD")
    inputs[path] = hashlib.sha256(committed + b"* changed\n").hexdigest()
    assert datasheet.commit_of_inputs(inputs, now).startswith("uncommitted files on commit ")


# -----------------------------------------------------------------------------
# Simulation cost
# -----------------------------------------------------------------------------

def bench_run(folder, stop, counters):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* deck\n.tran 1n {stop} 0 10n\n.end\n")
    (folder / "run.log").write_text("".join(f"Transient {name} = {value}\n" for name, value in counters.items()))


def test_cost_counts_cycles_and_cost_a_cycle(tmp_path):
    folder = copy_run(tmp_path)
    spec = folder / "spec"
    bench_run(spec / "gain" / "tt_sample_1", "9u", {"timepoints": 18000, "iterations": 72000, "analysis time": 900.0})
    bench_run(spec / "gain" / "tt_sample_2", "9u", {"timepoints": 36000, "iterations": 144000, "analysis time": 1800.0})
    bench_run(spec / "power" / "tt", "3u", {})
    _, records, _ = figures_of(folder)
    lines, total = datasheet.cost_lines(records[0])
    table = {line[0]: line for line in lines}
    assert table["gain"][:4] == ["gain", "2", "36", "72"]
    assert [float(value) for value in table["gain"][4:]] == pytest.approx([750, 3000, 37.5])
    assert table["power"][1:4] == ["1", "12", "12"]
    assert table["power"][4:] == ["not recorded"] * 3
    assert total == pytest.approx(84)
    assert "model" not in table


def test_transfer_curve_is_drawn_from_a_record(tmp_path):
    from synthetic import write_record
    from cavrange import stimulus
    record = write_record(tmp_path / "function.txt", [stimulus.FUNCTION_LEVELS[0]] * 2 + stimulus.FUNCTION_LEVELS)
    datasheet.plot_transfer(record, tmp_path / "transfer.png", "function bench")
    assert (tmp_path / "transfer.png").stat().st_size > 1000


def test_transfer_curve_of_a_garbled_record_fails(tmp_path):
    from cavrange import records
    (tmp_path / "function.txt").write_text("time v(vinp)\n0 x\n")
    with pytest.raises(records.RecordError):
        datasheet.plot_transfer(tmp_path / "function.txt", tmp_path / "transfer.png", "function bench")


def test_startup_row_names_its_supply_ramp():
    assert datasheet.row_label("startup") == "startup, all supplies ramped together in 1 us"
    assert datasheet.row_label("power") == "power"
    assert datasheet.startup_condition(CASES / "startup_slow_ramp.sp") == "all supplies ramped together in 2 us"


def test_startup_deck_without_a_ramp_from_zero_fails():
    with pytest.raises(datasheet.RecordError, match="no supply ramp from zero"):
        datasheet.startup_condition(CASES / "startup_no_ramp.sp")
