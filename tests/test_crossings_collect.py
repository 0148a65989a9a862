import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "crossings"))
from collect import RunError, failures, read_run, report

COMMAND = "signoff sim -j 1 crossings/crossings.toml {bench} --corner {corner} --samples 0 --out build/crossings/{bench}-{corner}"


def write_log(folder, bench, corner, figures, status=0, extra=()):
    lines = [f"command: {COMMAND.format(bench=bench, corner=corner)}"]
    if figures:
        lines.append(f"{bench} {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))
    lines += list(extra)
    lines.append(f"status: {status}")
    path = folder / f"{bench}-{corner}.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_config(folder, corners):
    text = ""
    for name, vddl in corners.items():
        text += f'[[corner]]\nname = "{name}"\nparams = {{vddl = {vddl}}}\n\n'
    path = folder / "crossings.toml"
    path.write_text(text)
    return str(path)


def test_figures_and_command_read_back(tmp_path):
    path = write_log(tmp_path, "margin", "sf_cold", {"trip": 0.15771, "x_v": 0.22627, "margin_mv": 68.555})
    run = read_run(path, "margin", "sf_cold")
    assert run["figures"] == {"trip": 0.15771, "x_v": 0.22627, "margin_mv": 68.555}
    assert run["status"] == 0
    assert "--corner sf_cold" in run["command"]


def test_column_failures_named():
    run = {"status": 1, "errors": [], "figures": {
        "dark_code": 5, "code_full": 255, "span_codes": 0, "over_range_edge": 1}}
    found = " ".join(failures("column", "sf_cold", run, 1.89))
    assert "full-scale pixel gives no edge" in found
    assert "over-range pixel gives an edge" in found
    assert "spans 0 codes" in found
    assert "dark code is 5" in found


def test_working_column_passes():
    run = {"status": 0, "errors": [], "figures": {
        "dark_code": 40, "code_full": 183, "span_codes": 143, "over_range_edge": 0, "ramp_bright_v": 0.25}}
    assert failures("column", "ff_hot_low", run, 1.71) == []


def test_span_just_under_the_row_fails():
    run = {"status": 1, "errors": [], "figures": {
        "dark_code": 40, "code_full": 167, "span_codes": 127, "over_range_edge": 0, "ramp_bright_v": 0.25}}
    assert failures("column", "tt", run, 1.8) == ["At tt the column spans 127 codes, under the 128 of the convert row."]


def test_margin_sign():
    dark = {"status": 0, "errors": [], "figures": {"margin_mv": -3.5}}
    clear = {"status": 0, "errors": [], "figures": {"margin_mv": 3.5}}
    assert failures("margin", "ff_cold", dark, 1.71) == [
        "At ff_cold the dark pixel trips 3.5 mV above the ramp start, so it reads 0."]
    assert failures("margin", "ff_cold", clear, 1.71) == []


def test_sense_failures():
    held = {"status": 0, "errors": [], "figures": {
        "t_hit_ns": 20, "hit_high_mv": 1880, "hold_ok": 1, "trip_over_leak": 6.0}}
    assert failures("sense_block", "fs_cold", held, 1.89) == []
    lost = {"status": 1, "errors": [], "figures": {"hit_high_mv": 300, "hold_ok": 0, "trip_over_leak": 4.8}}
    found = " ".join(failures("sense_block", "sf_hot", lost, 1.71))
    assert "not held" in found and "4.80 times" in found and "level shifter" in found


def test_trip_over_leak_from_the_log(tmp_path):
    path = write_log(tmp_path, "sense_block", "sf_hot", {
        "t_hit_ns": 37.958, "hit_high_mv": 1710, "hold_ok": 1, "trip_na": 161, "leak_na": 0.78717})
    run = read_run(path, "sense_block", "sf_hot")
    assert run["figures"]["trip_over_leak"] == pytest.approx(204.53, abs=0.01)
    assert failures("sense_block", "sf_hot", run, 1.71) == []


def test_trip_over_leak_limit():
    under = {"status": 0, "errors": [], "figures": {
        "t_hit_ns": 40, "hit_high_mv": 1710, "hold_ok": 1, "trip_over_leak": 4.99}}
    at = {"status": 0, "errors": [], "figures": {
        "t_hit_ns": 40, "hit_high_mv": 1710, "hold_ok": 1, "trip_over_leak": 5.0}}
    assert failures("sense_block", "sf_hot", under, 1.71) == [
        "At sf_hot the trip current is 4.99 times the leakage of the unselected ports, under 5 times."]
    assert failures("sense_block", "sf_hot", at, 1.71) == []


def test_sense_without_trip_or_leak_fails(tmp_path):
    figures = {"t_hit_ns": 40, "hit_high_mv": 1710, "hold_ok": 1}
    for extra in ({"leak_na": 0.8}, {"trip_na": 160}, {"trip_na": 160, "leak_na": 0}):
        path = write_log(tmp_path, "sense_block", "sf_hot", figures | extra)
        run = read_run(path, "sense_block", "sf_hot")
        assert "trip_over_leak" not in run["figures"]
        assert "margin cannot be formed" in " ".join(failures("sense_block", "sf_hot", run, 1.71))


def test_sense_without_hold_fails():
    run = {"status": 0, "errors": [], "figures": {"t_hit_ns": 40, "hit_high_mv": 1710, "trip_over_leak": 200}}
    assert failures("sense_block", "sf_hot", run, 1.71) == ["At sf_hot the sense block bench prints no hold result."]


def test_nonlinearity_limit():
    assert failures("transfer", "tt", {"status": 0, "errors": [], "figures": {"endpoint_lsb": 1.9}}, 1.8) == []
    assert failures("transfer", "tt", {"status": 0, "errors": [], "figures": {"endpoint_lsb": 2.1}}, 1.8)


def test_run_without_figures_is_a_failure(tmp_path):
    path = write_log(tmp_path, "bias_dc", "ss_hot", {}, status=1, extra=["Error: no such vector iref_a"])
    run = read_run(path, "bias_dc", "ss_hot")
    assert failures("bias_dc", "ss_hot", run, 1.89) == [
        "At ss_hot the bias_dc run gave no figures (Error: no such vector iref_a)."]


def test_garbled_figure_fails(tmp_path):
    path = write_log(tmp_path, "margin", "sf_cold", {"margin_mv": "6x.5"})
    with pytest.raises(RunError):
        read_run(path, "margin", "sf_cold")


def test_missing_status_fails(tmp_path):
    path = tmp_path / "margin-sf_cold.log"
    path.write_text(f"command: {COMMAND.format(bench='margin', corner='sf_cold')}\nmargin sf_cold: margin_mv=5\n")
    with pytest.raises(RunError):
        read_run(path, "margin", "sf_cold")


def test_log_of_another_corner_fails(tmp_path):
    path = write_log(tmp_path, "margin", "sf_hot", {"margin_mv": 5})
    path.rename(tmp_path / "margin-sf_cold.log")
    with pytest.raises(RunError):
        read_run(tmp_path / "margin-sf_cold.log", "margin", "sf_cold")


def test_missing_log_fails(tmp_path):
    config = write_config(tmp_path, {"sf_cold": 1.89})
    with pytest.raises(RunError):
        report(tmp_path, ["margin"], ["sf_cold"], config)


def test_report_lists_commands_and_failures(tmp_path):
    config = write_config(tmp_path, {"sf_cold": 1.89, "ff_cold": 1.71})
    write_log(tmp_path, "margin", "sf_cold", {"trip": 0.158, "x_v": 0.226, "margin_mv": 68.6})
    write_log(tmp_path, "margin", "ff_cold", {"trip": 0.5, "x_v": 0.49, "margin_mv": -10.0})
    text = report(tmp_path, ["margin"], ["sf_cold", "ff_cold"], config)
    assert "| sf_cold | 0.226 | 0.158 | 68.6 |" in text
    assert "At ff_cold the dark pixel trips 10.0 mV" in text
    assert COMMAND.format(bench="margin", corner="ff_cold") in text


def test_corner_missing_from_config_fails(tmp_path):
    config = write_config(tmp_path, {"sf_cold": 1.89})
    write_log(tmp_path, "margin", "nokit_corner", {"margin_mv": 5})
    with pytest.raises(RunError):
        report(tmp_path, ["margin"], ["nokit_corner"], config)


def test_repeated_measure_range_is_passed_over(tmp_path):
    path = write_log(tmp_path, "transfer", "sf_cold", {
        "trip": "-0.081948..0.15773", "trip_0": 0.15773, "endpoint_lsb": 0.672})
    run = read_run(path, "transfer", "sf_cold")
    assert run["figures"] == {"trip_0": 0.15773, "endpoint_lsb": 0.672}


def test_column_without_any_edge():
    run = {"status": 1, "errors": [], "figures": {
        "dark_code": 255, "code_full": 255, "span_codes": 0, "over_range_edge": 0}}
    found = failures("column", "fs_cold", run, 1.89)
    assert found[0] == "At fs_cold no row gives an edge in the column, so every code reads 255."
    assert not any("full-scale" in sentence for sentence in found)


def test_read_port_against_trip():
    lost = {"status": 0, "errors": [], "figures": {"port_over_trip": 0.92}}
    weak = {"status": 0, "errors": [], "figures": {"port_over_trip": 1.45}}
    strong = {"status": 0, "errors": [], "figures": {"port_over_trip": 1.5}}
    assert failures("read_port", "fs_cold", lost, 1.89) == [
        "At fs_cold the selected pixel's read port carries 0.92 times the trip current, so the sense stage never fires."]
    assert failures("read_port", "fs_cold", weak, 1.89) == [
        "At fs_cold the selected pixel's read port carries 1.45 times the trip current, under 1.5 times."]
    assert failures("read_port", "fs_cold", strong, 1.89) == []


def test_read_port_without_ratio_fails(tmp_path):
    path = write_log(tmp_path, "read_port", "fs_cold", {"bl_idle_mv": 197.35, "port_ua": 3.0155})
    run = read_run(path, "read_port", "fs_cold")
    assert failures("read_port", "fs_cold", run, 1.89) == ["At fs_cold the read port bench prints no current ratio."]


@pytest.mark.parametrize("corners", [["sf_cold", "fs_cold"], ["fs_cold", "sf_cold"]])
def test_least_port_over_trip_in_either_order(tmp_path, corners):
    config = write_config(tmp_path, {"sf_cold": 1.89, "fs_cold": 1.89})
    write_log(tmp_path, "read_port", "sf_cold", {"port_ua": 10.568, "trip_ua": 0.121, "port_over_trip": 87.341})
    write_log(tmp_path, "read_port", "fs_cold", {"port_ua": 3.0155, "trip_ua": 0.157, "port_over_trip": 19.207})
    text = report(tmp_path, ["read_port"], corners, config)
    assert "- The least read-port current over trip current is 19.2, at fs_cold." in text
    assert "None of the runs missed a row." in text


@pytest.mark.parametrize("corners", [["sf_hot", "fs_cold"], ["fs_cold", "sf_hot"]])
def test_least_trip_over_leak_in_either_order(tmp_path, corners):
    config = write_config(tmp_path, {"sf_hot": 1.71, "fs_cold": 1.89})
    held = {"t_hit_ns": 40, "hold_ok": 1}
    write_log(tmp_path, "sense_block", "sf_hot", held | {"hit_high_mv": 1710, "trip_na": 160, "leak_na": 0.8})
    write_log(tmp_path, "sense_block", "fs_cold", held | {"hit_high_mv": 1890, "trip_na": 157, "leak_na": 0.0314})
    text = report(tmp_path, ["sense_block"], corners, config)
    assert "- The least trip current over port leakage is 200, at sf_hot." in text
    assert "| fs_cold | 40 | 1890 | none | 1 | none | 157 | 0.0314 | 5000 | none |" in text
