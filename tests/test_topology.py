from pathlib import Path

import pytest

from adsel.topology import TopologyError, load_topology

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,net,band,u,at,u2,at2,left,right,w_um\n"
GOOD = "device,A,nb,1,,,,VGND,Y,0.61\n"


def write(tmp_path, text):
    path = tmp_path / "topology.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", sorted(p.parent.name for p in (ROOT / "cells").glob("*/topology.csv")))
def test_real_tables_load(cell):
    topology = load_topology(cell)
    assert topology.devices and topology.of("pin")


def test_missing_table_fails(tmp_path):
    with pytest.raises(TopologyError, match="no such topology table"):
        load_topology("nokit_cell", tmp_path / "absent.csv")


def test_table_without_devices_fails(tmp_path):
    with pytest.raises(TopologyError, match="no device rows"):
        load_topology("x", write(tmp_path, HEADER + "pin,A,,0,y:3,,,,,\n"))


@pytest.mark.parametrize("row, reason", [
    ("device,A,nb,2,,,,VGND,Y,0.61", "odd u"),          # a gate at a node column
    ("device,A,nb,x1,,,,VGND,Y,0.61", "garbled u"),
    ("device,A,nb,1,,,,VGND,Y,0.6a", "garbled w_um"),
    ("device,A,nb,1,,,,VGND,Y,-0.61", "garbled w_um"),
    ("device,A,mid,1,,,,VGND,Y,0.61", "unknown band"),
    ("device,A-B,nb,1,,,,VGND,Y,0.61", "garbled net"),
    ("wire,A,,1,gb.n,,,,,", "unknown row kind"),
    ("bar,A,,1,nb,3,,,,", "gap level"),
    ("pad,A,,1,gb.q,,,,,", "unknown level"),
    ("li1,A,,1,gb.n,,gb.p,,,", "garbled u2"),
    ("device,A,nb,1,,,,VGND,Y,0.61,extra", "more fields"),
])
def test_garbled_row_fails_with_its_line(tmp_path, row, reason):
    with pytest.raises(TopologyError, match=rf":3: .*{reason}"):
        load_topology("x", write(tmp_path, HEADER + GOOD + row + "\n"))


def test_missing_column_fails(tmp_path):
    with pytest.raises(TopologyError, match=r":1: missing column\(s\) w_um"):
        load_topology("x", write(tmp_path, HEADER.replace(",w_um", "") + "device,A,nb,1,,,,VGND,Y\n"))


def test_two_devices_in_one_place_fail(tmp_path):
    with pytest.raises(TopologyError, match=r":3: two devices at row nb u 1 \(line 2\)"):
        load_topology("x", write(tmp_path, HEADER + GOOD + GOOD))


def test_comment_rows_keep_line_numbers(tmp_path):
    text = HEADER + "# a comment\n" + GOOD + "device,A,nb,x,,,,VGND,Y,0.61\n"
    with pytest.raises(TopologyError, match=":4: garbled u"):
        load_topology("x", write(tmp_path, text))


def test_strip_and_split_device_in_one_column_fail(tmp_path):
    rows = "device,A,p,1,,,,VPWR,Y,2.0\ndevice,B,pu,1,,,,VPWR,Y,0.8\n"
    with pytest.raises(TopologyError, match=r":4: two devices at row pu u 1 \(line 3\)"):
        load_topology("x", write(tmp_path, HEADER + GOOD + rows))
