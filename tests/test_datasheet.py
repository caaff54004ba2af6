import shutil
import subprocess
from pathlib import Path

import pytest
from matplotlib import image

from dufel import spread
from dufel.ngspice import SpiceError
from scripts import datasheet, mismatch

CASES = Path(__file__).parent / "cases"

# where each case file stands in a project
FILES = {
    "signoff/channel.toml": "datasheet_channel.toml",
    "signoff/channel.limits.toml": "datasheet_channel.limits.toml",
    "signoff/pending": "datasheet_pending",
    "build/signoff/channel/report.json": "datasheet_report.json",
    "build/signoff/channel/spec/values.csv": "datasheet_values.csv",
    "build/signoff/channel/spec/table.md": "datasheet_table.md",
    "build/signoff/channel/spec/flat/tt/response.txt": "datasheet_response.txt",
    "build/signoff/channel/spec/flat/fast/response.txt": "datasheet_response.txt",
    "build/signoff/channel/spec/loops/tt/loop_gain.txt": "datasheet_loop_gain.txt",
    "doc/trim_sweep.csv": "datasheet_trim_sweep.csv",
    "doc/trim_sweep.md": "datasheet_trim_sweep.md",
    "doc/model_sweep.csv": "datasheet_model_sweep.csv",
    "doc/model_settle.csv": "datasheet_model_settle.csv",
    "doc/model_check.md": "datasheet_model_check.md",
    "doc/mismatch.csv": "datasheet_mismatch.csv",
    "doc/mismatch.md": "datasheet_mismatch.md",
    "doc/crossings.md": "datasheet_crossings.md",
}


def git(root, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def root(tmp_path):
    for place, case in FILES.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / place)
    (tmp_path / "doc" / "offset_core_layout.png").write_bytes(b"")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "signoff", "doc")
    git(tmp_path, "commit", "-q", "-m", "records")
    (tmp_path / "build" / "signoff" / "channel" / "report.json").touch()
    return tmp_path


def edit(root, place, old, new):
    path = root / place
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def fails(root, capsys, *words):
    assert datasheet.main(["--root", str(root)]) == 1
    error = capsys.readouterr().err
    for word in words:
        assert word in error
    assert not (root / "doc" / "datasheet.md").exists()


def test_a_good_set_makes_a_datasheet(root):
    assert datasheet.main(["--root", str(root)]) == 0
    text = (root / "doc" / "datasheet.md").read_text()
    assert text.splitlines()[0] == datasheet.BANNER
    assert "| residual_offset | at most 2 | 0.35 | mV | tt sample 2 | schematic | met on the schematic | channel |" in text
    assert "| powerup_settling | at most 50 | 14.1 | us | slow | model |" in text
    assert "| model_hp_corner | at most 15 | 4.2 | % | tt | model against schematic |" in text
    assert "| vbc_max | none | up to 0.55 | V | slow | schematic |" in text
    assert "| bb_flatness | at most 1 | 1.2 | dB | ff_bcs_3v0_hot | schematic | missed at ff_bcs_3v0_hot (2 crossings) |" in text
    assert "- noise_penalty (channel): Output noise added by the offset loop" in text
    assert "| channel:spec:noise_penalty | the noise bench is not written yet |" in text
    for name in ("response", "loops", "trim", "mismatch", "settle"):
        assert f"](datasheet_{name}.png)" in text
        assert image.imread(root / "doc" / f"datasheet_{name}.png").shape[:2] == (400, 600)


def test_a_row_without_a_figure_is_not_measured(root):
    edit(root, "build/signoff/channel/spec/values.csv", "model_hp_corner,tt,4.2,%,schematic\n", "")
    edit(root, "build/signoff/channel/spec/table.md", "| 4.2 | % | tt | 4.2 | 4.2 | met on the schematic |",
         "|  | % |  |  |  | not measured |")
    assert datasheet.main(["--root", str(root)]) == 0
    text = (root / "doc" / "datasheet.md").read_text()
    assert "| model_hp_corner | at most 15 |  | % |  |  | not measured | channel |" in text
    assert "- model_hp_corner (channel): Model high-pass corner against the transistors" in text


