# ----------------------------------------------------------------------------
# test_kit_rules.py  known-answer cases for layout/kit_rules.py
# ----------------------------------------------------------------------------
# Run: $PYTHON_EXE -m pytest tests/test_kit_rules.py

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"

# Layer numbers typed from the kit's layer table, kept apart from the script
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
CONT        = (6, 0)
METAL       = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2   = (134, 0)
IND         = (27, 0)

EXACT    = 0.002
DIAGONAL = 0.005


# ----------------------------------------------------------------------------
# Case building and running
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, dbu=0.001, top="top"):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, contacted=True, cell=None):
        self.box(ACTIV, x, y, x + 1, y + 1, cell)
        self.box(PSD, x, y, x + 1, y + 1, cell)
        if contacted:
            self.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58, cell)
            self.box(METAL[1], x + 0.37, y + 0.37, x + 0.63, y + 0.63, cell)

    def n_plus(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, top="top", *extra, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *extra],
                            capture_output=True, text=True, env=env, timeout=300)
    figures, violations = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("violation "):
            violations.append(line[len("violation "):])
        else:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = value.strip()
    return result.returncode, figures, violations, result.stderr


def number(figures, name):
    return float(figures[name])


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The tie is the 1 um square at the origin. Distances are from its edge.

def test_lu_b_far_end_25um_fails(tmp_path):
    # Near end 19 um from the tie, so only the farthest part breaks the rule
    case = Case()
    case.tie(0, 0)
    case.n_plus(20, 0, 26, 1)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("LU.b") and "25.000 um" in violations[0]


def test_lu_b_19p99um_passes(tmp_path):
    case = Case()
    case.tie(0, 0)
    case.n_plus(10, 0, 20.99, 1)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 0 and violations == []
    assert number(figures, "lu_b_worst_um") == pytest.approx(19.99, abs=EXACT)


def test_lu_b_exactly_20um_passes(tmp_path):
    case = Case()
    case.tie(0, 0)
    case.n_plus(10, 0, 21, 1)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert number(figures, "lu_b_worst_um") == pytest.approx(20.0, abs=EXACT)


def test_lu_b_euclidean_diagonal(tmp_path):
    # Farthest corner is 15 um across and 20 um up: 25 um, not 35 or 20
    case = Case()
    case.tie(0, 0)
    case.n_plus(10, 15, 16, 21)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=DIAGONAL)


@pytest.mark.parametrize("swap", [False, True])
def test_lu_b_worst_of_two_either_order(tmp_path, swap):
    right, left = (15.0, 18.0) if swap else (18.0, 15.0)
    case = Case()
    case.tie(0, 0)
    case.n_plus(5, 0, 1 + right, 1)
    case.n_plus(-left, 0, -4, 1)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 0 and violations == []
    assert number(figures, "lu_b_worst_um") == pytest.approx(18.0, abs=EXACT)
    assert figures["lu_b_n_plus_area_count"] == "2"


@pytest.mark.parametrize("swap", [False, True])
def test_lu_b_two_failing_areas_either_order(tmp_path, swap):
    case = Case()
    case.tie(0, 0)
    far_x, far_y = (22.0, 25.0) if swap else (25.0, 22.0)
    case.n_plus(5, 0, 1 + far_x, 1)
    case.n_plus(0, 5, 1, 1 + far_y)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1 and len(violations) == 2
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)
    assert sorted(v.split(" is ")[1][:6] for v in violations) == ["22.000", "25.000"]


def test_lu_b_uncontacted_ptap_is_no_tie(tmp_path):
    case = Case()
    case.tie(0, 0)
    case.tie(20, 0, contacted=False)
    case.n_plus(22, 0, 26, 1)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)


def test_lu_b_ptap_in_nwell_is_no_tie(tmp_path):
    case = Case()
    case.tie(0, 0)
    case.tie(20, 0)
    case.box(NWELL, 19, -1, 22, 2)
    case.n_plus(23, 0, 26, 1)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)


