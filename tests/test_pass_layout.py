import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import bruma_pass  # noqa: E402

# The drawing needs klayout, which only $PYTHON_EXE is sure to have. The
# script below draws the leaf and measures the GDS against the floorplan.
MEASURE = """
import json, sys
sys.path.insert(0, "layout")
import klayout.db as db
import bruma_pass
from devices import LAYERS

path = sys.argv[1]
plan = bruma_pass.draw(path)
layout = db.Layout()
layout.read(path)
cell = layout.top_cell()

def shapes(layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))

def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))

def count(layer, area):
    return (shapes(layer) & box(*area)).count()

def covered(layer, area):
    return (box(*area) - shapes(layer)).is_empty()

result = {"bus": {}, "strip": {}, "column": {}, "covered": []}
for net, bus in (("VIN", plan.vin_bus), ("VOUT", plan.vout_bus)):
    result["bus"][net] = count("via3", bus)
    result["covered"] += [covered(layer, bus) for layer in ("met3", "met4")]
    for row in range(plan.rows):
        y0, y1 = plan.strip(row, net)
        array = (plan.array_x, y0, plan.array_end, y1)
        result["strip"][f"{net} {row}"] = {kind: count(kind, array) for kind in ("via2", "via3")}
        result["covered"] += [covered(layer, plan.strip_box(row, net, layer)) for layer in ("met2", "met3", "met4")]
for row in range(plan.rows):
    for column, x in enumerate(plan.columns):
        y0 = plan.row_y[row]
        area = (x - 0.1, y0, x + 0.1, y0 + bruma_pass.FINGER)
        result["column"][f"{row} {column}"] = {kind: count(kind, area) for kind in ("licon", "mcon", "via1")}
# every channel of the pass device: poly over p diffusion inside the VIN well
gates = shapes("poly") & shapes("diff") & shapes("nwell")
result["gates"] = [(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
                   for box in (polygon.bbox() for polygon in gates.each_merged())]
print(json.dumps(result))
"""


def test_every_conductor_carries_the_load():
    over = [item for item in bruma_pass.budget() if item.limit is not None and item.current > item.limit]
    assert not over


def test_ir_estimate_on_each_side():
    items = bruma_pass.budget()
    for net in ("VIN", "VOUT"):
        assert 0 < bruma_pass.ir_drop(items, net) <= bruma_pass.IR_LIMIT, net


def test_budget_covers_both_sides_from_bus_to_contact():
    names = [item.name for item in bruma_pass.budget()]
    for net, side in (("VIN", "source"), ("VOUT", "drain")):
        assert f"{net} bus, met3 and met4" in names
        for part in ("strip via3", "strip via2", "column via1", "column mcon", "column licon"):
            assert f"{side} {part}" in names


def test_narrow_bus_is_caught():
    items = bruma_pass.budget(bruma_pass.Floorplan(bus=1.2))
    assert any(item.current > item.limit for item in items if item.limit is not None)


def test_gate_corner():
    _, corner = bruma_pass.gate_corner()
    assert corner > bruma_pass.GATE_CORNER


def test_drawing_holds_the_budgeted_cuts_and_straps(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has klayout"
    run = subprocess.run([python, "-c", MEASURE, str(tmp_path / "bruma_pass.gds")], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    drawn = json.loads(run.stdout)
    plan = bruma_pass.Floorplan()
    assert all(drawn["covered"])
    for net in ("VIN", "VOUT"):
        assert drawn["bus"][net] == len(plan.bus_cuts(net))
        for row in range(plan.rows):
            assert drawn["strip"][f"{net} {row}"] == {kind: len(plan.strip_cuts(row, net, kind))
                                                      for kind in ("via2", "via3")}
    for row in range(plan.rows):
        for column in range(plan.per_row + 1):
            assert drawn["column"][f"{row} {column}"] == {kind: len(plan.column_cuts(row, column, kind))
                                                          for kind in ("licon", "mcon", "via1")}


def test_drawing_holds_every_finger_of_the_schematic(tmp_path):
    # LVS compares the merged width within 1%, which two missing fingers of 280 would pass
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name the Python that has klayout"
    run = subprocess.run([python, "-c", MEASURE, str(tmp_path / "bruma_pass.gds")], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    gates = json.loads(run.stdout)["gates"]
    words = next(line.split() for line in (ROOT / "cells/bruma_pass.spice").read_text().splitlines()
                 if line.startswith("XMP "))
    sizes = {key.lower(): float(value) for key, value in (word.split("=") for word in words[6:])}
    assert len(gates) == sizes["nf"]
    assert all(tuple(gate) == (sizes["l"], sizes["w"] / sizes["nf"]) for gate in gates)
