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
    "signoff/switch_quad.toml": "datasheet_block.toml",
    "signoff/pending": "datasheet_pending",
    "build/signoff/channel/report.json": "datasheet_report.json",
    "build/signoff/channel/spec/values.csv": "datasheet_values.csv",
    "build/signoff/channel/spec/flat/tt/response.txt": "datasheet_response.txt",
    "build/signoff/channel/spec/flat/slow/response.txt": "datasheet_response.txt",
    "build/signoff/channel/spec/flat/fast/response.txt": "datasheet_response.txt",
    "build/signoff/channel/spec/loops/tt/loop_gain.txt": "datasheet_loop_gain.txt",
    "build/signoff/switch_quad/report.json": "datasheet_block_report.json",
    "build/signoff/switch_quad/spec/values.csv": "datasheet_block_values.csv",
    "doc/trim_sweep.csv": "datasheet_trim_sweep.csv",
    "doc/trim_sweep.md": "datasheet_trim_sweep.md",
    "doc/model_sweep.csv": "datasheet_model_sweep.csv",
    "doc/model_settle.csv": "datasheet_model_settle.csv",
    "doc/model_check.md": "datasheet_model_check.md",
    "doc/mismatch.csv": "datasheet_mismatch.csv",
    "doc/mismatch.md": "datasheet_mismatch.md",
    "doc/crossings.md": "datasheet_crossings.md",
    "doc/gain_views.md": "datasheet_gain_views.md",
}
LAST = "the last datasheet\n"


def git(root, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words],
                   cwd=root, check=True, capture_output=True)


@pytest.fixture
def root(tmp_path):
    for place, case in FILES.items():
        (tmp_path / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, tmp_path / place)
    for picture in ("switch_quad_layout", "trim_sweep", "mismatch"):
        (tmp_path / "doc" / f"{picture}.png").write_bytes(b"")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "signoff", "doc")
    git(tmp_path, "commit", "-q", "-m", "records")
    for report in (tmp_path / "build" / "signoff").glob("*/report.json"):
        report.touch()
    return tmp_path


def edit(root, place, old, new):
    path = root / place
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def made(root):
    assert datasheet.main(["--root", str(root)]) == 0
    return (root / "doc" / "datasheet.md").read_text()


def fails(root, capsys, *words):
    (root / "doc" / "datasheet.md").write_text(LAST)
    assert datasheet.main(["--root", str(root)]) == 1
    error = capsys.readouterr().err
    for word in words:
        assert word in error
    assert (root / "doc" / "datasheet.md").read_text() == LAST
    assert not list((root / "doc").glob("datasheet_*.png"))


def test_a_good_set_makes_a_datasheet(root):
    text = made(root)
    assert text.splitlines()[0] == datasheet.BANNER
    assert "| residual_offset | at most 2 | 0.35 | mV | tt sample 2 | schematic | met | channel |" in text
    assert "| pm_offset_loop | at least 55 | 89.7 | deg | fast | schematic | met | channel |" in text
    assert "| powerup_settling | at most 50 | 14.1 | us | slow | model | met (stretch) | channel |" in text
    assert "| vbc_max | none | up to 0.55 | V | slow | schematic | measured (stretch) | channel |" in text
    assert "| quad_vce_max | at most 1.5 | 1.29 | V | fast vdd=3.6 | extracted | met | switch_quad |" in text
    assert "| switch_quad.area_um2 | 1834.5 | switch_quad |" in text
    assert "| switch_quad | signoff run signoff/switch_quad.toml |" in text
    assert "### switch_quad\n\n![switch_quad layout](switch_quad_layout.png)" in text
    for name in ("response", "loops", "settle"):
        assert f"](datasheet_{name}.png)" in text
        assert image.imread(root / "doc" / f"datasheet_{name}.png").shape[:2] == (400, 600)
    for record in ("trim_sweep", "mismatch"):
        assert f"]({record}.png)" in text


def test_every_record_is_named_by_its_commit_and_linked(root):
    text = made(root)
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=root, capture_output=True, text=True).stdout.strip()
    for target, paths in datasheet.RECORDS.items():
        assert f"- [{paths[0]}]({paths[0]}), by make {target} at {commit}" in text
    gain = "## Conversion gain on the schematic and extracted\n\nBy make gain-views"
    assert gain in text
    assert ("| Corner | Schematic (dB) | Extracted (dB) | Layout cost (dB) | With wire resistance (dB) |\n"
            "|---|---|---|---|---|\n| tt | 24.31 |") in text


def test_a_record_changed_since_its_commit_says_so(root):
    edit(root, "doc/mismatch.md", "| parts | 4 |", "| parts | 5 |")
    text = made(root)
    line = next(line for line in text.splitlines() if line.startswith("| mismatch | make mismatch |"))
    assert line.split(" | ")[2].endswith("UTC, not committed")
    assert "make mismatch of " in text


