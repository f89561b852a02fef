import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import results  # noqa: E402
from results import ResultsError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIGS = ("tests/cases/results_limits.toml", "tests/cases/results_project.toml")


def spec_copy(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "results_spec", folder)
    return folder


def section(folder):
    return results.characteristics(folder, configs=CONFIGS)


def line_of(lines, name):
    hits = [line for line in lines if line.startswith(f"| {name} ")]
    assert len(hits) == 1, name
    return [c.strip() for c in hits[0][2:-2].split(" | ")]


def test_worst_picks_by_limit_in_either_order():
    assert results.worst([2.42, 1.627], 1.5, None) == 1.627
    assert results.worst([1.627, 2.42], 1.5, None) == 1.627
    assert results.worst([2.42, 2.59], None, 4) == 2.59
    assert results.worst([2.59, 2.42], None, 4) == 2.59
    # both limits: the smaller margin, 0.05 to the top against 0.1 to the bottom
    assert results.worst([1.3, 2.15], 1.2, 2.2) == 2.15
    assert results.worst([2.15, 1.3], 1.2, 2.2) == 2.15
    assert results.worst([2.0, 0.9], 1.2, 2.2) == 0.9
    with pytest.raises(ResultsError):
        results.worst([1.0], None, None)


def test_corners_and_a_stray_place():
    pairs = [("tt temp=-40", 2.8223), ("tt temp=125", 2.8339), ("ss_hot sample 3", 2.674)]
    assert results.by_corner(pairs, None, 3.12, ["tt", "ss_hot"]) == {"tt": 2.8339, "ss_hot": 2.674}
    with pytest.raises(ResultsError):
        results.by_corner([("fs_cold temp=-40", 2.9)], None, 3.12, ["tt", "ss_hot"])


def test_limits_read():
    assert results.read_limit("at least 1.5") == (1.5, None)
    assert results.read_limit("at most -40") == (None, -40.0)
    assert results.read_limit("at least 1.2, at most 2.2") == (1.2, 2.2)
    for bad in ("", "no limit", "below 3"):
        with pytest.raises(ResultsError):
            results.read_limit(bad)


def test_characteristics_known_answer(tmp_path):
    lines = section(spec_copy(tmp_path))
    assert lines[0] == results.BEGIN and lines[-1] == results.END
    assert "| row | characteristic | limit | tt | ss_hot | unit | worst at | status | kind, bench |" in lines
    # two rows share a text: each takes the line with its own limit and its own worst at each corner
    assert line_of(lines, "bw_min")[3:5] == ["2.42", "1.627"]
    assert line_of(lines, "bw_max")[3:5] == ["2.59", "2.32"]
    fmin = line_of(lines, "osc_fmin")
    assert fmin[3:7] == ["2.8339", "2.6867", "GHz", "tt temp=125"] and fmin[7] == "met"
    assert fmin[8].startswith("schematic") and fmin[8].endswith(", osc")
    stretch = line_of(lines, "jitter_stretch (stretch)")
    assert stretch[3:5] == ["0.3386", "0.407"] and stretch[7] == "met" and "estimate" in stretch[8]
    c2 = line_of(lines, "c2_total (project)")
    assert c2[1] == r"C2 in total with the varactors' \|load\| on vctrl" and c2[2] == "at least 1.2, at most 2.2"
    assert c2[3:5] == ["1.8398", "1.4965"]
    assert "drawn array's own run was not found" in lines[2]


def test_array_rows_added(tmp_path):
    folder = spec_copy(tmp_path)
    array = tmp_path / "array"
    array.mkdir()
    (array / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| lead of each coupling gate | at least 30, at most 60 | 53.053 | deg | ss_hot | 37.231 | 53.053 | met |\n")
    (array / "values.csv").write_text("row,where,value,unit,netlist\nlead,tt,45.2,deg,layout\n"
                                      "lead,ss_hot,53.053,deg,layout\nlead,ss_hot,37.231,deg,layout\n")
    (tmp_path / "array.toml").write_text('[[spec]]\nname = "lead"\nfigure = "lead.lead_deg"\nmin = 30\nmax = 60\n'
                                         'unit = "deg"\nabout = "lead of each coupling gate"\n')
    lines = results.characteristics(folder, array, configs=CONFIGS, array_config=str(tmp_path / "array.toml"))
    lead = line_of(lines, "lead")
    # 37.231 is 7.2 from 30, 53.053 is 6.9 from 60
    assert lead[3:5] == ["45.2", "53.053"] and lead[8] == "extracted array alone, lead"


def test_pivot_keeps_both_values_of_a_place(tmp_path):
    table, places = results.pivot(CASES / "results_spec" / "values.csv")
    assert table["bw_min"]["tt"] == "2.42, 2.59" and table["bw_min"]["ss_hot"] == "1.627, 2.32"
    assert places[:2] == ["tt temp=-40", "tt temp=125"]


@pytest.mark.parametrize("garble", [
    lambda f: (f / "table.md").unlink(),
    lambda f: (f / "values.csv").unlink(),
    lambda f: (f / "table.md").write_text("| Row | Limit |\n|---|---|\n| a | at most 1 |\n"),
    lambda f: (f / "table.md").write_text((f / "table.md").read_text().replace(" | GHz |", " |", 1)),
    lambda f: (f / "table.md").write_text((f / "table.md").read_text().replace("at most 3.12", "at most 3.2")),
    lambda f: (f / "table.md").write_text((f / "table.md").read_text().replace("lowest band", "lowest bands")),
    lambda f: (f / "table.md").write_text("\n".join((f / "table.md").read_text().splitlines()[:-1]) + "\n"),
    lambda f: (f / "values.csv").write_text((f / "values.csv").read_text().replace("2.8223", "n/a")),
    lambda f: (f / "values.csv").write_text((f / "values.csv").read_text().replace("row,where", "name,place")),
    lambda f: (f / "values.csv").write_text((f / "values.csv").read_text().replace("ss_hot temp=-40", "sf temp=-40")),
], ids=["no table", "no values", "short header", "short line", "limit changed", "text changed", "row missing",
        "value garbled", "columns renamed", "stray corner"])
def test_garbled_run_fails(tmp_path, garble):
    folder = spec_copy(tmp_path)
    garble(folder)
    with pytest.raises(ResultsError):
        section(folder)


def test_replace_section_keeps_the_rest():
    text = f"# Datasheet\n\nbefore\n{results.BEGIN}\nold table\n{results.END}\nafter\n"
    new = results.replace_section(text, [results.BEGIN, "new table", results.END])
    assert new == f"# Datasheet\n\nbefore\n{results.BEGIN}\nnew table\n{results.END}\nafter\n"


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{results.BEGIN}\nold\n",
    f"{results.END}\nold\n{results.BEGIN}\n",
    f"{results.BEGIN}\n{results.END}\n{results.BEGIN}\n{results.END}\n",
], ids=["none", "no end", "reversed", "twice"])
def test_replace_section_needs_its_markers(text):
    with pytest.raises(ResultsError):
        results.replace_section(text, [results.BEGIN, results.END])


