import copy
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from epsilon_sheet import cli, gate_rc, manifest, sheet
from epsilon_sheet.config import Corner
from epsilon_sheet.gate_rc import GateRcError
from epsilon_sheet.sheet import SheetError

CASE = Path(__file__).parent / "cases" / "sheet"
CELL = "sky130_fd_sc_hd__nand3_2"
WARM = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
COLD = Corner("tt_n55C_1v80", "tt", 1.8, -55.0)
CORNERS = [WARM, COLD]
REPORT = Path("signoff") / "hd" / "report.json"


@pytest.fixture
def build(tmp_path):
    """A copy of the hand-made build, so that a test may change its files."""
    target = tmp_path / "build"
    shutil.copytree(CASE / "tree", target)
    return target


def write(build, out):
    return sheet.write(build, out, CORNERS, [CELL], build / REPORT, CASE / "pending", "hd")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The page of the unchanged case, written once for the tests that only read it."""
    folder = tmp_path_factory.mktemp("written")
    shutil.copytree(CASE / "tree", folder / "build")
    target, images = write(folder / "build", folder / "sheet")
    return target.read_text(), images


def section(text, heading):
    """The lines under a heading, up to the next heading of any level."""
    lines = text.splitlines()
    start = lines.index(heading) + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[start:end]


def tables(lines):
    """Every table in lines, each as its body rows, and each row as a list of cells."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("|---"):
            found.append([])
        elif line.startswith("| ") and found and index > 0 and lines[index - 1].startswith("|"):
            if index + 1 < len(lines) and lines[index + 1].startswith("|---"):
                continue
            found[-1].append([cell.strip() for cell in line.strip("|").split("|")])
    return found


def rows(lines, number=0):
    return tables(lines)[number]


def row_of(text, heading, *leading):
    found = [row for row in rows(section(text, heading)) if tuple(row[:len(leading)]) == leading]
    assert len(found) == 1, f"{leading} under {heading}: {found}"
    return found[0]


# page

def test_the_first_line_names_the_command(written):
    text, _ = written
    assert text.splitlines()[0].startswith("*Written by `ep sheet`")


def test_the_verdict_and_the_pending_rows_come_first(written):
    text, _ = written
    assert "gave the verdict OPEN, and signoff/pending holds 3 rows" in section(text, "## Sign-off")[1]
    assert text.index("## Sign-off") < text.index("## Unit of effort") < text.index("## Flight cells")


def test_unit_of_effort_against_hand_values(written):
    text, _ = written
    assert row_of(text, "## Unit of effort", "tt_025C_1v80") == ["tt_025C_1v80", "10.00", "0.500", "45.00", "15.00"]
    terms = rows(section(text, "## Unit of effort"), 1)
    assert ["tt_025C_1v80", "sky130_fd_pr__nfet_01v8", "0.720", "B", "+0.200"] in terms
    assert ["tt_025C_1v80", "sky130_fd_pr__pfet_01v8_hvt", "0.864", "A", "+0.040"] in terms
    assert ["tt_n55C_1v80†", "sky130_fd_pr__pfet_01v8_hvt", "1.022†", "A", "-0.135†"] in terms


def test_every_column_of_an_entry_against_hand_values(written):
    text, _ = written
    # A = 0.18 lies above 0.15, so alpha' = 0.36 / 0.18 is given alone
    assert row_of(text, "#### nand3_2 at tt_025C_1v80", "A→Y", "B&C", "rise") == [
        "A→Y", "B&C", "rise", "1.250", "2.500", "1.125", "2.250", "1.000", "+0.360 (B)", "2.000", "0.125", "0.250",
        "4.00", "0.625", "+0.0125", "-0.0250", "2.750"]


def test_kappa_zero_without_a_second_term_is_the_document_form_and_a_small_term_hides_alpha_prime(written):
    text, _ = written
    row = row_of(text, "#### nand3_2 at tt_025C_1v80", "B→Y", "A&C", "fall")
    assert row[8:12] == ["+0.200 (A)", "—", "0.000", "0, the document's form"]