def test_a_row_with_no_figure_is_not_run_and_pending_is_printed(root, capsys):
    text = made(root)
    not_run = text.split("## Not run\n", 1)[1]
    assert "- noise_penalty (channel): Output noise added by the offset loop" in not_run
    assert "| channel:spec:noise_penalty | the noise bench is not written yet |" in not_run
    assert "| model-check | the model is not built yet |" in not_run
    assert "noise_penalty" not in text.split("## Records", 1)[0].split("## Specification rows", 1)[1]
    assert "pending channel:spec:noise_penalty: the noise bench is not written yet" in capsys.readouterr().out


def test_an_empty_pending_list_is_said(root):
    (root / "signoff" / "pending").write_text("")
    assert "signoff/pending is empty." in made(root)


@pytest.mark.parametrize("row, netlist, tag", [
    ("bb_flatness", "layout", "extracted"),
    ("bb_flatness", "schematic", "schematic"),
    ("powerup_settling", "schematic", "model"),
])
def test_each_row_is_tagged_by_its_view(root, row, netlist, tag):
    path = root / "build" / "signoff" / "channel" / "spec" / "values.csv"
    lines = [line.rsplit(",", 1)[0] + f",{netlist}" if line.startswith(f"{row},") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    line = next(line for line in made(root).splitlines() if line.startswith(f"| {row} |"))
    assert line.split(" | ")[5] == tag


def test_a_drawn_block_on_its_schematic_is_tagged_schematic(root):
    edit(root, "build/signoff/switch_quad/report.json", '"spec.quad_vce_max": 1.29', '"spec.quad_vce_max.schematic": 1.29')
    path = root / "build" / "signoff" / "switch_quad" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",layout", ",schematic"))
    assert "| quad_vce_max | at most 1.5 | 1.29 | V | fast vdd=3.6 | schematic | met | switch_quad |" in made(root)


