from pathlib import Path

import pytest

from cacus import decimator
from cacus.decimator import BenchError

ROOT = str(Path(__file__).resolve().parents[1])
GOOD = """mismatch at edge 266: data, data 1 valid 1, reference 2 valid 1
clocks = 23153
failures = 1
outputs_checked = 89
unknown_outputs = 6400
"""


def test_reads_the_three_counts():
    assert decimator.read_figures(GOOD) == {"failures": 1, "outputs_checked": 89, "unknown_outputs": 6400}


@pytest.mark.parametrize("line", ["failures = 1x", "failures: 1", "failures = -1", "failures = ", "failures = 1.0"])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        decimator.read_figures(GOOD.replace("failures = 1", line))


def test_missing_line_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        decimator.read_figures(GOOD.replace("unknown_outputs = 6400\n", ""))


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="twice"):
        decimator.read_figures(GOOD + "outputs_checked = 90\n")


def test_failed_run_fails_even_with_figures(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        decimator.run(["sh", "-c", "echo failures = 0; exit 1"], tmp_path / "log")


def test_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decimator, "SOURCES", ["rtl/no_such_file.sv"])
    assert decimator.main(["decimator", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decimator.main(["decimator"]) == 1
    assert capsys.readouterr().out == ""


def test_testbench_passes_on_the_logic(tmp_path):
    assert decimator.simulate(str(tmp_path), ROOT) == {"failures": 0, "outputs_checked": 190, "unknown_outputs": 0}


def copy_with(tmp_path, old, new):
    """The sources in a folder of their own, with one line of the logic top replaced."""
    for name in decimator.SOURCES:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text((Path(ROOT) / name).read_text())
    top = tmp_path / "rtl" / "cacus_logic.sv"
    text = top.read_text()
    assert text.count(old) == 1
    top.write_text(text.replace(old, new))
    (tmp_path / "out").mkdir()
    return str(tmp_path / "out"), str(tmp_path)


ADD_BACK = "assign sample = {bs, 2'b00, order2 & dith};"


@pytest.mark.parametrize("slip", [
    # the dither of the period before
    "logic late;\n  always_ff @(posedge clk) late <= dith;\n  assign sample = {bs, 2'b00, order2 & late};",
    # no add-back
    "assign sample = {bs, 3'b000};",
])
def test_testbench_catches_a_pairing_or_add_back_slip(tmp_path, slip):
    figures = decimator.simulate(*copy_with(tmp_path, ADD_BACK, slip))
    assert figures["failures"] > 0