def test_a_listed_le_gp_entry_keeps_its_figures_with_delta_g_and_delta_p_marked(written):
    text, _ = written
    row = row_of(text, "#### nand3_2 at tt_025C_1v80", "B→Y", "A&C", "fall")
    assert row[3:8] == ["0.875", "1.750", "0.750", "1.500", "0.998"]
    assert row[13:] == ["0.500", "+0.1250‡", "-0.2500‡", "0.875"]
    unmarked = row_of(text, "#### nand3_2 at tt_025C_1v80", "A→Y", "B&C", "rise")
    assert not any("‡" in cell for cell in unmarked)


def test_a_listed_le_unseen_entry_appears_only_under_entries_left_out(written):
    text, _ = written
    table = rows(section(text, "#### nand3_2 at tt_025C_1v80"))
    assert [row[:3] for row in table] == [["A→Y", "B&C", "rise"], ["B→Y", "A&C", "fall"]]
    assert rows(section(text, "## Entries left out")) == [
        ["tt_025C_1v80", "nand3_2/A-Y/B&C/fall", "1.250", "h = 1, t_in = 48.0 ps", "47.5", "50.0"]]
    # a key names one corner, so the same entry is printed at -55 C
    assert row_of(text, "#### nand3_2 at tt_n55C_1v80, extrapolated (†)", "A→Y", "B&C", "fall")[3] == "0.800†"


def test_every_figure_at_minus_55_carries_the_mark_and_the_heading_says_why(written):
    text, _ = written
    heading = "#### nand3_2 at tt_n55C_1v80, extrapolated (†)"
    lines = section(text, heading)
    assert "outside the device models' -40 to 125 C range" in lines[1]
    row = row_of(text, heading, "A→Y", "B&C", "rise")
    assert row == ["A→Y", "B&C", "rise", "1.500†", "2.750†", "1.250†", "2.500†", "1.000†", "+0.050† (B)", "—",
                   "0.250†", "0.125†", "4.25†", "0.750†", "+0.0200†", "-0.0300†", "2.250†"]
    for row in rows(lines):
        assert all(cell.endswith("†") or "†" in cell for cell in row[3:] if cell != "—"), row
    ladders = tables(section(text, "### Gate resistance at tt_n55C_1v80, extrapolated (†)"))
    for row in ladders[0]:
        assert all("†" in cell for cell in row[1:]), row
    for row in ladders[1]:
        assert all("†" in cell for cell in row[2:]), row
    assert "†" not in "".join(section(text, "#### nand3_2 at tt_025C_1v80"))


def test_the_gate_rc_share_against_the_ladder_record_by_hand(written):
    text, _ = written
    record = json.loads((CASE / "tree" / "gate_rc" / "tt_025C_1v80.json").read_text())
    ladder = next(entry for entry in record["ladders"] if entry["splits"] == 64 and entry["branches"] == 1)
    assert ladder["dt_s"]["rise"] / ladder["delay_s"]["rise"] == pytest.approx(45 / 120, abs=0)
    table = rows(section(text, "### Gate resistance at tt_025C_1v80"), 1)
    # rise: 45 / (75 + 45) and 17 / (75 + 17); fall: 10 / (30 + 10) and 15 / (30 + 15)
    assert table[0] == ["1", "rise", "45.00", "17.00", "35.00", "37.5%", "18.5%"]
    assert table[1] == ["1", "fall", "10.00", "15.00", "31.00", "25.0%", "33.3%"]


def test_the_gate_rc_section_gives_resistance_capacitance_rows_and_the_document_27_percent(written):
    text, _ = written
    lines = section(text, "### Gate resistance at tt_025C_1v80")
    assert rows(lines)[:2] == [["N (sky130_fd_pr__nfet_01v8)", "3000", "15.00"],
                               ["P (sky130_fd_pr__pfet_01v8_hvt)", "5000", "17.50"]]
    joined = " ".join(lines)
    assert "ladder_closed_form stands at fail in the sign-off run, and the gate-rc bench measured 62.2% here" in joined
    assert "ladder_branch_scaling stands at fail" in joined and "16.5%" in joined
    assert "worst deviation is 27%" in joined