@pytest.mark.parametrize("row, line", [
    ("residual_offset", "| residual_offset | at most 2 | 0.35 | mV | tt sample 2 |"),
    ("pm_offset_loop", "| pm_offset_loop | at least 55 | 89.7 | deg | fast |"),
    ("vbc_max", "| vbc_max | none | up to 0.55 | V | slow |"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_of_unequal_values_is_given_in_either_order(root, row, line, reverse):
    path = root / "build" / "signoff" / "channel" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    ours = [text for text in lines if text.startswith(f"{row},")]
    assert len({text.split(",")[2] for text in ours}) == len(ours) > 1
    if reverse:
        others = [text for text in lines if not text.startswith(f"{row},")]
        path.write_text("\n".join(others + ours[::-1]) + "\n")
    assert line in made(root)


def test_a_second_drawn_block_is_taken_without_being_named(root):
    shutil.copy(CASES / "datasheet_block.toml", root / "signoff" / "gm_stage.toml")
    edit(root, "signoff/gm_stage.toml", '"switch_quad"', '"gm_stage"')
    edit(root, "signoff/gm_stage.toml", 'name = "quad_vce_max"', 'name = "gm_vce_max"')
    folder = root / "build" / "signoff" / "gm_stage"
    shutil.copytree(root / "build" / "signoff" / "switch_quad", folder)
    (folder / "report.json").write_text((folder / "report.json").read_text()
                                        .replace('"switch_quad"', '"gm_stage"').replace("spec.quad_vce_max", "spec.gm_vce_max"))
    (folder / "spec" / "values.csv").write_text((folder / "spec" / "values.csv").read_text().replace("quad_vce_max", "gm_vce_max"))
    (root / "doc" / "gm_stage_layout.png").write_bytes(b"")
    text = made(root)
    assert "| gm_vce_max | at most 1.5 | 1.29 | V | fast vdd=3.6 | extracted | met | gm_stage |" in text
    assert "![gm_stage layout](gm_stage_layout.png)" in text
    (root / "doc" / "gm_stage_layout.png").unlink()
    assert datasheet.main(["--root", str(root)]) == 1


@pytest.mark.parametrize("place", [
    "build/signoff/channel/report.json",
    "build/signoff/switch_quad/report.json",
    "build/signoff/channel/spec/values.csv",
    "build/signoff/switch_quad/spec/values.csv",
    "build/signoff/channel/spec/loops/tt/loop_gain.txt",
    "build/signoff/channel/spec/flat/fast/response.txt",
    "signoff/channel.limits.toml",
    "signoff/pending",
    "doc/switch_quad_layout.png",
    *[f"doc/{path}" for paths in datasheet.RECORDS.values() for path in paths],
])
def test_a_missing_file_fails(root, capsys, place):
    (root / place).unlink()
    fails(root, capsys, place, "missing")


@pytest.mark.parametrize("place, old, new, words", [
    ("build/signoff/channel/spec/values.csv", "0.35,mV", "0.3S,mV", ["values.csv:3", "not a number"]),
    ("build/signoff/channel/spec/values.csv", "89.8,deg", "nan,deg", ["values.csv:8", "not a finite number"]),
    ("build/signoff/channel/spec/values.csv", "89.8,deg", "89.8,deg,x", ["values.csv:8", "6 fields"]),
    ("build/signoff/channel/spec/values.csv", "vbc_max,tt,0.31,V", "vbc_peak,tt,0.31,V", ["values.csv:15", "vbc_peak"]),
    ("build/signoff/channel/spec/values.csv", "89.8,deg", "89.8,dB", ["values.csv:8", "'dB'"]),
    ("build/signoff/channel/spec/values.csv", "row,where", "row,place", ["values.csv", "header"]),
    ("build/signoff/channel/spec/values.csv", "residual_offset,tt sample 2,0.35", "residual_offset,tt sample 2,0.25",
     ["residual_offset", "0.35 in report.json"]),
    ("build/signoff/channel/spec/values.csv", "bb_flatness,tt,0.18,dB,schematic", "bb_flatness,tt,0.18,dB,configured",
     ["bb_flatness", "configured"]),
    ("build/signoff/channel/spec/values.csv", "model_hp_corner,tt,4.2,%,schematic\n", "", ["model_hp_corner", "no value in values.csv"]),
    ("build/signoff/channel/report.json", '"spec.model_hp_corner": 4.2,', "", ["model_hp_corner", "no figure in report.json"]),
    ("build/signoff/channel/report.json", '"spec.vbc_max": 0.31', '"spec.vbc_max": "0.3l"', ["spec.vbc_max", "not a number"]),
    ("build/signoff/channel/report.json", '"spec": {', '"spice": {', ["no spec check"]),
    ("build/signoff/channel/report.json", '"version"', 'version', ["not JSON"]),
    ("build/signoff/switch_quad/report.json", '"name": "switch_quad"', '"name": "channel"', ["not a report of the switch_quad run"]),
    ("build/signoff/channel/spec/flat/tt/response.txt", "5.8900000000e+01", "5.89e+01 1", ["response.txt:4", "3 columns"]),
    ("build/signoff/channel/spec/loops/tt/loop_gain.txt", "1.0000000000e+03", "1.0000000000e+O3", ["loop_gain.txt:3"]),
    ("signoff/channel.toml", "[[spec]]", "[[spec]", ["channel.toml"]),
    ("doc/model_settle.csv", "10,3.3", "10,", ["model_settle.csv:5"]),
    ("doc/model_settle.csv", "20,0.54", "2,0.54", ["model_settle.csv:", "does not rise"]),
    ("doc/gain_views.md", "| slow | 23.02 |", "| slow | 23.O2 |", ["gain_views.md", "slow", "not a number"]),
    ("doc/gain_views.md", "| Layout cost (dB) |", "| Cost (dB) |", ["gain_views.md", "Layout cost (dB)"]),
    ("doc/gain_views.md", "| fast | 22.75 | 22.12 | 0.63 | 22.05 |\n", "", ["gain_views.md", "tt, slow, fast"]),
    ("signoff/pending", "model-check                 the model is not built yet", "model-check", ["pending", "model-check"]),
])
def test_a_garbled_input_fails(root, capsys, place, old, new, words):
    edit(root, place, old, new)
    fails(root, capsys, *words)


def test_a_gain_record_with_no_table_fails(root, capsys):
    (root / "doc" / "gain_views.md").write_text("# Conversion gain\n\nThe table was lost.\n")
    fails(root, capsys, "gain_views.md", "one table headed")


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


def test_a_channel_shows_the_layouts_of_its_drawn_cells_alone(root):
    edit(root, "signoff/channel.toml", "[[bench]]", '''[library]
cells = ["bias_cell", "switch_quad"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "switch_quad"
layout = "build/gds/switch_quad.gds"

[[bench]]''')
    text = made(root)
    assert text.count("![switch_quad layout](switch_quad_layout.png)") == 1
    assert "bias_cell_layout" not in text


def test_pins_and_modes_are_tabled_with_their_rows(root):
    text = made(root)
    assert "| PD | operation |" in text
    assert "The sign-off runs hold no mode rows." in text
    edit(root, "signoff/channel.toml", "[[spec]]\n", '[[spec]]\nname = "pd_vce_max"\nfigure = "pd.vce_max_v"\nmax = 1.5\nunit = "V"\n\n'
         '[[spec]]\nname = "pd_current"\nfigure = "pd.idd_ua"\nmax = 5\nunit = "uA"\n\n[[spec]]\n')
    edit(root, "build/signoff/channel/spec/values.csv", "bb_flatness,tt,",
         "pd_current,fast,0.22,uA,layout\npd_vce_max,fast vdd=3.6,1.09,V,layout\nbb_flatness,tt,")
    edit(root, "build/signoff/channel/report.json", '"spec.vbc_max": 0.31',
         '"spec.vbc_max": 0.31,\n  "spec.pd_current": 0.22,\n  "spec.pd_vce_max": 1.09')
    text = made(root)
    assert "The sign-off runs hold no mode rows." not in text
    modes = text.split("## Pins and modes")[1].split("## Conversion gain")[0]
    current = "| pd_current | at most 5 | 0.22 | uA | fast | extracted | met | channel |"
    vce = "| pd_vce_max | at most 1.5 | 1.09 | V | fast vdd=3.6 | extracted | met | channel |"
    assert current in modes and vce in modes and modes.index(current) < modes.index(vce)