def test_readme_results_known_answer(tmp_path):
    lines = results.readme_results(spec_copy(tmp_path), configs=CONFIGS)
    assert lines[0] == results.README_BEGIN and lines[-1] == results.README_END
    assert "| row | limit | tt | ss_hot | unit | status | kind, bench |" in lines
    # the same worst figure at each corner as the datasheet's table, each row with its own limit
    assert line_of(lines, "bw_min")[1:5] == ["at least 1.5", "2.42", "1.627", "MHz"]
    assert line_of(lines, "bw_max")[1:5] == ["at most 4", "2.59", "2.32", "MHz"]
    fmin = line_of(lines, "osc_fmin")
    assert fmin[2:6] == ["2.8339", "2.6867", "GHz", "met"] and fmin[6].endswith(", osc")
    assert line_of(lines, "c2_total (project)")[2:4] == ["1.8398", "1.4965"]
    assert line_of(lines, "jitter_stretch (stretch)")[2:4] == ["0.3386", "0.407"]
    sheet = section(spec_copy(tmp_path / "again"))
    for name in ("bw_min", "bw_max", "osc_fmin", "c2_total (project)", "jitter_stretch (stretch)"):
        assert line_of(lines, name)[2:4] == line_of(sheet, name)[3:5]


def test_a_row_without_a_figure_fails(tmp_path):
    folder = spec_copy(tmp_path)
    kept = [line for line in (folder / "values.csv").read_text().splitlines() if not line.startswith("bw_max,")]
    (folder / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(ResultsError, match="bw_max"):
        results.readme_results(folder, configs=CONFIGS)
    with pytest.raises(ResultsError, match="bw_max"):
        section(folder)


@pytest.mark.parametrize("text", [
    "# Lecor\n\nno markers\n",
    f"# Lecor\n{results.README_BEGIN}\nold\n",
    f"# Lecor\n{results.README_END}\nold\n{results.README_BEGIN}\n",
    f"# Lecor\n{results.BEGIN}\nold\n{results.END}\n",
], ids=["none", "no end", "reversed", "the datasheet's markers"])
def test_readme_needs_its_markers(text):
    with pytest.raises(ResultsError):
        results.replace_section(text, [results.README_BEGIN, results.README_END],
                                results.README_BEGIN, results.README_END)


def test_readme_section_replaced_and_the_rest_kept():
    text = f"# Lecor\n\nbefore\n{results.README_BEGIN}\nold table\n{results.README_END}\nafter\n"
    new = results.replace_section(text, [results.README_BEGIN, "new table", results.README_END],
                                  results.README_BEGIN, results.README_END)
    assert new == f"# Lecor\n\nbefore\n{results.README_BEGIN}\nnew table\n{results.README_END}\nafter\n"


def test_main_writes_nothing_when_the_readme_has_no_markers(tmp_path, monkeypatch):
    folder = spec_copy(tmp_path)
    sheet_of, readme_of = results.characteristics, results.readme_results
    monkeypatch.setattr(results, "characteristics", lambda spec, array: sheet_of(spec, configs=CONFIGS))
    monkeypatch.setattr(results, "readme_results", lambda spec, array: readme_of(spec, configs=CONFIGS))
    out, sheet, readme = tmp_path / "results.md", tmp_path / "datasheet.md", tmp_path / "README.md"
    out.write_text("old results\n")
    sheet.write_text(f"# Datasheet\n{results.BEGIN}\nold\n{results.END}\n")
    readme.write_text("# Lecor\n\nno markers\n")
    with pytest.raises(ResultsError):
        results.main(folder, out, sheet, readme)
    assert out.read_text() == "old results\n"
    assert sheet.read_text() == f"# Datasheet\n{results.BEGIN}\nold\n{results.END}\n"
    readme.write_text(f"# Lecor\n{results.README_BEGIN}\nold\n{results.README_END}\nafter\n")
    results.main(folder, out, sheet, readme)
    assert line_of(readme.read_text().splitlines(), "bw_min")[2:4] == ["2.42", "1.627"]
    assert readme.read_text().endswith(f"{results.README_END}\nafter\n")
    assert line_of(sheet.read_text().splitlines(), "bw_min")[3:5] == ["2.42", "1.627"]