def test_lu_b_activ_in_nwell_or_with_psd_or_nsd_block_is_no_n_plus(tmp_path):
    case = Case()
    case.tie(0, 0)
    case.box(NWELL, 49, -1, 52, 2)
    case.n_plus(50, 0, 51, 1)
    case.n_plus(0, 50, 1, 51)
    case.box(PSD, 0, 50, 1, 51)
    case.n_plus(50, 50, 51, 51)
    case.box(NSD_BLOCK, 50, 50, 51, 51)
    case.n_plus(-51, 0, -50, 1)
    case.box(PWELL_BLOCK, -52, -1, -49, 2)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 0 and violations == []
    assert figures["lu_b_n_plus_area_count"] == "0"
    assert figures["lu_b_worst_um"].startswith("none")


def test_lu_b_no_tie_fails(tmp_path):
    case = Case()
    case.n_plus(0, 0, 1, 1)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1 and len(violations) == 1
    assert figures["lu_b_worst_um"].startswith("none")


def test_lu_b_rotated_instance(tmp_path):
    # A 6 um strip in a child cell, turned upright and placed 19 um above the tie
    case = Case()
    child = case.layout.create_cell("child")
    case.n_plus(0, 0, 6, 1, cell=child)
    case.tie(0, 0)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(1, 20))))
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)


def test_lu_b_5nm_database_unit(tmp_path):
    case = Case(dbu=0.005)
    case.tie(0, 0)
    case.n_plus(20, 0, 26, 1)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "lu_b_worst_um") == pytest.approx(25.0, abs=EXACT)


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

def pair(case, layer, width, gap, run_length=10.0, neighbour=0.2, y=0.0, x=0.0):
    case.box(layer, x, y, x + 10.0, y + width)
    case.box(layer, x, y + width + gap, x + run_length, y + width + gap + neighbour)


def test_metal2_gap_0p20_fails(tmp_path):
    case = Case()
    pair(case, METAL[2], 0.5, 0.20)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.20, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("M2.e")


def test_metal2_gap_0p24_passes(tmp_path):
    case = Case()
    pair(case, METAL[2], 0.5, 0.24)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 0 and violations == []
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.24, abs=EXACT)


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_metal_n_gap_0p22_fails_on_each_level(tmp_path, level):
    case = Case()
    pair(case, METAL[level], 0.5, 0.22)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.22, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith(f"M{level}.e  Metal{level}")
    assert figures["metal1_wide_space_min_um"].startswith("none")


def test_metal2_width_0p39_is_not_wide(tmp_path):
    case = Case()
    pair(case, METAL[2], 0.39, 0.22)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 0 and violations == []
    assert figures["metal2_5_wide_space_min_um"].startswith("none  (no Metal2")


def test_metal2_width_0p40_is_wide(tmp_path):
    case = Case()
    pair(case, METAL[2], 0.40, 0.22)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.22, abs=EXACT)


@pytest.mark.parametrize("run_length, counted", [(1.0, False), (1.1, True)])
def test_metal2_run_must_exceed_1um(tmp_path, run_length, counted):
    case = Case()
    pair(case, METAL[2], 0.5, 0.22, run_length=run_length)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == (1 if counted else 0)
    assert figures["metal2_5_wide_space_min_um"].startswith("0.220" if counted else "none  (no neighbour")


def test_two_wide_metal2_lines(tmp_path):
    # The kit's shielded check does not see this gap
    case = Case()
    pair(case, METAL[2], 0.5, 0.22, neighbour=0.5)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1 and len(violations) == 1
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.22, abs=EXACT)


@pytest.mark.parametrize("gap, code", [(0.22, 1), (0.24, 0)])
def test_metal2_45_degree_lines(tmp_path, gap, code):
    case = Case()
    index = case.layout.layer(*METAL[2])
    for offset, width in [(0.0, 0.5), ((0.5 + gap) * math.sqrt(2), 0.2)]:
        rise = width * math.sqrt(2)
        corners = [(0, offset), (10, 10 + offset), (10, 10 + offset + rise), (0, offset + rise)]
        case.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in corners]))
    result, figures, _, _ = run(case.write(tmp_path))
    assert result == code
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(gap, abs=EXACT)


