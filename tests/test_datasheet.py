# ==============================================================================
# test_datasheet.py  CACE datasheet, its template and its result count
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest
import yaml

from vernal_tick.datasheet import check, document, reading, runs
from vernal_tick.datasheet.__main__ import cace_command, cace_failures
from vernal_tick.datasheet.runs import DatasheetError, Parameter

ROOT      = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "cace" / "wake_osc.yaml"
TEMPLATE  = ROOT / "cace" / "templates" / "tran_tb.sch"
BENCH     = ROOT / "benches" / "tran.sp"
LAYOUT    = ROOT / "build" / "gds" / "wake_osc.gds"
EXTRACTED = ROOT / "build" / "extracted" / "wake_osc.spice"

# the two conditions of the CI run
CI_PARAMETER  = "tran_supply"
CI_CONDITIONS = {"temperature": {"enumerate": [27]}, "vdd": {"enumerate": [1.2, 1.8]}}


def control_blocks(text):
    return re.findall(r"(?ms)^\.control\n(.*?)^\.endc$", text)


def code_block(schematic):
    """The code of the testbench's code_shown element, braces unescaped."""
    text = schematic.read_text()
    code = re.search(r'(?ms)^C \{code_shown\.sym\}[^\n]*value="\n(.*?)^"\}$', text)[1]
    return code.replace("\\{", "{").replace("\\}", "}")


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def test_template_runs_the_bench_control_block_line_for_line():
    bench = control_blocks(BENCH.read_text())
    template = control_blocks(code_block(TEMPLATE))
    assert len(bench) == 1 and len(template) == 2
    assert template[0].splitlines() == bench[0].splitlines()


def test_template_header_differs_only_in_cace_lines():
    bench = BENCH.read_text().split("**** begin user architecture code")[1].split(".control")[0].strip().splitlines()
    template = code_block(TEMPLATE).split(".control")[0].strip().splitlines()
    assert [line for line in bench if not line.startswith(".param vdd=")] == \
        [line for line in template if not re.search(r"CACE\{\w+\}", line)]
    assert ".param vdd=CACE{vdd}" in template


def test_template_sets_no_fixed_supply():
    code = code_block(TEMPLATE)
    assert not re.search(r"(?m)^\.param vdd=[0-9]", code)
    assert re.findall(r"(?m)^\.param vdd=.*$", code) == [".param vdd=CACE{vdd}"]


def test_template_writes_results_and_raw_vectors():
    results = control_blocks(code_block(TEMPLATE))[1]
    assert results.count("CACE{simpath}/CACE{filename}_CACE{N}.data") == 2
    assert "write CACE{simpath}/CACE{filename}_CACE{N}.raw v(out) i(vsupply) v(xdut.ring) v(vdd)" in results


