from pathlib import Path

import pytest

from dacite_lo import area
from dacite_lo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRANSISTOR = area.FACTORS["transistor"]


def netlist(tmp_path, text, name="block.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def estimate_of(tmp_path, text, name="blk"):
    subcircuits = area.read_netlists([netlist(tmp_path, text)])
    return area.estimate(area.device_areas(subcircuits, name))


# DEVICE ESTIMATES
def test_transistor_w_l_m_times_factor(tmp_path):
    text = ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 $ three units\n.ends blk\n"
    assert estimate_of(tmp_path, text) == pytest.approx(6 * TRANSISTOR)


def test_mult_equal_to_m_counts_once(tmp_path):
    text = ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=3 m=3\n.ends blk\n"
    assert estimate_of(tmp_path, text) == pytest.approx(6 * TRANSISTOR)


def test_capacitor_and_resistor_factors(tmp_path):
    text = """.subckt blk a b
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2
xr1 a b b sky130_fd_pr__res_high_po_0p35 l=100
xr2 a b b sky130_fd_pr__res_high_po_1p41
+ l=10
cw a 0 5f $ wire estimate, not counted
.ends blk
"""
    totals = area.device_areas(area.read_netlists([netlist(tmp_path, text)]), "blk")
    assert totals == pytest.approx({"transistor": 0.0, "mim": 100.0, "resistor": 35.0 + 14.1})
    assert area.estimate(totals) == pytest.approx(100 * area.FACTORS["mim"] + 49.1 * area.FACTORS["resistor"])


def test_instances_multiply_their_subcircuit(tmp_path):
    text = """.subckt unit d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends unit
.subckt blk d g s b
xa d g s b unit m=4
XB d g s b unit
.ends blk
"""
    assert estimate_of(tmp_path, text) == pytest.approx(5 * 0.5 * TRANSISTOR)


@pytest.mark.parametrize("text", [
    ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 l=1\n.ends blk\n",
    ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2u l=1\n.ends blk\n",
    ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1 m=2.5\n.ends blk\n",
    ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=4\n.ends blk\n",
    ".subckt blk d g s b\nxm1 d g s b nokit_nfet w=2 l=1\n.ends blk\n",
    ".subckt blk d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
    ".subckt blk d g s b\nm1 d g s b nmos w=2 l=1\n.ends blk\n",
    "xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n",
    ".subckt blk a b\nxr1 a b b sky130_fd_pr__res_generic_po l=10\n.ends blk\n",
    ".subckt blk d g s b\nxa d g s b blk\n.ends blk\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        estimate_of(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.read_netlists([tmp_path / "none.sp"])


def test_blocks_of_the_assembly(tmp_path):
    text = """.subckt leaf a b
xm1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends leaf
.subckt lo_top a b
xone a b leaf
xtwo a b leaf
cw a b 1f
.ends lo_top
"""
    subcircuits = area.read_netlists([netlist(tmp_path, text)])
    assert area.blocks(subcircuits) == [("xone", "leaf"), ("xtwo", "leaf")]
    with pytest.raises(MeasureError):
        area.blocks(subcircuits, "nothing")


# DRAWN LAYOUT
def write_gds(path, width_um, height_um):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, width_um / 2, height_um))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(width_um / 2, 0)))
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def test_gds_box_known(tmp_path):
    path = tmp_path / "block.gds"
    write_gds(path, 22.0, 7.745)
    width, height = area.gds_box(path)
    assert (width, height) == pytest.approx((22.0, 7.745))
    assert width * height == pytest.approx(170.39)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.gds_box(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
    with pytest.raises(MeasureError):
        area.gds_box(garbled)


# FLOW REPORT
def test_flow_die_area_from_metrics():
    assert area.flow_area(CASES / "area_flow_report.json") == (pytest.approx(14062.5), "die")


def test_flow_die_area_from_def():
    # 150 by 93.75 um
    assert area.flow_area(CASES / "area_flow_final.def") == (pytest.approx(14062.5), "die")


def test_flow_cell_area_from_log():
    assert area.flow_area(CASES / "area_flow_report.log") == (pytest.approx(6841.0), "cells only")


@pytest.mark.parametrize("name, text", [
    ("6_report.json", '{"finish__design__instance__area": 6841.44}'),
    ("6_report.json", '{"finish__design__die__area": "n/a"}'),
    ("6_report.json", '{"finish__design__die__area": 0}'),
    ("6_report.json", "{finish"),
    ("6_report.log", "Report metrics stage 6, finish...\n"),
    ("6_report.log", "Design area 12x um^2 60% utilization.\n"),
    ("6_final.def", "UNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n"),
    ("6_final.def", "DIEAREA ( 0 0 ) ( 150000 93750 ) ;\n"),
    ("6_final.def", "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 150000 ) ;\n"),
    ("6_final.def", "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 0 93750 ) ;\n"),
])
def test_garbled_flow_report_fails(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(MeasureError):
        area.flow_area(path)


def test_missing_flow_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        area.flow_area(tmp_path / "6_report.json")
    assert area.main(["--flow-report", str(tmp_path / "6_report.json"), "--gds", str(tmp_path / "none.gds")]) == 1


# TABLE
def test_project_table(tmp_path, capsys):
    gds = tmp_path / "prescaler.gds"
    write_gds(gds, 22.0, 7.745)
    rows, notes = area.area_rows(drawn={"prescaler": gds}, flow_report=CASES / "area_flow_report.json")
    areas = {block: (value, source) for block, value, source in rows}
    assert set(areas) == {"bias", "vwin", "ampdet", "pfd", "cp", "lpf", "vco", "lobuf", "divbuf", "prescaler", "pcounter",
                          "lo_ctrl"}
    assert areas["prescaler"][0] == pytest.approx(170.39)
    assert areas["prescaler"][1].startswith("drawn")
    assert areas["lo_ctrl"] == (pytest.approx(14062.5), "flow, die")
    assert all(value > 0 for value, _ in areas.values())
    # four C1 plates of 112.76 um set the filter's size
    assert areas["lpf"][0] > 4 * 112.76 ** 2 * area.FACTORS["mim"]
    table = area.rst_table(rows, notes)
    assert "   * - lo_ctrl\n     - 14062\n     - flow, die" in table


def test_table_without_flow_names_the_gap(tmp_path):
    gds = tmp_path / "prescaler.gds"
    write_gds(gds, 22.0, 7.745)
    rows, notes = area.area_rows(drawn={"prescaler": gds}, flow_report=None)
    assert ("lo_ctrl", None, "no flow run") in rows
    assert "total without lo_ctrl" in area.rst_table(rows, notes)
