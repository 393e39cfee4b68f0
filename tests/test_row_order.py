import json

import klayout.db as db
import pytest

import plant
from nespi.cells import bias, ccpair, centroid, detector, order
from nespi.cells.params import DEFAULTS, PAIR_CELL

PAIRS = {"nespi_detector": "pair", "nespi_bias": "ota_pair"}
PITCH = {"nespi_detector": 2 * 0.36 + 2.5 + 0.4, "nespi_bias": 2 * 0.36 + 2.0 + 0.4}   # um, 2 SD + L + gap


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    found = {}
    for name, module in (("nespi_detector", detector), ("nespi_bias", bias)):
        path = folder / f"{name}.gds"
        assert module.main(["-o", str(path)]) == 0
        found[name] = path, json.loads(path.with_suffix(".inputs.json").read_text())
    return found


def _copy(built, name, row, folder, edit):
    """A copy of the whole built cell with one fault planted in a row's subcell."""
    path, record = built[name]
    rows = order.row_records(record)
    return plant.copy(path, folder, edit, rows[row], rows[row]["cell"])


def _printed(capsys, path, *more):
    """What the sign-off bench reads: the reader's figures on a copy, measure only."""
    code = order.main([str(path), "--measure-only", *more])
    assert code == 0
    out = capsys.readouterr().out
    return {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}


def _side(record, row, line, gate):
    return [index for index, unit in enumerate(order.row_records(record)[row]["units"][line]) if unit["gate"] == gate]