def test_template_is_written_by_bench_script(tmp_path):
    for tool in ("xschem", "bash"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the template cannot be compared with its testbench")
    done = subprocess.run(["bash", str(ROOT / "xschem" / "bench.sh"), str(tmp_path / "benches"),
                           str(tmp_path / "templates")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "templates" / "tran_tb.sch").read_text() == TEMPLATE.read_text(), \
        "cace/templates/tran_tb.sch is stale: run make netlist"


def test_bench_script_refuses_a_testbench_without_its_supply_line(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    schematic = copy / "xschem" / "tran_tb.sch"
    schematic.write_text(schematic.read_text().replace(".param vdd=1.2\n", ""))
    done = subprocess.run(["bash", str(copy / "xschem" / "bench.sh"), str(tmp_path / "benches"),
                           str(tmp_path / "templates")], cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "0 .param vdd lines" in done.stderr


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_datasheet_parameters_and_counts():
    _, parameters = runs.load(DATASHEET)
    counts = {parameter.name: len(parameter.folders) for parameter in parameters}
    assert counts == {"tran_typical": 1, "tran_corners": 20, "power_ff_hot": 1, "freq_mismatch": 30,
                      "freq_mismatch_fs": 30, "freq_mismatch_sf": 30, "tran_supply": 15}


def test_mismatch_points_share_the_seeds_and_carry_no_limit():
    sheet, parameters = runs.load(DATASHEET)
    points = {parameter.name: parameter for parameter in check.mismatch(parameters)}
    assert {name: (parameter.conditions["corner"], parameter.conditions["temperature"], parameter.conditions["vdd"])
            for name, parameter in points.items()} == {"freq_mismatch": (["tt_mm"], ["27"], ["1.2"]),
                                                       "freq_mismatch_fs": (["fs_mm"], ["0"], ["1.0"]),
                                                       "freq_mismatch_sf": (["sf_mm"], ["60"], ["1.8"])}
    assert all(parameter.conditions["seed"] == [str(seed) for seed in range(1, 31)] for parameter in points.values())
    for name, parameter in points.items():
        for result in parameter.spec:
            spec = sheet["parameters"][name]["spec"][result]
            assert [spec[key]["value"] for key in ("minimum", "typical", "maximum")] == ["any"] * 3


def test_datasheet_limits_are_the_specification():
    limits = yaml.safe_load(DATASHEET.read_text())["parameters"]
    spec = {name: entry["spec"] for name, entry in limits.items()}
    assert spec["tran_typical"]["freq_tt"]["minimum"]["value"] == 10
    assert spec["tran_typical"]["freq_tt"]["maximum"]["value"] == 1000
    assert spec["tran_typical"]["power_tt"]["maximum"]["value"] == 1
    assert spec["tran_typical"]["power_tt"]["unit"] == "nW"
    assert spec["tran_corners"]["freq_range"]["minimum"]["value"] == 0.5
    assert spec["tran_corners"]["freq_range"]["maximum"]["value"] == 20000
    assert spec["tran_corners"]["vol"]["maximum"]["value"] == 10
    assert spec["tran_corners"]["voh"]["minimum"]["value"] == 90
    assert spec["tran_corners"]["startup"]["maximum"]["value"] == 3
    assert spec["tran_corners"]["duty"]["minimum"] == {"value": 40, "fail": False}
    assert spec["tran_corners"]["duty"]["maximum"] == {"value": 60, "fail": False}
    assert spec["power_ff_hot"]["power_ff_hot"]["maximum"]["value"] == 50


def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no datasheet"):
        runs.load(tmp_path / "none.yaml")


def test_datasheet_without_a_field_fails(tmp_path):
    sheet = yaml.safe_load(DATASHEET.read_text())
    del sheet["PDK"]
    (tmp_path / "cace").mkdir()
    path = tmp_path / "cace" / "wake_osc.yaml"
    path.write_text(yaml.safe_dump(sheet))
    with pytest.raises(DatasheetError, match="no field PDK"):
        runs.load(path)


def test_stepped_condition_is_refused():
    with pytest.raises(DatasheetError, match="enumerate"):
        runs.condition_values("seed", {"minimum": 1, "maximum": 30, "step": "linear"})


def test_condition_values_in_order():
    assert runs.condition_values("vdd", {"enumerate": [1.0, 1.8]}) == ["1.0", "1.8"]
    assert runs.condition_values("vdd", {"minimum": 1.0, "typical": 1.2, "maximum": 1.8}) == ["1.0", "1.2", "1.8"]
    with pytest.raises(DatasheetError, match="no value"):
        runs.condition_values("vdd", {"display": "VDD"})


def test_cace_exits_zero_on_a_datasheet_without_a_field_and_the_run_fails(tmp_path):
    sheet = yaml.safe_load(DATASHEET.read_text())
    del sheet["PDK"]
    sheet["paths"]["root"] = str(ROOT)
    path = tmp_path / "wake_osc.yaml"
    path.write_text(yaml.safe_dump(sheet))
    with pytest.raises(DatasheetError, match="exited 0 and made 0 run folders"):
        runs.run(path, tmp_path / "runs", tmp_path / "build", 1, ["tran_typical"], cace=cace_command())


def test_missing_cace_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not installed"):
        runs.run(DATASHEET, tmp_path / "runs", tmp_path / "build", 1, cace=str(tmp_path / "no_cace"))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.fixture
def netlists(tmp_path):
    layout = tmp_path / "wake_osc.gds"
    layout.write_bytes(b"layout")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* wake_osc, extracted\n.subckt wake_osc VDD VSS OUT\n.ends wake_osc\n")
    os.utime(layout, (1000, 1000))
    runs.place_netlist(extracted, tmp_path / "netlist", layout)
    return extracted, tmp_path / "netlist", layout


def test_placed_netlist_passes(netlists):
    runs.check_netlist(*netlists)


def test_missing_netlist_fails(netlists):
    extracted, folder, layout = netlists
    (folder / "pex" / "wake_osc.spice").unlink()
    with pytest.raises(DatasheetError, match="its own script"):
        runs.check_netlist(extracted, folder, layout)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(DatasheetError, match="signoff extract"):
        runs.place_netlist(tmp_path / "none.spice", tmp_path / "netlist", tmp_path / "wake_osc.gds")


def test_netlist_other_than_signoff_fails(netlists):
    extracted, folder, layout = netlists
    copy = folder / "layout" / "wake_osc.spice"
    copy.write_text(copy.read_text() + "* changed\n")
    with pytest.raises(DatasheetError, match="differs from signoff"):
        runs.check_netlist(extracted, folder, layout)


def test_netlist_older_than_layout_fails(netlists):
    extracted, folder, layout = netlists
    os.utime(layout, None)
    os.utime(folder / "pex" / "wake_osc.spice", (1000, 1000))
    with pytest.raises(DatasheetError, match="not newer"):
        runs.check_netlist(extracted, folder, layout)


# ------------------------------------------------------------------------------
# Count on synthetic run folders
# ------------------------------------------------------------------------------

VARIABLES = ("freq", "power", "vol")


def synthetic_run(root, netlist, parameter, lines=None):
    """A run folder as CACE leaves it, one result line a run."""
    for number, (relative, conditions) in enumerate(zip(parameter.folders, parameter.condition_sets())):
        where = root / "parameters" / parameter.name / relative
        where.mkdir(parents=True)
        index = 0 if parameter.collate else number
        (where / "conditions.yaml").write_text(yaml.safe_dump({**conditions, "N": index}))
        line = lines[number] if lines else f"{20 + number} 1e-10 1e-9"
        (where / f"tran_tb_{index}.data").write_text(line + "\n")
        (where / f"tran_tb_{index}.raw").write_bytes(b"raw")
        (where / "tran_tb.spice").write_text(f"* deck\n.include {netlist}\n.end\n")
    return root


@pytest.fixture
def plain(tmp_path):
    netlist = tmp_path / "wake_osc.spice"
    netlist.write_text("* netlist\n")
    parameter = Parameter("corners", "tran_tb.sch", VARIABLES, ("freq",),
                          {"corner": ["tt", "ff"], "vdd": ["1.0", "1.8"]}, None)
    return synthetic_run(tmp_path / "run", netlist, parameter), parameter, netlist


def test_count_of_a_whole_run(plain):
    folder, parameter, netlist = plain
    found, silent = runs.count(folder, [parameter], netlist)
    assert len(found) == 4 and silent == []
    assert sorted((result.conditions["corner"], result.conditions["vdd"]) for result in found) == \
        [("ff", "1.0"), ("ff", "1.8"), ("tt", "1.0"), ("tt", "1.8")]
    assert all(list(result.values) == list(VARIABLES) for result in found)


def test_count_of_collated_runs(tmp_path):
    netlist = tmp_path / "wake_osc.spice"
    netlist.write_text("* netlist\n")
    parameter = Parameter("mismatch", "tran_tb.sch", VARIABLES, ("freq",),
                          {"corner": ["tt_mm"], "seed": [str(seed) for seed in range(1, 12)]}, "seed")
    folder = synthetic_run(tmp_path / "run", netlist, parameter)
    assert (folder / "parameters" / "mismatch" / "run_0" / "run_10").is_dir()
    found, silent = runs.count(folder, [parameter], netlist)
    assert len(found) == 11 and silent == []


def test_removed_result_file_fails(plain):
    folder, parameter, netlist = plain
    (folder / "parameters" / "corners" / "run_2" / "tran_tb_2.data").unlink()
    with pytest.raises(DatasheetError, match="no result file"):
        runs.count(folder, [parameter], netlist)


def test_result_line_with_one_value_fewer_fails(plain):
    folder, parameter, netlist = plain
    (folder / "parameters" / "corners" / "run_1" / "tran_tb_1.data").write_text("21 1e-10\n")
    with pytest.raises(DatasheetError, match="2 values, expected 3"):
        runs.count(folder, [parameter], netlist)


@pytest.mark.parametrize("line, message", [("21 1e-10 abc", "no number"), ("21 nan 1e-9", "power reads nan"),
                                           ("21 1e-10 1e-9 4", "4 values"), ("", "0 result lines")])
def test_garbled_result_line_fails(plain, line, message):
    folder, parameter, netlist = plain
    (folder / "parameters" / "corners" / "run_3" / "tran_tb_3.data").write_text(line + "\n")
    with pytest.raises(DatasheetError, match=message):
        runs.count(folder, [parameter], netlist)


def test_missing_run_folder_fails(plain):
    folder, parameter, netlist = plain
    shutil.rmtree(folder / "parameters" / "corners" / "run_0")
    with pytest.raises(DatasheetError, match="no run folder"):
        runs.count(folder, [parameter], netlist)


def test_run_at_a_condition_outside_the_datasheet_fails(plain):
    folder, parameter, netlist = plain
    path = folder / "parameters" / "corners" / "run_1" / "conditions.yaml"
    path.write_text(path.read_text().replace("vdd: '1.0'", "vdd: '1.2'").replace("vdd: '1.8'", "vdd: '1.2'"))
    with pytest.raises(DatasheetError, match="not among the datasheet"):
        runs.count(folder, [parameter], netlist)


def test_run_repeated_at_the_same_conditions_fails(plain):
    folder, parameter, netlist = plain
    first = yaml.safe_load((folder / "parameters" / "corners" / "run_0" / "conditions.yaml").read_text())
    path = folder / "parameters" / "corners" / "run_1" / "conditions.yaml"
    path.write_text(yaml.safe_dump({**first, "N": 1}))
    with pytest.raises(DatasheetError, match="run twice"):
        runs.count(folder, [parameter], netlist)


def test_missing_raw_file_fails(plain):
    folder, parameter, netlist = plain
    (folder / "parameters" / "corners" / "run_0" / "tran_tb_0.raw").unlink()
    with pytest.raises(DatasheetError, match="no raw file"):
        runs.count(folder, [parameter], netlist)


def test_run_on_another_netlist_fails(plain):
    folder, parameter, netlist = plain
    other = netlist.parent / "other.spice"
    other.write_text("* netlist\n* changed\n")
    deck = folder / "parameters" / "corners" / "run_2" / "tran_tb.spice"
    deck.write_text(deck.read_text().replace(str(netlist), str(other)))
    with pytest.raises(DatasheetError, match="differs from signoff"):
        runs.count(folder, [parameter], netlist)


def test_deck_with_two_includes_fails(plain):
    folder, parameter, netlist = plain
    deck = folder / "parameters" / "corners" / "run_2" / "tran_tb.spice"
    deck.write_text(deck.read_text() + f".include {netlist}\n")
    with pytest.raises(DatasheetError, match="includes 2 files"):
        runs.count(folder, [parameter], netlist)


# ------------------------------------------------------------------------------
# Mismatch samples without a frequency
# ------------------------------------------------------------------------------

@pytest.fixture
def collated(tmp_path):
    netlist = tmp_path / "wake_osc.spice"
    netlist.write_text("* netlist\n")
    parameter = mismatch_parameter(11)
    return synthetic_run(tmp_path / "run", netlist, parameter), parameter, netlist


def quiet(folder, relative, remove=(".data", ".raw"), line=runs.NO_FIGURES):
    """A sample as the template leaves it where the bench found too few edges on OUT."""
    where = folder / "parameters" / "freq_mismatch_fs" / relative
    for suffix in remove:
        (where / f"tran_tb_0{suffix}").unlink()
    (where / runs.NGSPICE_OUTPUT).write_text(f"Reference value :  4.64773e-01\n{line}\nNote: Simulation executed\n")
    return where


def test_sample_without_figures_is_counted_with_its_seed(collated):
    folder, parameter, netlist = collated
    where = quiet(folder, "run_0/run_6")
    found, silent = runs.count(folder, [parameter], netlist)
    assert len(found) == 10
    assert silent == [runs.Silent("freq_mismatch_fs", where, {"corner": "fs_mm", "seed": "7", "temperature": "0",
                                                              "vdd": "1.0"})]
    spread = check.spread(parameter, found, silent)
    assert (spread.samples, spread.runs, spread.silent_seeds) == (10, 11, ("7",))
    assert "no frequency at seed 7" in document.spread_line(spread)


@pytest.mark.parametrize("remove, line", [((".data", ".raw"), "ngspice-45 done"), ((".data",), runs.NO_FIGURES),
                                          ((".data", ".raw"), "tran bench: too few edges on OUT")])
def test_sample_without_a_result_file_and_the_bench_line_fails(collated, remove, line):
    folder, parameter, netlist = collated
    quiet(folder, "run_0/run_3", remove, line)
    with pytest.raises(DatasheetError, match="no result file"):
        runs.count(folder, [parameter], netlist)


def test_sample_without_ngspice_output_fails(collated):
    folder, parameter, netlist = collated
    where = quiet(folder, "run_0/run_3")
    (where / runs.NGSPICE_OUTPUT).unlink()
    with pytest.raises(DatasheetError, match="no result file"):
        runs.count(folder, [parameter], netlist)


def test_garbled_sample_fails(collated):
    folder, parameter, netlist = collated
    (folder / "parameters" / "freq_mismatch_fs" / "run_0" / "run_3" / "tran_tb_0.data").write_text("1.29 1e-10\n")
    with pytest.raises(DatasheetError, match="2 values, expected 3"):
        runs.count(folder, [parameter], netlist)


def test_sample_without_figures_on_another_netlist_fails(collated):
    folder, parameter, netlist = collated
    where = quiet(folder, "run_0/run_3")
    other = netlist.parent / "other.spice"
    other.write_text("* other\n")
    (where / "tran_tb.spice").write_text(f"* deck\n.include {other}\n.end\n")
    with pytest.raises(DatasheetError, match="differs from signoff"):
        runs.count(folder, [parameter], netlist)


def test_no_figures_line_outside_a_mismatch_parameter_fails(plain):
    folder, parameter, netlist = plain
    where = folder / "parameters" / "corners" / "run_2"
    for suffix in (".data", ".raw"):
        (where / f"tran_tb_2{suffix}").unlink()
    (where / runs.NGSPICE_OUTPUT).write_text(runs.NO_FIGURES + "\n")
    with pytest.raises(DatasheetError, match="no result file"):
        runs.count(folder, [parameter], netlist)


def test_sample_folder_missing_fails(collated):
    folder, parameter, netlist = collated
    shutil.rmtree(folder / "parameters" / "freq_mismatch_fs" / "run_0" / "run_9")
    with pytest.raises(DatasheetError, match="no run folder"):
        runs.count(folder, [parameter], netlist)


# ------------------------------------------------------------------------------
# Summary and flow log
# ------------------------------------------------------------------------------

SUMMARY_HEAD = """# CACE Summary for wake_osc

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
"""


def summary_row(result, status):
    return f"| Frequency | ngspice | {result} | 10 Hz | 20.9 Hz | | | 1000 Hz | 20.9 Hz | {status} |\n"


def test_summary_statuses(tmp_path):
    (tmp_path / "summary.md").write_text(SUMMARY_HEAD + summary_row("freq", "Pass ✅") + summary_row("power", "Fail ❌"))
    parameter = Parameter("typical", "tran_tb.sch", VARIABLES, ("freq", "power"), {}, None)
    assert runs.summary(tmp_path, [parameter]) == {"freq": "Pass", "power": "Fail"}


def test_summary_with_a_skipped_result_fails(tmp_path):
    (tmp_path / "summary.md").write_text(SUMMARY_HEAD + summary_row("freq", "Skip 🟧"))
    parameter = Parameter("typical", "tran_tb.sch", VARIABLES, ("freq",), {}, None)
    with pytest.raises(DatasheetError, match="Skip, not pass or fail"):
        runs.summary(tmp_path, [parameter])


def test_summary_without_a_result_fails(tmp_path):
    (tmp_path / "summary.md").write_text(SUMMARY_HEAD + summary_row("freq", "Pass ✅"))
    parameter = Parameter("typical", "tran_tb.sch", VARIABLES, ("freq", "power"), {}, None)
    with pytest.raises(DatasheetError, match="no row of power"):
        runs.summary(tmp_path, [parameter])


def test_summary_of_a_parameter_with_a_silent_sample_reads_error(tmp_path):
    parameter = Parameter("freq_mismatch_fs", "tran_tb.sch", VARIABLES, ("freq_spread_fs",), {}, "seed")
    quiet_sample = runs.Silent("freq_mismatch_fs", tmp_path, {"seed": "7"})
    (tmp_path / "summary.md").write_text(SUMMARY_HEAD + summary_row("freq_spread_fs", "Error ❗"))
    assert runs.summary(tmp_path, [parameter], [quiet_sample]) == {"freq_spread_fs": "Error"}
    with pytest.raises(DatasheetError, match="Error, not pass or fail"):
        runs.summary(tmp_path, [parameter])
    (tmp_path / "summary.md").write_text(SUMMARY_HEAD + summary_row("freq_spread_fs", "Pass ✅"))
    with pytest.raises(DatasheetError, match="samples without a frequency"):
        runs.summary(tmp_path, [parameter], [quiet_sample])


@pytest.mark.parametrize("status, statuses, quiet_seeds, failed", [
    (1, {"freq_spread_fs": "Error", "freq_tt": "Pass"}, ("7",), []),
    (1, {"freq_spread_fs": "Error", "freq_tt": "Pass"}, (), ["CACE exited 1", "freq_spread_fs Error"]),
    (2, {"freq_spread_fs": "Error", "freq_tt": "Fail"}, ("7",), ["CACE exited 2", "freq_tt Fail"]),
    (1, {"freq_spread_fs": "Error", "freq_tt": "Error"}, ("7",), ["freq_tt Error"]),
    (0, {"freq_spread_fs": "Pass", "freq_tt": "Pass"}, (), []),
])
def test_cace_failures_beside_silent_samples(status, statuses, quiet_seeds, failed):
    parameters = [Parameter("freq_mismatch_fs", "tran_tb.sch", VARIABLES, ("freq_spread_fs",), {}, "seed"),
                  Parameter("tran_typical", "tran_tb.sch", VARIABLES, ("freq_tt",), {}, None)]
    quiet_samples = [runs.Silent("freq_mismatch_fs", pathlib.Path("."), {"seed": seed}) for seed in quiet_seeds]
    assert cace_failures(status, statuses, parameters, quiet_samples) == failed


def test_missing_summary_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no CACE summary"):
        runs.summary(tmp_path, [])


def test_flow_log_of_an_extraction_fails(tmp_path):
    log = tmp_path / "flow.log"
    log.write_text("\n".join(runs.UP_TO_DATE) + "\n")
    runs.check_log(tmp_path)
    log.write_text(runs.UP_TO_DATE[0] + "\nExtracting layout netlist from layout…\n")
    with pytest.raises(DatasheetError, match="lacks"):
        runs.check_log(tmp_path)
    log.write_text("\n".join(runs.UP_TO_DATE) + "\nExtracting pex netlist from layout…\n")
    with pytest.raises(DatasheetError, match="extracted the layout itself"):
        runs.check_log(tmp_path)


def test_missing_flow_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no CACE flow log"):
        runs.check_log(tmp_path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def mismatch_parameter(seeds=3):
    return Parameter("freq_mismatch_fs", "tran_tb.sch", VARIABLES, ("freq",),
                     {"corner": ["fs_mm"], "seed": [str(seed) for seed in range(1, seeds + 1)],
                      "temperature": ["0"], "vdd": ["1.0"]}, "seed")


def samples(freqs, parameter="freq_mismatch_fs"):
    return [runs.Result(parameter, pathlib.Path("."), {"seed": str(seed)}, {"freq": freq, "power": 1e-10}, None)
            for seed, freq in enumerate(freqs, start=1)]


def silent(*seeds):
    return [runs.Silent("freq_mismatch_fs", pathlib.Path("."), {"seed": str(seed)}) for seed in seeds]


def test_spread_worked_by_hand():
    spread = check.spread(mismatch_parameter(), samples((9.0, 10.0, 11.0)))
    # mean 10, sample deviation sqrt((1 + 0 + 1) / 2) = 1
    assert (spread.mean_hz, spread.sigma_hz, spread.samples, spread.runs) == (10.0, 1.0, 3, 3)
    assert spread.ratio == pytest.approx(0.1)
    assert spread.point == {"corner": "fs_mm", "temperature": "0", "vdd": "1.0"} and spread.silent_seeds == ()


def test_spread_of_samples_in_both_orders():
    parameter = mismatch_parameter(5)
    rising = check.spread(parameter, samples((1.2, 1.25, 1.31)), silent(4, 5))
    falling = check.spread(parameter, samples((1.31, 1.25, 1.2)), silent(5, 4))
    assert rising == falling
    assert rising.silent_seeds == ("4", "5")
    # seeds in numeric order, 9 before 10
    assert check.spread(mismatch_parameter(10), samples(range(1, 9)), silent(10, 9)).silent_seeds == ("9", "10")


def test_spread_with_one_sample_without_a_frequency():
    spread = check.spread(mismatch_parameter(4), samples((9.0, 10.0, 11.0)), silent(4))
    assert (spread.mean_hz, spread.sigma_hz, spread.samples, spread.runs, spread.silent_seeds) == \
        (10.0, 1.0, 3, 4, ("4",))
    assert document.spread_line(spread) == ("freq_mismatch_fs at fs_mm, 0 C, 1.0 V: mean 10 Hz, sigma 1 Hz, sigma "
                                            "over mean 10.000 % over 3 of 4 samples, no frequency at seed 4")
    assert "seed 4 gave no frequency" in document.silent_note([spread])
    assert "3 of 4 samples" in document.silent_note([spread])
    assert "| 3 of 4 " in document.spread_table([spread])


def test_spread_of_a_full_set_says_so():
    spread = check.spread(mismatch_parameter(), samples((9.0, 10.0, 11.0)))
    assert document.silent_note([spread]) == "Every sample gave a frequency."
    assert "no frequency" not in document.spread_line(spread)


@pytest.mark.parametrize("freqs, seeds", [((10.0,), ()), ((10.0,), (2, 3)), ((), (1, 2, 3))])
def test_spread_of_too_few_samples_fails(freqs, seeds):
    with pytest.raises(DatasheetError, match="too few"):
        check.spread(mismatch_parameter(len(freqs) + len(seeds)), samples(freqs), silent(*seeds))


@pytest.mark.parametrize("freqs, seeds", [((9.0, 10.0), ()), ((9.0, 10.0, 11.0), (4,))])
def test_spread_of_a_short_or_long_set_fails(freqs, seeds):
    with pytest.raises(DatasheetError, match="were run"):
        check.spread(mismatch_parameter(), samples(freqs), silent(*seeds))


def test_spread_of_another_parameter_is_not_counted():
    results = samples((9.0, 10.0, 11.0)) + samples((50.0, 60.0, 70.0), parameter="freq_mismatch")
    assert check.spread(mismatch_parameter(), results).mean_hz == 10.0


@pytest.mark.parametrize("freq_hz, power_nw, expected", [(20.0, 0.1, (5.0, -2.0)), (22.0, 0.097, (-4.545, 1.031))])
def test_against_signoff_in_both_orders(freq_hz, power_nw, expected):
    second = reading.Reading(21.0, 0.098e-9, 8, (0.1, 0.5), 1.2)
    row = check.Row(None, 21.0, 0.098e-9, second, 0.0, 0.0, True)
    # 21 / 20 = 1.05 and 0.098 / 0.1 = 0.98; 21 / 22 = 0.95455 and 0.098 / 0.097 = 1.01031
    assert check.against_signoff(row, freq_hz, power_nw) == pytest.approx(expected, abs=1e-3)


def test_against_a_signoff_figure_of_zero_fails():
    second = reading.Reading(21.0, 0.098e-9, 8, (0.1, 0.5), 1.2)
    row = check.Row(None, 21.0, 0.098e-9, second, 0.0, 0.0, True)
    with pytest.raises(DatasheetError, match="signoff's figures"):
        check.against_signoff(row, 0.0, 0.1)


# ------------------------------------------------------------------------------
# CACE on the extracted block, two conditions
# ------------------------------------------------------------------------------

def narrowed(folder, netlist):
    """The datasheet with one parameter at the two conditions of the CI run, rooted at the project."""
    sheet = yaml.safe_load(DATASHEET.read_text())
    sheet["paths"]["root"] = str(ROOT)
    sheet["paths"]["netlist"] = str(netlist)
    entry = sheet["parameters"][CI_PARAMETER]
    entry["conditions"] = {**entry["conditions"], **CI_CONDITIONS}
    sheet["parameters"] = {CI_PARAMETER: entry}
    path = folder / "wake_osc.yaml"
    path.write_text(yaml.safe_dump(sheet, sort_keys=False))
    return path


@pytest.fixture(scope="module")
def ci_run(tmp_path_factory):
    for tool in ("signoff", "ngspice", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so CACE cannot run on the extracted block")
    if not LAYOUT.is_file():
        pytest.fail(f"no {LAYOUT}: build the layouts first (make layouts)")
    done = subprocess.run(["signoff", "extract", "signoff/wake_osc.toml", "wake_osc"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    folder = tmp_path_factory.mktemp("cace")
    runs.place_netlist(EXTRACTED, folder / "netlist", LAYOUT)
    path = narrowed(folder, folder / "netlist")
    _, parameters = runs.load(path)
    status, run_folder, output = runs.run(path, folder / "runs", folder / "build", 2, [CI_PARAMETER],
                                          cace=cace_command())
    return status, run_folder, output, parameters, folder


def test_cace_runs_two_conditions_on_the_extracted_block(ci_run):
    status, run_folder, output, parameters, _ = ci_run
    assert status == 0, output[-2000:]
    runs.check_log(run_folder)
    results, silent = runs.count(run_folder, parameters, EXTRACTED)
    assert sorted(result.conditions["vdd"] for result in results) == ["1.2", "1.8"] and silent == []
    assert runs.summary(run_folder, parameters) == {"freq": "Pass", "power": "Pass"}


def test_second_reading_agrees_with_cace_at_both_supplies(ci_run):
    _, run_folder, _, parameters, _ = ci_run
    rows = check.second_readings(runs.count(run_folder, parameters, EXTRACTED).results)
    for row in rows:
        assert row.agrees, (row.result.conditions, row.freq_pct, row.power_pct)
        assert row.second.supply_v == pytest.approx(float(row.result.conditions["vdd"]), abs=1e-3)
        assert row.second.periods >= 4


def test_result_file_removed_from_the_finished_run_fails(ci_run, tmp_path):
    _, run_folder, _, parameters, _ = ci_run
    copy = tmp_path / "run"
    shutil.copytree(run_folder, copy)
    next(copy.rglob("tran_tb_*.data")).unlink()
    with pytest.raises(DatasheetError, match="no result file"):
        runs.count(copy, parameters, EXTRACTED)


def test_result_line_cut_in_the_finished_run_fails(ci_run, tmp_path):
    _, run_folder, _, parameters, _ = ci_run
    copy = tmp_path / "run"
    shutil.copytree(run_folder, copy)
    path = next(copy.rglob("tran_tb_*.data"))
    path.write_text(" ".join(path.read_text().split()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="8 values, expected 9"):
        runs.count(copy, parameters, EXTRACTED)


def test_typical_run_picked_alone():
    def row(parameter, vdd):
        result = runs.Result(parameter, pathlib.Path("."), {"corner": "tt", "temperature": "27", "vdd": vdd},
                             {"freq": 21.0, "power": 1e-10}, None)
        return check.Row(result, 21.0, 1e-10, None, 0.0, 0.0, True)
    assert check.typical([row("tran_supply", "1.2"), row("tran_typical", "1.2")]).result.parameter == "tran_typical"
    with pytest.raises(DatasheetError, match="0 runs"):
        check.typical([row("tran_supply", "1.2"), row("tran_typical", "1.8")])
    with pytest.raises(DatasheetError, match="2 runs"):
        check.typical([row("tran_typical", "1.2"), row("tran_typical", "1.2")])


@pytest.mark.parametrize("duties, outside", [((0.40, 0.60), 0), ((0.399, 0.5), 1), ((0.5, 0.601), 1),
                                             ((0.117, 0.396), 2)])
def test_duty_note_counts_points_outside_the_window(duties, outside):
    results = [runs.Result("tran_corners", pathlib.Path("."), {}, {"duty": duty}, None) for duty in duties]
    note = document.duty_note(results)
    if outside:
        assert f"{outside} of the {len(duties)} corner points lie outside" in note
    else:
        assert "inside 40 % to 60 %" in note
