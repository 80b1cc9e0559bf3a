import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb" / "logic"))

import netlist_check  # noqa: E402

# bits 2 and 3 are the clocks, 4 the reset pin, 5 the trim input, 10 and up internal nets


def flop(clock, d, q, kind="$_DFF_P_"):
    return {"type": kind, "port_directions": {"C": "input", "D": "input", "Q": "output"},
            "connections": {"C": [clock], "D": [d], "Q": [q]}}


def gate(a, b, y):
    return {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
            "connections": {"A": [a], "B": [b], "Y": [y]}}


def design(pfd_rst_from_gate=False, crossing_from_gate=False, read_from_divider=False):
    cells = {
        "state0": flop(2, 20, 10),
        "state1": flop(2, 21, 11),
        "decode": gate(10, 11, 12),
        "pfd_flop": flop(2, 12, 13),
        "request_flop": flop(2, 12, 14),
        "first": flop(3, 12 if crossing_from_gate else 14, 15),
        "second": flop(3, 15, 16),
        "trim": flop(3, 5, 17),
        "trim_held": flop(2, 17, 18),
        "total": flop(3, 5, 19),
        "read_mux": gate(17 if read_from_divider else 18, 19, 22),
    }
    ports = {
        "ref_clk": {"direction": "input", "bits": [2]},
        "div_clk": {"direction": "input", "bits": [3]},
        "rst_n": {"direction": "input", "bits": [4]},
        "trim_in": {"direction": "input", "bits": [5]},
        "pfd_rst": {"direction": "output", "bits": [12 if pfd_rst_from_gate else 13]},
        "bb_trim": {"direction": "output", "bits": [17]},
        "reg_read_data": {"direction": "output", "bits": [22]},
    }
    netnames = {
        "state_code": {"bits": [10, 11]},
        "load_crossing.first": {"bits": [15]},
        "load_crossing.synced": {"bits": [16]},
        "trim.trim": {"bits": [17]},
        "bb_trim": {"bits": [17]},
        "gain_total": {"bits": [19]},
    }
    return {"modules": {"icefield_logic": {"ports": ports, "cells": cells, "netnames": netnames}}}


def verdicts(**options):
    netlist = netlist_check.Netlist(design(**options))
    return (netlist_check.registered_outputs(netlist), netlist_check.registered_crossings(netlist),
            netlist_check.register_reads(netlist))


def test_registered_design_passes():
    outputs, crossings, reads = verdicts()
    assert outputs[0] and crossings[0] and reads[0]
    assert outputs[1].startswith("2 output bits")
    assert crossings[1].startswith("1 synchroniser")


def test_output_from_a_decode_is_named():
    outputs, crossings, reads = verdicts(pfd_rst_from_gate=True)
    assert not outputs[0] and "pfd_rst[0]" in outputs[1]
    assert crossings[0] and reads[0]


def test_crossing_from_a_decode_names_its_sources():
    outputs, crossings, reads = verdicts(crossing_from_gate=True)
    assert not crossings[0] and "load_crossing.first" in crossings[1] and "state_code" in crossings[1]
    assert outputs[0] and reads[0]


def test_direct_read_of_a_moving_divider_flop_fails_and_a_held_one_passes():
    outputs, crossings, reads = verdicts(read_from_divider=True)
    assert not reads[0] and "bb_trim" in reads[1] and "gain_total" not in reads[1]
    assert outputs[0] and crossings[0]


def test_missing_module_or_port_fails():
    with pytest.raises(netlist_check.NetlistError):
        netlist_check.Netlist({"modules": {}})
    netlist = netlist_check.Netlist(design())
    with pytest.raises(netlist_check.NetlistError):
        netlist.port_bits("no_such_port")


def test_garbled_cell_fails():
    broken = design()
    del broken["modules"]["icefield_logic"]["cells"]["first"]["connections"]["D"]
    with pytest.raises(KeyError):
        netlist_check.registered_crossings(netlist_check.Netlist(broken))


def test_no_outputs_is_not_a_pass():
    empty = design()
    module = empty["modules"]["icefield_logic"]
    module["ports"] = {name: port for name, port in module["ports"].items() if port["direction"] == "input"
                       or name == "reg_read_data"}
    assert not netlist_check.registered_outputs(netlist_check.Netlist(empty))[0]