def _netlist(record, path, skip=0, extra=(), case=str):
    """The cell's transistors as Magic would extract them, one line a unit of every row."""
    lines = [f".subckt {record['cell']} VDD VSS"]
    for row in record["rows"].values():
        for unit in (unit for line in row["units"] for unit in line):
            nets = [case(unit[terminal]) for terminal in ("drain", "gate", "source")]
            lines.append(f"X{len(lines)} {' '.join(nets)} {row['body']} sky130_fd_pr__{row['device']} "
                         f"w={unit['w']:g} l={unit['l']:g}")
    lines = lines[:len(lines) - skip] + [f"X{len(lines) + number} {item} sky130_fd_pr__nfet_01v8 w=1 l=1"
                                         for number, item in enumerate(extra)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


# the default cells read back as drawn

@pytest.mark.parametrize("name", list(PAIRS))
def test_default_reads_as_recorded(built, name, capsys):
    path, record = built[name]
    found = _printed(capsys, path, "--pair", PAIRS[name])
    rows = record["rows"]
    assert found["rows"] == len(rows)
    assert found["units"] == sum(len(line) for row in rows.values() for line in row["units"])
    assert found["dummies"] == 2 * sum(len(row["units"]) for row in rows.values())
    assert (found["order_errors"], found["ring_closed"]) == (0, 1)
    for row in rows:
        assert (found[f"{row}_order_errors"], found[f"{row}_ring_closed"], found[f"{row}_ring_pieces"]) == (0, 1, 1)
    assert found[f"{PAIRS[name]}_centroid_error_um"] == 0
    assert found[f"{PAIRS[name]}_area_ratio"] == 1
    assert order.main([str(path), "--pair", PAIRS[name]]) == 0


def test_pair_sides_from_the_record(built):
    assert order.pair_sides(built["nespi_detector"][1], "pair") == ("nespi_detector_pair", "DET", "VB")
    assert order.pair_sides(built["nespi_bias"][1], "ota_pair") == ("nespi_bias_ota_pair", "EA", "RB")


# the review's planted faults, each in the row's subcell of a copy of the whole cell

def test_detector_pair_dummy_deleted(built, tmp_path, capsys):
    path = _copy(built, "nespi_detector", "pair", tmp_path, plant.delete_unit(0, 0))
    found = _printed(capsys, path, "--pair", "pair")
    assert (found["order_errors"], found["pair_order_errors"], found["pair_dummies"]) == (1, 1, 3)


@pytest.mark.parametrize("name", list(PAIRS))
def test_pair_a_and_b_exchanged(built, tmp_path, capsys, name):
    """ABBA becomes BABA in the lower line; the transistors, and so the netlist, stay the same."""
    row, record = PAIRS[name], built[name][1]
    a, b = (_side(record, row, 0, gate) for gate in order.pair_sides(record, row)[1:])
    assert (a[0], b[0]) == (1, 2)
    path = _copy(built, name, row, tmp_path, plant.exchange_units(0, a[0], b[0]))
    found = _printed(capsys, path, "--pair", row)
    assert (found["order_errors"], found[f"{row}_order_errors"]) == (2, 2)
    assert found[f"{row}_centroid_error_um"] == pytest.approx(PITCH[name] / 2, abs=1e-6)
    order.against_netlist(order.read_rows(path, record), _netlist(record, tmp_path / "cell.spice"))


@pytest.mark.parametrize("name", list(PAIRS))
def test_pair_unit_shifted(built, tmp_path, capsys, name):
    row, record = PAIRS[name], built[name][1]
    path = _copy(built, name, row, tmp_path, plant.move_unit(0, 1, 0.1))
    found = _printed(capsys, path, "--pair", row)
    assert found["order_errors"] == 2
    assert found[f"{row}_centroid_error_um"] == pytest.approx(0.025, abs=1e-6)


def test_detector_diode_dummy_deleted(built, tmp_path, capsys):
    path = _copy(built, "nespi_detector", "diode", tmp_path, plant.delete_unit(0, -1))
    found = _printed(capsys, path, "--pair", "pair")
    assert (found["order_errors"], found["diode_order_errors"], found["diode_dummies"]) == (1, 1, 1)
    assert found["pair_order_errors"] == 0


@pytest.mark.parametrize("name", list(PAIRS))
def test_pair_unit_source_and_drain_swapped(built, tmp_path, capsys, name):
    row, record = PAIRS[name], built[name][1]
    unit = order.row_records(record)[row]["units"][0][1]
    path = _copy(built, name, row, tmp_path, plant.swap_straps((0, 1, plant.SOURCE), (0, 1, plant.DRAIN)))
    found = _printed(capsys, path, "--pair", row)
    assert (found["order_errors"], found[f"{row}_order_errors"]) == (1, 1)
    assert found[f"{row}_centroid_error_um"] == 0
    lines = order.row_differences(order.read_rows(path, record), record)[row][0]
    assert lines == [f"source and drain reversed: {unit['drain']}|{unit['gate']}|{unit['source']} at "
                     f"({unit['x']:g}, {unit['y']:g}) um, recorded {unit['source']}|{unit['gate']}|{unit['drain']}"]


def test_bias_pair_dummy_deleted(built, tmp_path, capsys):
    path = _copy(built, "nespi_bias", "ota_pair", tmp_path, plant.delete_unit(1, -1))
    found = _printed(capsys, path, "--pair", "ota_pair")
    assert (found["order_errors"], found["ota_pair_order_errors"], found["ota_pair_dummies"]) == (1, 1, 3)


def test_row_unit_drawn_short(built, tmp_path, capsys):
    path = _copy(built, "nespi_detector", "diode", tmp_path, plant.shorten_gate(0, 2, "l", 0.3))
    assert _printed(capsys, path)["diode_order_errors"] == 1


# the pair centroid against its one-grid-step limit

@pytest.mark.parametrize("name", list(PAIRS))
@pytest.mark.parametrize("dx, error", [(0.02, 0.005), (0.025, 0.00625)])
def test_centroid_just_inside_and_just_past(built, tmp_path, name, dx, error):
    """One of four A units moved by dx moves the A centroid by dx / 4."""
    row, record = PAIRS[name], built[name][1]
    path = _copy(built, name, row, tmp_path, plant.move_unit(0, 1, dx))
    result = order.pair_centroid(path, record, row)
    assert result.worst_error == pytest.approx(error, abs=1e-9)
    if error <= centroid.LIMIT:
        centroid.check(result)
    else:
        with pytest.raises(centroid.CheckFailure, match="past the 0.005 um limit"):
            centroid.check(result)


@pytest.mark.parametrize("limit, code", [(0.00625, 1), (0.006, 1)])
def test_judged_without_measure_only(built, tmp_path, capsys, limit, code):
    """A moved unit fails the order whatever the centroid limit; the centroid line comes only past it."""
    path = _copy(built, "nespi_detector", "pair", tmp_path, plant.move_unit(0, 1, 0.025))
    assert order.main([str(path), "--pair", "pair", "--centroid-limit", str(limit)]) == code
    said = capsys.readouterr().err
    assert ("pair: x: the DET centroid" in said) is (limit < 0.00625)


@pytest.mark.parametrize("limit", ["nan", "-0.005"])
def test_centroid_limit_that_is_no_limit(built, capsys, limit):
    assert order.main([str(built["nespi_detector"][0]), "--pair", "pair", "--centroid-limit", limit]) == 2
    assert "must be finite and not negative" in capsys.readouterr().err


# rings: the cell's figure is the least over its rows

@pytest.mark.parametrize("row, side", [("pair", "left"), ("diode", "right")])
def test_ring_cut_in_either_row(built, tmp_path, capsys, row, side):
    path = _copy(built, "nespi_detector", row, tmp_path, plant.cut_ring(side))
    found = _printed(capsys, path)
    other = "diode" if row == "pair" else "pair"
    assert (found["ring_closed"], found[f"{row}_ring_closed"], found[f"{other}_ring_closed"]) == (0, 0, 1)


@pytest.mark.parametrize("closed", [(True, False), (False, True)])
def test_ring_figure_is_the_least_either_order(closed):
    unit = {"x": 0.0, "y": 0.0, "w": 1.0, "l": 1.0, "source": "S", "gate": "G", "drain": "D"}
    record = {"cell": "nespi_cell", "rows": {name: {"units": [[unit]], "body": "VSS"} for name in ("first", "second")}}
    readings = {name: order.Reading(f"nespi_cell_{name}", (order.Unit(0.0, 0.0, 1.0, 1.0, ("S", "G", "D")),),
                                    order.Ring(1, shut, "VSS"))
                for name, shut in zip(("first", "second"), closed)}
    found = order.row_figures(order.Assembly("nespi_cell", readings, {"first": 1, "second": 1}), record)
    assert found["ring_closed"] == 0
    assert (found["first_ring_closed"], found["second_ring_closed"]) == tuple(int(shut) for shut in closed)


# placement of the row cells

def _instances(name, count):
    def edit(layout, cell, record):
        top = layout.top_cell()
        child = layout.cell(f"{top.name}_{name}")
        found = [instance for instance in top.each_inst() if instance.cell_index == child.cell_index()]
        for instance in found:
            instance.delete()
        for number in range(count):
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(number * 200000, 0)))
    return edit