@pytest.mark.parametrize("place", [
    "build/signoff/channel/report.json",
    "build/signoff/channel/spec/values.csv",
    "build/signoff/channel/spec/table.md",
    "build/signoff/channel/spec/loops/tt/loop_gain.txt",
    "build/signoff/channel/spec/flat/fast/response.txt",
    "doc/model_sweep.csv",
    "doc/model_settle.csv",
    "doc/mismatch.csv",
    "doc/offset_core_layout.png",
    "signoff/pending",
])
def test_a_missing_file_fails(root, capsys, place):
    (root / place).unlink()
    fails(root, capsys, place, "missing")


@pytest.mark.parametrize("place, old, new, words", [
    ("build/signoff/channel/spec/values.csv", "0.35,mV", "0.3S,mV", ["values.csv:3", "not a number"]),
    ("build/signoff/channel/spec/values.csv", "89.8,deg", "nan,deg", ["values.csv:8", "not a finite number"]),
    ("build/signoff/channel/spec/values.csv", "vbc_max,tt,0.31,V", "vbc_peak,tt,0.31,V", ["vbc_peak", "no limits file"]),
    ("build/signoff/channel/spec/values.csv", "vbc_max,slow,0.55,V", "vbc_max,slow,0.65,V", ["greatest", "0.55"]),
    ("build/signoff/channel/spec/table.md", "| 0.35 | mV |", "| 0.3.5 | mV |", ["worst of residual_offset"]),
    ("build/signoff/channel/spec/flat/tt/response.txt", "5.8900000000e+01", "5.89e+01 1", ["response.txt:4", "3 columns"]),
    ("build/signoff/channel/spec/loops/tt/loop_gain.txt", "1.0000000000e+03", "1.0000000000e+O3", ["loop_gain.txt:3"]),
    ("build/signoff/channel/report.json", '"spec": {', '"spice": {', ["no spec check"]),
    ("doc/mismatch.csv", "0.2477", "-", ["mismatch.csv:4", "not a number"]),
    ("doc/model_settle.csv", "10,3.3", "10,", ["model_settle.csv:5"]),
    ("doc/model_sweep.csv", "code,", "codes,", ["model_sweep.csv"]),
    ("doc/crossings.md", "| Baseband flatness, loop closed | at most 1 | 1.2 |", "| Flatness | at most 1 | 1.2 |",
     ["crossings.md", "Flatness"]),
    ("signoff/pending", "model-check                 the model is not built yet", "model-check", ["pending:2"]),
])
def test_a_garbled_input_fails(root, capsys, place, old, new, words):
    edit(root, place, old, new)
    fails(root, capsys, *words)


def test_a_figure_in_the_table_needs_its_values(root, capsys):
    edit(root, "build/signoff/channel/spec/values.csv", "model_hp_corner,tt,4.2,%,schematic\n", "")
    fails(root, capsys, "model_hp_corner", "no value in values.csv")


def test_an_unknown_netlist_fails(root, capsys):
    edit(root, "build/signoff/channel/spec/values.csv", "bb_flatness,tt,0.18,dB,schematic", "bb_flatness,tt,0.18,dB,configured")
    fails(root, capsys, "bb_flatness", "configured")


def test_mismatch_record_has_one_line_a_part(tmp_path):
    parts = [spread.Part(1, 15, -0.7705, 0.1324), spread.Part(2, 16, 0.2247, 0.2477)]
    mismatch.record(parts, "schematic", tmp_path / "mismatch.csv")
    lines = (tmp_path / "mismatch.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/mismatch.py")
    assert lines[1:] == ["sample,code,pretrim_mv,residual_mv,netlist", "1,15,-0.7705,0.1324,schematic",
                         "2,16,0.2247,0.2477,schematic"]


@pytest.mark.parametrize("old, new", [
    ("residual_offset,tt sample 2,0.2477,mV,schematic", "residual_offset,tt sample 2,0.2477,mV,layout"),
    ("residual_offset,tt sample 1,0.1324,mV,schematic\n", ""),
])
def test_mismatch_view_must_be_one(tmp_path, old, new):
    text = (CASES / "mismatch_values.csv").read_text()
    assert old in text
    (tmp_path / "values.csv").write_text(text.replace(old, new, 1))
    if new:
        with pytest.raises(SpiceError):
            mismatch.netlist_of(tmp_path / "values.csv")
    else:
        assert mismatch.netlist_of(tmp_path / "values.csv") == "schematic"
