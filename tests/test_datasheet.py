import json
import os

import pytest

from benches import datasheet

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0

[[spec]]
name = "settling"
figure = "settle.t_settle_ns"
max = 300
unit = "ns"
about = "Settling at gain 4"

[[spec]]
name = "dynamic_range"
figure = "model.dr_db"
min = 110
unit = "dB"
at = {temp = 70}
about = "Dynamic range at 70 C"
"""

CONFIG = """
include = "signoff/column.limits.toml"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[bench]]
name = "ls"
deck = "benches/ls.sp"

[[spec]]
name = "ls_delay"
figure = "ls.t_delay_ns"
max = 20
unit = "ns"
samples = 2
corners = ["ss_cold"]
about = "Level shifter delay"
"""

VALUES = """row,where,value,unit,netlist
settling,tt,179.185,ns,schematic
settling,ss_cold,197.759,ns,schematic
dynamic_range,tt temp=70,121.5,dB,schematic
dynamic_range,ss_cold temp=70,118.25,dB,schematic
ls_delay,ss_cold sample 1,2.767,ns,schematic
ls_delay,ss_cold sample 2,2.795,ns,schematic
"""

CELLS = "* The cells of bench X\n* gainstage, extracted by Magic\n.subckt gainstage A B\n.ends\n* bias\n.subckt bias A\n.ends\n"
FOLDERS = ["settle/tt", "settle/ss_cold", "model/tt_temp_70", "model/ss_cold_temp_70",
           "ls/ss_cold_sample_1", "ls/ss_cold_sample_2"]
PAGE = "# Column\n\nText before.\n\n" + datasheet.BEGIN + "\nold table\n" + datasheet.END + "\n\nText after.\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "commit_of", lambda root: "0123abc")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "column.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "column.toml").write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "column"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": {}}))
    for folder in FOLDERS:
        (run / "spec" / folder).mkdir(parents=True)
        (run / "spec" / folder / "cells.spice").write_text(CELLS)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.md").write_text(PAGE)
    return tmp_path


def write(project):
    datasheet.write_table(str(project), str(project / "build" / "signoff"), str(project / "doc" / "datasheet.md"))
    return (project / "doc" / "datasheet.md").read_text()


def test_table_between_markers(project):
    text = write(project)
    assert text.startswith("# Column\n\nText before.\n\n" + datasheet.BEGIN)
    assert text.endswith(datasheet.END + "\n\nText after.\n")
    assert "old table" not in text
    assert "| settling | at most 300 ns | 179.2 | 197.8 | schematic, gainstage extracted |" in text
    assert "| dynamic_range | at least 110 dB | 121.5 (70 C) | 118.2 (70 C) | model" in text
    assert "| ls_delay | at most 20 ns |  | 2.767 to 2.795 (2 samples) |" in text
    assert "verdict OPEN" in text and "0123abc" in text


def test_row_without_figure_fails(project):
    values = project / "build" / "signoff" / "column" / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in VALUES.splitlines() if not line.startswith("dynamic_range")))
    with pytest.raises(datasheet.DatasheetError, match="dynamic_range: no figure"):
        write(project)
    assert "old table" in (project / "doc" / "datasheet.md").read_text()


def test_missing_corner_fails(project):
    values = project / "build" / "signoff" / "column" / "spec" / "values.csv"
    values.write_text(VALUES.replace("settling,ss_cold,197.759,ns,schematic\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="settling: no figure at ss_cold"):
        write(project)


def test_unknown_row_in_values_fails(project):
    values = project / "build" / "signoff" / "column" / "spec" / "values.csv"
    values.write_text(VALUES + "old_row,tt,1.0,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="old_row"):
        write(project)


def test_missing_run_folder_fails(project):
    folder = project / "build" / "signoff" / "column" / "spec" / "settle" / "ss_cold"
    (folder / "cells.spice").unlink()
    folder.rmdir()
    with pytest.raises(datasheet.DatasheetError, match="settling: no run folder"):
        write(project)


def test_no_source_fails(project):
    (project / "build" / "signoff" / "column" / "spec" / "settle" / "tt" / "cells.spice").unlink()
    (project / "build" / "signoff" / "column" / "spec" / "settle" / "ss_cold" / "cells.spice").unlink()
    with pytest.raises(datasheet.DatasheetError, match="settling: no source"):
        write(project)


@pytest.mark.parametrize("name, text, message", [
    ("build/signoff/column/spec/values.csv", None, "cannot read"),
    ("build/signoff/column/spec/values.csv", VALUES.replace("179.185", "fast"), "not a number"),
    ("build/signoff/column/spec/values.csv", "row,value\n", "header"),
    ("build/signoff/column/report.json", "{\"verdict\": ", "not valid JSON"),
    ("signoff/column.limits.toml", LIMITS + "\n[[spec]\n", "not valid TOML"),
    ("doc/datasheet.md", "# Column\n\nno markers\n", "markers|needs exactly one"),
])
def test_missing_or_garbled_file_fails(project, name, text, message):
    path = project / name
    if text is None:
        os.remove(path)
    else:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        write(project)


def test_sample_range_in_either_order(project):
    values = project / "build" / "signoff" / "column" / "spec" / "values.csv"
    values.write_text(VALUES.replace("ls_delay,ss_cold sample 1,2.767", "ls_delay,ss_cold sample 1,2.811"))
    assert "| 2.795 to 2.811 (2 samples) |" in write(project)


def test_own_extracted_netlist_is_layout(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "cells.spice").write_text("* The cells of bench core_settle\n* gainstage, extracted by the project\n"
                                        "* gainstage\n.subckt gainstage X VOUT\n.ends\n")
    assert datasheet.netlist_of(str(folder)) == "extracted layout"
    (folder / "cells.spice").write_text("* The cells of bench settle\n* gainstage, extracted by the project\n"
                                        "* gainstage\n* cds\n")
    assert datasheet.netlist_of(str(folder)) == "schematic, gainstage extracted"