@pytest.mark.parametrize("count", [0, 2])
def test_row_cell_placed_other_than_once(built, tmp_path, capsys, count):
    path, record = built["nespi_detector"]
    path = plant.copy(path, tmp_path, _instances("diode", count), record)
    found = _printed(capsys, path)
    assert (found["order_errors"], found["diode_order_errors"]) == (1, 1)
    lines = order.row_differences(order.read_rows(path, record), record)["diode"][0]
    assert lines == [f"nespi_detector_diode is placed {count} times in nespi_detector, not once"]


# the extracted netlist holds the same transistors

def test_netlist_of_the_whole_cell(built, tmp_path):
    path, record = built["nespi_bias"]
    assembly = order.read_rows(path, record)
    order.against_netlist(assembly, _netlist(record, tmp_path / "whole.spice"))
    # inner nets in lower case, as the extraction names them
    order.against_netlist(assembly, _netlist(record, tmp_path / "lower.spice",
                                             case=lambda net: net if net in ("VDD", "VSS") else net.lower()))
    units = sum(len(row) for rows in record["rows"].values() for row in rows["units"])
    with pytest.raises(order.OrderError, match=f"the GDS holds {units} units and the netlist .* {units - 1} transistors"):
        order.against_netlist(assembly, _netlist(record, tmp_path / "short.spice", skip=1))
    with pytest.raises(order.OrderError, match=f"the GDS holds {units} units and the netlist .* {units + 1} transistors"):
        order.against_netlist(assembly, _netlist(record, tmp_path / "extra.spice", extra=["PG EA VSS VSS"]))


