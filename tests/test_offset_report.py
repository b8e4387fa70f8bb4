import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_SAMPLES = [-1.0, 0.5, 3.5]     # offset_mv of tests/cases/ota_offset_run_{1,2,3}.txt, behind ota_offset_values.csv

specification = importlib.util.spec_from_file_location("offset_report", ROOT / "benches" / "offset_report.py")
offset_report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(offset_report)


@pytest.fixture
def run_folder(tmp_path):
    """The case laid out as signoff sim leaves it: spec/values.csv and spec/ota_offset/tt_sample_K/."""
    folder = tmp_path / "integrator.sim.ota_offset"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "ota_offset_values.csv", folder / "spec" / "values.csv")
    for sample in (1, 2, 3):
        run = folder / "spec" / "ota_offset" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        shutil.copy(CASES / f"ota_offset_run_{sample}.txt", run / "run.log")
        (run / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={sample} \n.temp 27\n.end\n")
    return folder


def write(folder, tmp_path, samples=3):
    output = tmp_path / "report.md"
    status = offset_report.main([str(folder), "--samples", str(samples), "--output", str(output),
                                 "--command", "signoff sim signoff/integrator.toml ota_offset --samples 3"])
    return status, output


def test_statistics_of_the_known_set(run_folder, tmp_path):
    run = offset_report.read_run(run_folder, 3)
    assert run.samples == CASE_SAMPLES
    assert run.seeds == [1, 2, 3]
    assert run.mean == pytest.approx(1.0)
    assert run.sigma == pytest.approx(math.sqrt(5.25))      # n - 1: (4 + 0.25 + 6.25) / 2
    status, output = write(run_folder, tmp_path)
    assert status == 0
    text = output.read_text()
    assert "| tt | schematic | 3 | 1-3 | 1.0000 | 2.2913 | 6.8739 | -5.8739 | 7.8739 | +7.8739 | -1.0000 | 3.5000 |" in text
    assert "`.option seed=` 1-3," in text
    assert "--samples 3`" in text


def negate(folder):
    """The case with every sample's sign turned, so the lower end is the one of larger magnitude."""
    for log, value in zip(sorted((folder / "spec" / "ota_offset").glob("tt_sample_*/run.log")), CASE_SAMPLES):
        log.write_text(re.sub(r"^offset_mv = .*$", f"offset_mv = {-value}", log.read_text(), flags=re.M))


@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_negative_end_of_larger_magnitude_is_the_worse(run_folder, tmp_path, order):
    negate(run_folder)
    values = run_folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    bounds = ["-7.87386354243376", "5.87386354243376"]
    if order == "upper first":
        bounds.reverse()
    rows = [f'ota_offset,"tt, 3sigma of 3 samples",{bound},mV,schematic' for bound in bounds]
    values.write_text("\n".join(lines[:2] + rows) + "\n")
    run = offset_report.read_run(run_folder, 3)
    assert run.bounds == pytest.approx((-7.87386354243376, 5.87386354243376))
    assert offset_report.worse_end(run.bounds) == pytest.approx(-7.87386354243376)
    status, output = write(run_folder, tmp_path)
    assert status == 0
    assert "| -7.8739 | 5.8739 | -7.8739 | -3.5000 | 1.0000 |" in output.read_text()


def test_first_samples_of_a_longer_run(run_folder, tmp_path):
    run = offset_report.read_run(run_folder, 3)
    part = run.first(2)
    assert part.samples == CASE_SAMPLES[:2] and part.seeds == [1, 2]
    sigma = math.sqrt(1.125)                                # n - 1: (0.5625 + 0.5625) / 1
    assert part.bounds == pytest.approx((-0.25 - 3 * sigma, -0.25 + 3 * sigma))
    assert offset_report.worse_end(part.bounds) == pytest.approx(-0.25 - 3 * sigma)
    output = tmp_path / "report.md"
    status = offset_report.main([str(run_folder), "--samples", "3", "--first", "2", "--output", str(output),
                                 "--command", "signoff sim signoff/integrator.toml ota_offset --samples 3"])
    assert status == 0
    text = output.read_text()
    assert "| tt | schematic | 2 | 1-2 | -0.2500 | 1.0607 | 3.1820 | -3.4320 | 2.9320 | -3.4320 |" in text
    assert "| tt | schematic | 3 | 1-3 | 1.0000 |" in text


@pytest.mark.parametrize("count", [1, 4])
def test_first_samples_past_the_run_fail(run_folder, tmp_path, count):
    with pytest.raises(offset_report.ReportError, match=f"samples 1 to {count} asked for, of a run of 3"):
        offset_report.read_run(run_folder, 3).first(count)
    output = tmp_path / "report.md"
    status = offset_report.main([str(run_folder), "--samples", "3", "--first", str(count), "--output", str(output),
                                 "--command", "signoff sim signoff/integrator.toml ota_offset --samples 3"])
    assert status == 2 and not output.exists()


def test_fewer_samples_than_asked_fail(run_folder, tmp_path):
    status, output = write(run_folder, tmp_path, samples=4)
    assert status == 2 and not output.exists()
    with pytest.raises(offset_report.ReportError, match="of 3 samples, not the 4 asked for"):
        offset_report.read_run(run_folder, 4)
    shutil.rmtree(run_folder / "spec" / "ota_offset" / "tt_sample_3")
    with pytest.raises(offset_report.ReportError, match="2 tt sample runs, not samples 1 to 3"):
        offset_report.read_run(run_folder, 3)


@pytest.mark.parametrize("place, old, new, message", [
    ("spec/ota_offset/tt_sample_2/run.log", "offset_mv = 0.5", "offset_mv = 0.5.1", "unreadable figure"),
    ("spec/ota_offset/tt_sample_2/run.log", "offset_mv = 0.5", "offset_mv = ", "unreadable figure"),
    ("spec/ota_offset/tt_sample_2/run.log", "offset_mv = 0.5", "offset_mv = 0.5\noffset_mv = 0.5", "2 offset_mv lines"),
    ("spec/ota_offset/tt_sample_2/run.log", "offset_mv = 0.5", "Error: RHS invalid", "so the run is void"),
    ("spec/ota_offset/tt_sample_2/run.sp", ".option seed=2", ".option seed=", ".option seed lines"),
    ("spec/values.csv", ",7.87386354243376,", ",7.8738x,", "is not a number"),
    ("spec/values.csv", "3sigma of 3 samples\",7", "3sigma of three samples\",7", "not '<corner>, 3sigma"),
    ("spec/values.csv", ",7.87386354243376,", ",7.9,", "does not follow from the sample runs"),
])
def test_garbled_line_fails(run_folder, tmp_path, place, old, new, message):
    path = run_folder / place
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(offset_report.ReportError, match=message):
        offset_report.read_run(run_folder, 3)
    status, output = write(run_folder, tmp_path)
    assert status == 2 and not output.exists()


@pytest.mark.parametrize("place", ["spec/values.csv", "spec/ota_offset/tt_sample_1/run.log",
                                   "spec/ota_offset/tt_sample_3/run.sp"])
def test_missing_file_fails(run_folder, tmp_path, place):
    (run_folder / place).unlink()
    with pytest.raises(offset_report.ReportError, match="cannot read"):
        offset_report.read_run(run_folder, 3)
    status, output = write(run_folder, tmp_path)
    assert status == 2 and not output.exists()


def test_missing_run_folder_fails(tmp_path):
    status, output = write(tmp_path / "nothing", tmp_path)
    assert status == 2 and not output.exists()


def test_seed_ranges():
    assert offset_report.ranges([3, 1, 2, 30, 5, 4]) == "1-5, 30"
    assert offset_report.ranges([7]) == "7"