def test_the_page_names_its_inputs_by_content_and_no_commit(written):
    build = CASE / "tree"
    text, _ = written
    table = dict((row[0], row[1].strip("`")) for row in rows(section(text, "## Inputs")))
    assert table["model/tt_025C_1v80.json"] == manifest.file_digest(build / "model" / "tt_025C_1v80.json")
    assert table["gate_rc/tt_n55C_1v80.json"] == manifest.file_digest(build / "gate_rc" / "tt_n55C_1v80.json")
    assert table[f"bench/le/tt_025C_1v80/{CELL}.json"] == manifest.file_digest(
        build / "bench" / "le" / "tt_025C_1v80" / f"{CELL}.json")
    report = json.loads((build / REPORT).read_text())
    assert table["signoff's report.json, in canonical form"] == sheet.report_digest(report)
    assert "git" not in text and "describe" not in text
    assert "444444444444" in text and "888888888888" in text


def test_the_page_does_not_depend_on_the_folder_it_is_written_to(build, tmp_path):
    first, _ = write(build, tmp_path / "one")
    second, _ = write(build, tmp_path / "deeper" / "two")
    assert first.read_bytes() == second.read_bytes()


# figures

def test_a_value_on_a_bin_edge_counts_in_the_bin_above():
    assert [sheet.bin_index(value, 0.1) for value in (0.0, 0.1, 0.2, 0.3, 0.7, 1.0)] == [0, 1, 2, 3, 7, 10]
    assert sheet.bin_index(0.29999, 0.1) == 2
    assert sheet.bin_index(-0.1, 0.1) == -1
    assert sheet.bin_index(-0.05, 0.1) == -1
    assert sheet.bin_index(0.015, 0.005) == 3


def test_histogram_counts_on_bin_edges_over_shared_bins():
    starts, counts = sheet.histogram({"model": [0.1, 0.2, 0.2, 0.3], "document": [0.3, 0.5]}, 0.1)
    assert starts == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5], abs=1e-12)
    assert counts == {"model": [1, 2, 1, 0, 0], "document": [0, 0, 1, 0, 1]}
    # the held-out errors of the case fall on 0.1-edges: 0.625 and 1.25 in bins 6 and 12, 0.5 in bin 5
    starts, counts = sheet.histogram({"model": [0.625, 1.25, 0.5]}, sheet.HELD_OUT_BIN)
    assert starts[0] == pytest.approx(0.5, abs=1e-12) and counts["model"] == [1, 1, 0, 0, 0, 0, 0, 1]


def test_histogram_refuses_what_cannot_be_binned():
    with pytest.raises(SheetError, match="cannot be binned"):
        sheet.histogram({"model": [0.1, float("nan")]}, 0.1)
    with pytest.raises(SheetError, match="not positive"):
        sheet.histogram({"model": [0.1]}, 0.0)


def test_clipping_moves_far_errors_into_the_end_bins():
    assert sheet.clipped([-77169.0, -100.0, 5.0, 99.0, 250.0], 100.0, 2.0) == [-100.0, -100.0, 5.0, 98.0, 98.0]


def test_a_png_written_twice_is_the_same_bytes():
    series = {"model": [0.1, 0.2, 0.2], "document's form": [0.3, 1.0]}
    first = sheet.histogram_png("held-out error at nokit", series, 0.1, "units of the bound")
    second = sheet.histogram_png("held-out error at nokit", series, 0.1, "units of the bound")
    assert first[:8] == b"\x89PNG\r\n\x1a\n"
    assert first == second
    assert b"Software" not in first and b"Creation" not in first


def test_the_whole_sheet_written_twice_is_the_same_bytes(build, tmp_path):
    first, images = write(build, tmp_path / "one")
    second, again = write(build, tmp_path / "two")
    assert [path.name for path in images] == [path.name for path in again]
    assert first.read_bytes() == second.read_bytes()
    for one, two in zip(images, again):
        assert one.read_bytes() == two.read_bytes(), one.name
    assert {path.name for path in images} == {
        "held_out_tt_025C_1v80.png", "gp_tt_025C_1v80.png", "ladder_tt_025C_1v80.png",
        "liberty_kit_tt_025C_1v80.png", "liberty_ngspice_tt_025C_1v80.png", "held_out_tt_n55C_1v80.png",
        "gp_tt_n55C_1v80.png", "ladder_tt_n55C_1v80.png", "liberty_ngspice_tt_n55C_1v80.png"}