def test_netlist_that_differs_fails_the_bench(built, tmp_path, capsys):
    path, record = built["nespi_detector"]
    assert order.main([str(path), "--measure-only", "--netlist", str(_netlist(record, tmp_path / "a.spice"))]) == 0
    assert order.main([str(path), "--measure-only", "--netlist",
                       str(_netlist(record, tmp_path / "b.spice", skip=1))]) == 2
    assert order.main([str(path), "--measure-only", "--netlist", str(tmp_path / "none.spice")]) == 2


# bad input

def _record(built, tmp_path, name, change):
    record = json.loads(json.dumps(built[name][1]))
    change(record)
    target = tmp_path / "record.json"
    target.write_text(json.dumps(record))
    return target


def test_record_names_a_row_the_gds_lacks(built, tmp_path, capsys):
    def extra(record):
        record["rows"]["mirror"] = record["rows"]["diode"]
    target = _record(built, tmp_path, "nespi_detector", extra)
    assert order.main([str(built["nespi_detector"][0]), "--record", str(target), "--measure-only"]) == 2
    assert "no cell nespi_detector_mirror for the recorded row mirror" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(rows={}), "the record holds no rows"),
    (lambda record: record.update(rows=[]), "no readable cell and rows"),
    (lambda record: record.pop("cell"), "no readable cell and rows"),
    (lambda record: record["rows"]["pair"].pop("body"), "no readable cell and rows"),
    (lambda record: record["rows"]["pair"].update(units=[[{"x": 1}]]), "row pair: the record holds no readable units"),
    (lambda record: record["rows"]["pair"].update(units=[]), "row pair: the record holds no units"),
    (lambda record: record.update(cell="nespi_other"), "no cell nespi_other"),
])
def test_garbled_record(built, tmp_path, capsys, change, message):
    target = _record(built, tmp_path, "nespi_detector", change)
    assert order.main([str(built["nespi_detector"][0]), "--record", str(target), "--measure-only"]) == 2
    assert message in capsys.readouterr().err


def test_unreadable_record(built, tmp_path):
    target = tmp_path / "record.json"
    target.write_text("{")
    assert order.main([str(built["nespi_detector"][0]), "--record", str(target)]) == 2
    assert order.main([str(built["nespi_detector"][0]), "--record", str(tmp_path / "none.json")]) == 2


def test_missing_and_garbled_gds(built, tmp_path):
    record = built["nespi_detector"][1]
    with pytest.raises(order.OrderError, match="no such GDS file"):
        order.read_rows(tmp_path / "none.gds", record)
    garbled = tmp_path / "nespi_detector.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage")
    (tmp_path / "nespi_detector.inputs.json").write_text(json.dumps(record))
    assert order.main([str(garbled), "--measure-only"]) == 2


@pytest.mark.parametrize("pair, message", [("diode", "row diode has the gate nets IBIAS, not the two sides of a pair"),
                                           ("mirror", "the record holds no row mirror")])
def test_pair_that_is_not_one(built, capsys, pair, message):
    assert order.main([str(built["nespi_detector"][0]), "--measure-only", "--pair", pair]) == 2
    assert message in capsys.readouterr().err


def test_pair_on_a_primitive(tmp_path, capsys):
    path = tmp_path / f"{PAIR_CELL}.gds"
    ccpair.write(path, DEFAULTS[PAIR_CELL])
    assert order.main([str(path), "--measure-only", "--pair", "pair"]) == 2
    assert "the record holds no rows" in capsys.readouterr().err