@pytest.mark.parametrize("swap", [False, True])
def test_metal2_smallest_of_two_gaps_either_order(tmp_path, swap):
    first, second = (0.30, 0.25) if swap else (0.25, 0.30)
    case = Case()
    pair(case, METAL[2], 0.5, first, y=0)
    pair(case, METAL[2], 0.5, second, y=5)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.25, abs=EXACT)


@pytest.mark.parametrize("swap", [False, True])
def test_metal_n_smallest_across_levels_either_order(tmp_path, swap):
    low, high = (METAL[5], METAL[2]) if swap else (METAL[2], METAL[5])
    case = Case()
    pair(case, low, 0.5, 0.30)
    pair(case, high, 0.5, 0.26)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.26, abs=EXACT)


def test_metal1_gap_0p20_fails(tmp_path):
    case = Case()
    pair(case, METAL[1], 0.35, 0.20)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal1_wide_space_min_um") == pytest.approx(0.20, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("M1.e")


def test_metal1_gap_0p23_passes_where_metal2_fails(tmp_path):
    metal1, metal2 = Case(), Case()
    pair(metal1, METAL[1], 0.5, 0.23)
    pair(metal2, METAL[2], 0.5, 0.23)
    code1, figures1, _, _ = run(metal1.write(tmp_path, "metal1.gds"))
    code2, figures2, _, _ = run(metal2.write(tmp_path, "metal2.gds"))
    assert code1 == 0 and number(figures1, "metal1_wide_space_min_um") == pytest.approx(0.23, abs=EXACT)
    assert code2 == 1 and number(figures2, "metal2_5_wide_space_min_um") == pytest.approx(0.23, abs=EXACT)


def test_metal1_width_0p30_is_not_wide(tmp_path):
    case = Case()
    pair(case, METAL[1], 0.30, 0.20)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert figures["metal1_wide_space_min_um"].startswith("none  (no Metal1")


def test_metal3_very_wide_gap_0p50_fails(tmp_path):
    case = Case()
    case.box(METAL[3], 0, 0, 20, 12)
    case.box(METAL[3], 0, 12.5, 20, 12.7)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal2_5_very_wide_space_min_um") == pytest.approx(0.5, abs=EXACT)
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.5, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("M3.f")


def test_metal3_very_wide_gap_0p60_passes(tmp_path):
    case = Case()
    case.box(METAL[3], 0, 0, 20, 12)
    case.box(METAL[3], 0, 12.6, 20, 12.8)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert number(figures, "metal2_5_very_wide_space_min_um") == pytest.approx(0.6, abs=EXACT)


@pytest.mark.parametrize("width, run_length", [(10.0, 20.0), (12.0, 10.0)])
def test_metal3_very_wide_needs_width_and_run_past_10um(tmp_path, width, run_length):
    case = Case()
    case.box(METAL[3], 0, 0, 20, width)
    case.box(METAL[3], 0, width + 0.5, run_length, width + 0.7)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert figures["metal2_5_very_wide_space_min_um"].startswith("none")


def test_metal1_very_wide_gap_0p50_fails(tmp_path):
    case = Case()
    case.box(METAL[1], 0, 0, 20, 12)
    case.box(METAL[1], 0, 12.5, 20, 12.7)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "metal1_very_wide_space_min_um") == pytest.approx(0.5, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("M1.f")


def test_topmetal2_gap_4um_fails(tmp_path):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 60, 6)
    case.box(TOPMETAL2, 0, 10, 60, 13)
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1
    assert number(figures, "topmetal2_wide_space_min_um") == pytest.approx(4.0, abs=EXACT)
    assert len(violations) == 1 and violations[0].startswith("TM2.bR")


def test_topmetal2_gap_5um_passes(tmp_path):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 60, 6)
    case.box(TOPMETAL2, 0, 11, 60, 14)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert number(figures, "topmetal2_wide_space_min_um") == pytest.approx(5.0, abs=EXACT)


def test_topmetal2_run_of_50um_not_counted(tmp_path):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 60, 6)
    case.box(TOPMETAL2, 0, 10, 50, 13)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert figures["topmetal2_wide_space_min_um"].startswith("none  (no neighbour")


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    case = Case()
    case.box(TOPMETAL2, 0, 0, 60, 6)
    case.box(TOPMETAL2, 0, 10, 60, 13)
    case.box(IND, -1, -1, 61, 14)
    code, figures, _, _ = run(case.write(tmp_path))
    assert code == 0
    assert figures["topmetal2_wide_space_min_um"].startswith("none  (no TopMetal2")