def test_the_liberty_errors_come_from_the_reference_table_and_the_arcs_items(build):
    reference = sheet.read_reference(build / "signoff" / "hd" / "models" / "reference.tt_025C_1v80.csv")
    assert reference == {CELL: pytest.approx([10.0, -5.0, 0.0], abs=1e-9)}
    report = json.loads((build / REPORT).read_text())
    assert sheet.arcs_errors(report, "report.json", "tt_025C_1v80") == {CELL: pytest.approx([0.5, -1.0, 1.5],
                                                                                           abs=1e-9)}
    assert sheet.arcs_errors(report, "report.json", "tt_n55C_1v80") == {CELL: pytest.approx([0.0, 2.0], abs=1e-9)}


# the report's name

def test_reports_that_differ_only_in_seconds_have_one_digest(build):
    report = json.loads((build / REPORT).read_text())
    slower = copy.deepcopy(report)
    slower["checks"]["arcs"]["seconds"] = 312.25
    slower["checks"]["spec"]["seconds"] = 0.5
    assert json.dumps(slower) != json.dumps(report)
    assert sheet.report_digest(slower) == sheet.report_digest(report)


def test_reports_that_list_named_items_in_another_order_have_one_digest(build):
    report = json.loads((build / REPORT).read_text())
    items = report["checks"]["spec"]["items"]
    assert len({item["name"] for item in items}) > 1
    turned = copy.deepcopy(report)
    turned["checks"]["spec"]["items"].reverse()
    assert json.dumps(turned) != json.dumps(report)
    assert sheet.report_digest(turned) == sheet.report_digest(report)


def test_items_of_one_name_in_either_order_have_one_digest():
    first = {"items": [{"name": "x", "status": "pass"}, {"name": "x", "status": "fail"}]}
    second = {"items": [{"name": "x", "status": "fail"}, {"name": "x", "status": "pass"}]}
    assert sheet.report_digest(first) == sheet.report_digest(second)
    assert sheet.report_digest(first) != sheet.report_digest({"items": [{"name": "x", "status": "pass"}] * 2})


def test_a_list_of_plain_values_keeps_its_order():
    assert sheet.report_digest({"values": [1, 2]}) != sheet.report_digest({"values": [2, 1]})


def test_reports_that_differ_in_a_figure_have_different_digests(build):
    report = json.loads((build / REPORT).read_text())
    moved = copy.deepcopy(report)
    moved["checks"]["arcs"]["items"][0]["table_ps"] += 0.001
    assert sheet.report_digest(moved) != sheet.report_digest(report)
    renamed = copy.deepcopy(report)
    renamed["checks"]["spec"]["items"][1]["status"] = "pass"
    assert sheet.report_digest(renamed) != sheet.report_digest(report)


# refusals

def refused(build, tmp_path, pattern):
    out = tmp_path / "refused"
    with pytest.raises(SheetError, match=pattern):
        write(build, out)
    assert not out.exists(), "a refused sheet wrote files"


def change_one_byte(path, old, new):
    data = path.read_bytes()
    assert len(old) == len(new) == 1 and data.count(old) >= 1
    index = data.index(old)
    path.write_bytes(data[:index] + new + data[index + 1:])


def test_a_missing_report_is_refused(build, tmp_path):
    (build / REPORT).unlink()
    refused(build, tmp_path, r"report\.json is missing: run signoff run before ep sheet")


