import shutil

import pytest

import logic_bench
from logic_bench import BenchError, figure, main, missing_tools, report_lines

LOGIC_OUTPUT = """\
   27.000 us  rst_in_sleep: first rst 27.35 counts after the release
check                    runs  failures
code_transfer             242         0
rst_in_sleep              353         3
failed: rst_in_sleep
failures = 3
tb/logic_tb.sv:576: $finish called at 26459573900 (1ps)
"""

RESET_OUTPUT = """\
unknown after reset: code_row, 7 of 7 bits
607 samples
reset_unknowns = 7
"""


def test_counts_of_both_benches():
    assert figure(LOGIC_OUTPUT, "failures") == 3
    assert figure(RESET_OUTPUT, "reset_unknowns") == 7
    assert figure("reset_unknowns = 0\nfailures = 12\n", "failures") == 12


def test_report_keeps_the_failed_checks_and_drops_the_count():
    lines = report_lines(LOGIC_OUTPUT, "failures")
    assert "failed: rst_in_sleep" in lines
    assert not any(line.startswith("failures") or "$finish" in line for line in lines)


@pytest.mark.parametrize("text", ["", "check runs failures\nfailed: slot_timing\n", "reset_unknowns = 0\n"])
def test_missing_count_fails(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = many", "failures = 2.5", "failures = -1",
                                  "failures = 3 of 40", "failures = 0x3"])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError):
        figure(f"check runs failures\n{line}\n", "failures")


def test_count_printed_twice_fails():
    with pytest.raises(BenchError):
        figure("failures = 0\nfailures = 4\n", "failures")


def test_missing_tools_are_named():
    assert missing_tools(lambda tool: None if tool == "vvp" else "/bin/" + tool) == ["vvp"]
    assert missing_tools(lambda tool: "/bin/" + tool) == []


def test_bench_fails_without_a_simulator(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "missing_tools", lambda: ["iverilog"])
    assert main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "iverilog" in captured.err


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_when_the_rtl_does_not_compile(monkeypatch, tmp_path, capsys):
    project = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(logic_bench.ROOT / folder, project / folder)
    broken = project / "rtl" / "code_counter.sv"
    broken.write_text(broken.read_text().replace("endmodule", "", 1))
    monkeypatch.setattr(logic_bench, "ROOT", project)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main() == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out
    assert "iverilog stopped" in captured.err