def test_metal2_mirrored_instance(tmp_path):
    case = Case()
    child = case.layout.create_cell("child")
    case.box(METAL[2], 0, 0, 10, 0.5, cell=child)
    case.box(METAL[2], 0, 0.7, 10, 0.9, cell=child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(3, 7))))
    code, figures, violations, _ = run(case.write(tmp_path))
    assert code == 1 and len(violations) == 1
    assert number(figures, "metal2_5_wide_space_min_um") == pytest.approx(0.20, abs=EXACT)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def clean_case(tmp_path, name="case.gds"):
    case = Case()
    case.tie(0, 0)
    case.n_plus(5, 0, 6, 1)
    return case.write(tmp_path, name)


def test_clean_case_passes(tmp_path):
    code, figures, violations, _ = run(clean_case(tmp_path))
    assert code == 0 and violations == []
    assert figures["violation_count"] == "0"
    assert number(figures, "lu_b_worst_um") == pytest.approx(5.0, abs=EXACT)


def test_missing_gds_fails(tmp_path):
    code, _, _, error = run(tmp_path / "absent.gds")
    assert code == 2 and "absent.gds" in error


@pytest.mark.parametrize("keep", ["half", "all but the last record"])
def test_truncated_gds_fails(tmp_path, keep):
    data = clean_case(tmp_path).read_bytes()
    size = len(data) // 2 if keep == "half" else len(data) - 4
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:size])
    code, figures, _, _ = run(cut)
    assert code == 2 and figures == {}


def test_text_file_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    code, figures, _, _ = run(text)
    assert code == 2 and figures == {}


def test_oasis_file_fails(tmp_path):
    case = Case()
    case.tie(0, 0)
    path = case.write(tmp_path, "case.oas")
    code, figures, _, _ = run(path)
    assert code == 2 and figures == {}


def test_missing_top_cell_fails(tmp_path):
    code, _, _, error = run(clean_case(tmp_path), "mixer_core")
    assert code == 2 and "mixer_core" in error


def test_empty_top_cell_fails(tmp_path):
    case = Case()
    code, _, _, _ = run(case.write(tmp_path))
    assert code == 2


# ----------------------------------------------------------------------------
# Kit files that must fail
# ----------------------------------------------------------------------------

def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return Path(root) / "ihp-sg13g2" / relative


LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def test_missing_layer_table_fails(tmp_path):
    code, _, _, error = run(clean_case(tmp_path), "top", "--layer-table", str(tmp_path / "absent.lyp"))
    assert code == 2 and "absent.lyp" in error


def test_truncated_layer_table_fails(tmp_path):
    text = kit_file(LAYER_TABLE).read_text()
    table = tmp_path / "cut.lyp"
    table.write_text(text[: len(text) // 2])
    code, _, _, _ = run(clean_case(tmp_path), "top", "--layer-table", str(table))
    assert code == 2


def test_layer_table_without_cont_fails(tmp_path):
    text = kit_file(LAYER_TABLE).read_text()
    assert "<name>Cont.drawing</name>" in text
    table = tmp_path / "nocont.lyp"
    table.write_text(text.replace("<name>Cont.drawing</name>", "<name>Cont.unused</name>"))
    code, _, _, error = run(clean_case(tmp_path), "top", "--layer-table", str(table))
    assert code == 2 and "Cont.drawing" in error


def test_kit_rule_value_that_differs_fails(tmp_path):
    values = json.loads(kit_file(RULE_VALUES).read_text())
    values["drc_rules"]["Mn_e"] = 0.21
    path = tmp_path / "values.json"
    path.write_text(json.dumps(values))
    code, _, _, error = run(clean_case(tmp_path), "top", "--rule-values", str(path))
    assert code == 2 and "Mn_e" in error


def test_unset_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, _, _, error = run(clean_case(tmp_path), env=env)
    assert code == 2 and "PDK_ROOT" in error