def test_a_garbled_report_is_refused(build, tmp_path):
    text = (build / REPORT).read_text()
    (build / REPORT).write_text(text[: len(text) // 2])
    refused(build, tmp_path, r"report\.json does not parse")


def test_a_report_without_inputs_is_refused(build, tmp_path):
    report = json.loads((build / REPORT).read_text())
    del report["inputs"]
    (build / REPORT).write_text(json.dumps(report))
    refused(build, tmp_path, r"report\.json holds no inputs of a signoff report")


def test_a_missing_bench_record_is_refused(build, tmp_path):
    (build / "bench" / "le" / "tt_n55C_1v80" / f"{CELL}.json").unlink()
    refused(build, tmp_path, rf"tt_n55C_1v80/{CELL}\.json is missing: signoff run writes it through ep bench le")


def test_a_garbled_bench_record_is_refused(build, tmp_path):
    path = build / "bench" / "le" / "tt_025C_1v80" / f"{CELL}.json"
    path.write_text(path.read_text().replace('"listed"', '"kept"'))
    refused(build, tmp_path, rf"tt_025C_1v80/{CELL}\.json does not hold an le bench record")


def test_a_bench_record_without_an_entry_of_the_model_is_refused(build, tmp_path):
    path = build / "bench" / "le" / "tt_025C_1v80" / f"{CELL}.json"
    record = json.loads(path.read_text())
    del record["entries"]["nand3_2/B-Y/A&C/fall"]
    path.write_text(json.dumps(record))
    refused(build, tmp_path, rf"tt_025C_1v80/{CELL}\.json holds no bench figures of nand3_2/B-Y/A&C/fall")


def test_a_bench_record_with_a_garbled_held_out_point_is_refused(build, tmp_path):
    path = build / "bench" / "le" / "tt_025C_1v80" / f"{CELL}.json"
    record = json.loads(path.read_text())
    del record["entries"]["nand3_2/A-Y/B&C/fall"]["unseen"][1]["t_ngspice_s"]
    path.write_text(json.dumps(record))
    refused(build, tmp_path, rf"tt_025C_1v80/{CELL}\.json: the bench figures of nand3_2/A-Y/B&C/fall are garbled")


def test_a_gate_rc_file_without_the_shorted_ladder_is_refused(build, tmp_path):
    path = build / "gate_rc" / "tt_025C_1v80.json"
    record = json.loads(path.read_text())
    del record["shorted"]["I=2"]
    path.write_text(json.dumps(record))
    bench_path = build / "bench" / "gate_rc" / "tt_025C_1v80.json"
    bench = json.loads(bench_path.read_text())
    bench["gate_rc_file"]["sha256"] = manifest.file_digest(path)
    bench_path.write_text(json.dumps(bench))
    refused(build, tmp_path, r"gate_rc/tt_025C_1v80\.json does not hold a gate_rc record")


def test_a_missing_gate_rc_bench_record_is_refused(build, tmp_path):
    (build / "bench" / "gate_rc" / "tt_025C_1v80.json").unlink()
    refused(build, tmp_path, r"bench/gate_rc/tt_025C_1v80\.json is missing")


def test_a_gate_rc_bench_record_without_the_file_sha256_is_refused(build, tmp_path):
    path = build / "bench" / "gate_rc" / "tt_025C_1v80.json"
    record = json.loads(path.read_text())
    del record["gate_rc_file"]
    path.write_text(json.dumps(record))
    refused(build, tmp_path, r"bench/gate_rc/tt_025C_1v80\.json holds no sha256 of the build's gate_rc file")


@pytest.mark.parametrize("column", ["kappa", "c_in_f", "g"])
def test_a_model_entry_that_lacks_a_column_is_refused(build, tmp_path, column):
    path = build / "model" / "tt_n55C_1v80.json"
    model = json.loads(path.read_text())
    del model["cells"][CELL]["entries"]["nand3_2/A-Y/B&C/fall"][column]
    path.write_text(json.dumps(model))
    refused(build, tmp_path, rf"model/tt_n55C_1v80\.json: entry nand3_2/A-Y/B&C/fall lacks the columns {column}")


def test_a_model_entry_whose_column_is_not_a_number_is_refused(build, tmp_path):
    path = build / "model" / "tt_025C_1v80.json"
    model = json.loads(path.read_text())
    model["cells"][CELL]["entries"]["nand3_2/A-Y/B&C/rise"]["alpha"] = None
    path.write_text(json.dumps(model))
    refused(build, tmp_path, r"model/tt_025C_1v80\.json: entry nand3_2/A-Y/B&C/rise holds alpha = None")


def test_a_missing_model_file_is_refused(build, tmp_path):
    (build / "model" / "tt_025C_1v80.json").unlink()
    refused(build, tmp_path, r"model/tt_025C_1v80\.json is missing: run ep fit")


# a byte changed after the sign-off run

def test_a_liberty_changed_after_sign_off_is_refused(build, tmp_path):
    change_one_byte(build / "lib" / "tt_025C_1v80.lib", b"t", b"T")
    refused(build, tmp_path, r"lib/tt_025C_1v80\.lib has sha256 \w+, and \S*report\.json judged \w+")


def test_a_model_changed_after_sign_off_is_refused(build, tmp_path):
    # 1.25 becomes 1.26 in the first entry's g, and the file still parses
    change_one_byte(build / "model" / "tt_025C_1v80.json", b"5", b"6")
    json.loads((build / "model" / "tt_025C_1v80.json").read_text())
    refused(build, tmp_path, rf"tt_025C_1v80/{CELL}\.json judged a model file of sha256 \w+, and "
                             rf"\S*model/tt_025C_1v80\.json is \w+")


def test_a_gate_rc_file_changed_after_sign_off_is_refused(build, tmp_path):
    change_one_byte(build / "gate_rc" / "tt_n55C_1v80.json", b"7", b"6")
    json.loads((build / "gate_rc" / "tt_n55C_1v80.json").read_text())
    refused(build, tmp_path, r"bench/gate_rc/tt_n55C_1v80\.json ran beside a gate_rc file of sha256 \w+, and "
                             r"\S*gate_rc/tt_n55C_1v80\.json is \w+")


def test_a_report_that_lists_no_liberty_of_a_corner_is_refused(build, tmp_path):
    report = json.loads((build / REPORT).read_text())
    del report["inputs"]["build/lib/tt_n55C_1v80.lib"]
    (build / REPORT).write_text(json.dumps(report))
    refused(build, tmp_path, r"report\.json lists 0 Liberty files of tt_n55C_1v80 under inputs, not one")


def test_the_command_writes_the_page_of_its_build(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli.config, "flight_cells", lambda: [CELL])
    out = tmp_path / "doc" / "sheet"
    status = cli.main(["--config", str(CASE / "hd.toml"), "--build", str(build), "sheet", "--out", str(out),
                       "--pending", str(CASE / "pending")])
    assert status == 0, capsys.readouterr().err
    assert f"{out / 'datasheet.md'}: 2 corners, 9 figures" in capsys.readouterr().out
    target, _ = write(build, tmp_path / "direct")
    assert (out / "datasheet.md").read_bytes() == target.read_bytes()
    status = cli.main(["--config", str(CASE / "hd.toml"), "--build", str(build), "sheet",
                       "--pending", str(CASE / "pending")])
    assert status == 0 and (build / "sheet" / "datasheet.md").read_bytes() == target.read_bytes()


def test_the_command_names_the_missing_report_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sheet"
    status = cli.main(["--build", str(tmp_path / "empty"), "sheet", "--out", str(out)])
    assert status == 1
    error = capsys.readouterr().err
    assert "ep sheet: SheetError:" in error and str(tmp_path / "empty" / REPORT) in error
    assert not out.exists()


# the gate-rc records

def test_a_run_entry_names_its_deck_by_content_alone():
    result = SimpleNamespace(deck=SimpleNamespace(name="sky130_fd_sc_hd__inv_16/nokit/ladder"), digest="d" * 64)
    assert gate_rc.run_entry(result) == {"deck": "sky130_fd_sc_hd__inv_16/nokit/ladder", "digest": "d" * 64}


def test_the_gate_rc_report_names_no_source(build):
    record = json.loads((build / "gate_rc" / "tt_025C_1v80.json").read_text())
    record.update(poly={"parameter": "sw_rp1", "nominal_ohm_per_square": 48.2, "tc1": 0.0, "tc2": 0.0,
                        "nominal_temp_c": 27.0, "ohm_per_square": 48.2},
                  devices={side: {"model": "nokit", "fingers": 16, "width_um": 10.4, "length_um": 0.15}
                           for side in ("n", "p")},
                  input_slew_s=10e-12, convergence={"of": None},
                  figures={"closed_form_worst_pct": {"value": 62.25, "splits": 64, "branches": 1, "edge": "rise"},
                           "branch_scaling_worst_pct": {"value": None}})
    for entry in record["ladders"]:
        entry.update(energy_j={"rise": 1e-13, "fall": 0.0}, shorted_energy_j={"rise": 1e-13, "fall": 0.0})
    text = gate_rc.report_text([record])
    assert "run 888888888888 (deck sky130_fd_sc_hd__inv_16/tt_025C_1v80/ladder)." in text
    assert "sources" not in text


NOKIT = SimpleNamespace(conventions=lambda: None)


class FakeRunner:
    def __init__(self, folder, jobs, root=None):
        pass

    def run(self, decks):
        return [SimpleNamespace(deck=deck, digest="e" * 64) for deck in decks]


@pytest.fixture
def bench_setting(monkeypatch, tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* nokit header\n")
    netlist.write_text("* nokit netlist\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    monkeypatch.setattr(gate_rc, "environment", lambda: values)
    monkeypatch.setattr(gate_rc, "bench_corner", lambda found, configuration: WARM)
    deck = SimpleNamespace(name="sky130_fd_sc_hd__inv_16/tt_025C_1v80/ladder")
    monkeypatch.setattr(gate_rc, "session", lambda *arguments: (deck, None, None, 10e-12))
    monkeypatch.setattr(gate_rc, "Runner", FakeRunner)
    monkeypatch.setattr(gate_rc, "corner_record",
                        lambda cell, corner, devices, sheet_, result, *rest: {"run": gate_rc.run_entry(result)})


def test_the_gate_rc_bench_records_the_sha256_of_the_build_gate_rc_file(bench_setting, build):
    record = gate_rc.run_bench(NOKIT, gate_rc.CELL, build, "signoff/hd.toml", [64], [1])
    expected = manifest.file_digest(build / "gate_rc" / "tt_025C_1v80.json")
    assert record["gate_rc_file"] == {"path": "gate_rc/tt_025C_1v80.json", "sha256": expected}
    assert record["run"] == {"deck": "sky130_fd_sc_hd__inv_16/tt_025C_1v80/ladder", "digest": "e" * 64}
    written_record = json.loads((build / "bench" / "gate_rc" / "tt_025C_1v80.json").read_text())
    assert written_record["gate_rc_file"]["sha256"] == expected


def test_the_gate_rc_bench_stops_without_the_build_gate_rc_file(bench_setting, build):
    (build / "gate_rc" / "tt_025C_1v80.json").unlink()
    with pytest.raises(GateRcError, match=r"gate_rc/tt_025C_1v80\.json is missing: run ep gate-rc before the bench"):
        gate_rc.run_bench(NOKIT, gate_rc.CELL, build, "signoff/hd.toml", [64], [1])


def test_a_difference_that_rounds_to_zero_has_no_minus_sign():
    assert sheet.number(-0.00004, 4, WARM, sign=True) == "+0.0000"
    assert sheet.number(-0.00004, 3, COLD) == "0.000†"
    assert sheet.number(-0.0004, 4, WARM, sign=True) == "-0.0004"


def test_signoff_words_that_name_an_extrapolated_corner_carry_the_mark():
    inputs = [SimpleNamespace(corner=WARM), SimpleNamespace(corner=COLD)]
    assert sheet.spec_text("66.05 % (at most 5) at tt_n55C_1v80", inputs) == "66.05 % (at most 5) at tt_n55C_1v80 †"
    assert sheet.spec_text("0.83 of the bound\nat tt_025C_1v80 | x", inputs) == "0.83 of the bound at tt_025C_1v80 / x"
