import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
import stressmeasure as measure  # noqa: E402

TOP_NODES = ["vin", "vout", "0", "clk", "en"]


def case_netlist(top="top.spice"):
    netlist = measure.read_netlist(CASES / "cells.spice")
    return measure.read_netlist(CASES / top, drop_includes=True, into=netlist)


def case_devices():
    return measure.flatten(case_netlist(), "fib3x", "xdut", TOP_NODES)


def write_raw(path, columns, binary=True, plotname="Transient Analysis"):
    names = list(columns)
    data = np.array([columns[name] for name in names], dtype=np.float64).T
    lines = [
        "Title: stress test waveform",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        label = name if name == "time" else f"v({name})"
        lines.append(f"\t{index}\t{label}\t{kind}")
    if binary:
        blob = ("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    else:
        body = []
        for point, row in enumerate(data):
            body.append(f" {point}\t{row[0]:.15e}")
            body.extend(f"\t{value:.15e}" for value in row[1:])
        blob = ("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n\n").encode()
    path.write_bytes(blob)
    return path


def case_waveform():
    samples = 11
    flat = np.ones(samples)
    columns = {
        "time": np.arange(samples) * 0.1e-6,
        "vin": 1.0 * flat,
        "vout": 2.0 * flat,
        "clk": 0.0 * flat,
        "en": 0.0 * flat,
        "xdut.hold": 1.0 * flat,
        "xdut.xstage.mid": 1.0 * flat,
        "xdut.boost": 2.0 * flat,
    }
    columns["xdut.hold"][3] = -0.3
    columns["xdut.xstage.mid"][6] = 1.45
    columns["vout"][2] = 2.25
    columns["vout"][8] = 0.2
    columns["xdut.boost"][8] = 2.8
    return columns


def measure_columns(devices, columns, tmp_path, binary=True):
    raw = write_raw(tmp_path / "case.raw", columns, binary)
    names, data = measure.read_raw(raw)
    time, table = measure.waveforms(names, data, measure.device_nets(devices))
    return measure.terminal_stress(devices, time, table)


def device(path, model, d, g, s, b):
    return measure.Device(path, model, (d, g, s, b))


def single_columns(values, samples=5):
    columns = {"time": np.arange(samples) * 1e-9}
    for net, wave in values.items():
        columns[net] = np.asarray(wave, dtype=float) * np.ones(samples)
    return columns


# hierarchy

def test_flatten_gives_full_node_names():
    got = {d.path: (d.model, d.nodes) for d in case_devices()}
    assert got == {
        "xdut.xstage.xinv.xn": ("sg13_lv_nmos", ("xdut.xstage.mid", "clk", "0", "0")),
        "xdut.xstage.xinv.xp": ("sg13_lv_pmos", ("xdut.xstage.mid", "clk", "vin", "vin")),
        "xdut.xstage.xhv": ("sg13_hv_pmos", ("vout", "xdut.xstage.mid", "vin", "xdut.boost")),
        "xdut.xkeep.xn": ("sg13_lv_nmos", ("xdut.hold", "en", "0", "0")),
        "xdut.xkeep.xp": ("sg13_lv_pmos", ("xdut.hold", "en", "vin", "vin")),
    }


def test_device_nets_are_unique_and_skip_ground():
    nets = measure.device_nets(case_devices())
    assert sorted(nets) == sorted(["xdut.xstage.mid", "clk", "vin", "vout", "xdut.boost", "xdut.hold", "en"])


def test_global_node_keeps_its_name():
    netlist = measure.parse_netlist(
        ".global vpwr\n.subckt leaf a\nxn a a vpwr vpwr sg13_hv_nmos\n.ends\n"
        ".subckt fib3x vin vout vss clk en\nxl vout leaf\n.ends\n", "global")
    (only,) = measure.flatten(netlist, "fib3x", "xdut", TOP_NODES)
    assert only.nodes == ("vout", "vout", "vpwr", "vpwr")


def test_identical_repeated_definition_is_accepted():
    text = (CASES / "cells.spice").read_text()
    netlist = measure.parse_netlist(text + text, "twice")
    assert "pair_stage" in netlist.subckts


# known answer

@pytest.mark.parametrize("binary", [True, False])
def test_known_answer(tmp_path, binary):
    worst, forward, wells = measure_columns(case_devices(), case_waveform(), tmp_path, binary)

    assert worst["hv"].value == pytest.approx(2.6, abs=1e-9)
    assert (worst["hv"].device.path, worst["hv"].terminals) == ("xdut.xstage.xhv", "d-b")
    assert worst["hv"].time == pytest.approx(0.8e-6, abs=1e-15)

    assert worst["lv"].value == pytest.approx(1.45, abs=1e-9)
    assert worst["lv"].device.path == "xdut.xstage.xinv.xn"
    assert worst["lv"].time == pytest.approx(0.6e-6, abs=1e-15)

    assert forward["hv"].value == pytest.approx(0.25, abs=1e-9)
    assert (forward["hv"].terminals, forward["hv"].time) == ("d-b", pytest.approx(0.2e-6, abs=1e-15))

    assert forward["lv"].value == pytest.approx(0.45, abs=1e-9)
    assert (forward["lv"].device.path, forward["lv"].terminals) == ("xdut.xstage.xinv.xp", "d-b")

    assert set(wells) == {("hv", "p", "xdut.boost"), ("lv", "p", "vin"), ("lv", "n", "0")}
    assert wells[("lv", "n", "0")].value == pytest.approx(0.3, abs=1e-9)
    assert (wells[("lv", "n", "0")].device.path, wells[("lv", "n", "0")].terminals) == ("xdut.xkeep.xn", "b-d")
    assert wells[("lv", "n", "0")].time == pytest.approx(0.3e-6, abs=1e-15)
    assert wells[("lv", "p", "vin")].value == pytest.approx(0.45, abs=1e-9)
    assert wells[("hv", "p", "xdut.boost")].value == pytest.approx(0.25, abs=1e-9)

    lines = measure.report(worst, forward, wells)
    assert lines[:4] == ["hv_max_v = 2.6000", "lv_max_v = 1.4500", "hv_fwd_max_v = 0.2500", "lv_fwd_max_v = 0.4500"]
    assert all(" = " not in line for line in lines[4:])
    assert lines[4:] == [
        "hv largest terminal voltage: xdut.xstage.xhv (sg13_hv_pmos) d-b 2.6000 V at 0.8000 us",
        "hv largest forward bias: xdut.xstage.xhv (sg13_hv_pmos) d-b 0.2500 V at 0.2000 us",
        "lv largest terminal voltage: xdut.xstage.xinv.xn (sg13_lv_nmos) d-g 1.4500 V at 0.6000 us",
        "lv largest forward bias: xdut.xstage.xinv.xp (sg13_lv_pmos) d-b 0.4500 V at 0.6000 us",
        "hv n-well largest forward bias: xdut.xstage.xhv (sg13_hv_pmos) d-b 0.2500 V at 0.2000 us",
        "lv n-well largest forward bias: xdut.xstage.xinv.xp (sg13_lv_pmos) d-b 0.4500 V at 0.6000 us",
        "lv p-well largest forward bias: xdut.xkeep.xn (sg13_lv_nmos) b-d 0.3000 V at 0.3000 us",
        "hv n-well on xdut.boost largest forward bias: xdut.xstage.xhv (sg13_hv_pmos) d-b 0.2500 V at 0.2000 us",
        "lv n-well on vin largest forward bias: xdut.xstage.xinv.xp (sg13_lv_pmos) d-b 0.4500 V at 0.6000 us",
        "lv p-well on 0 largest forward bias: xdut.xkeep.xn (sg13_lv_nmos) b-d 0.3000 V at 0.3000 us",
    ]


def test_block_figures_are_each_blocks_own(tmp_path):
    raw = write_raw(tmp_path / "case.raw", case_waveform())
    names, data = measure.read_raw(raw)
    devices = case_devices()
    time, table = measure.waveforms(names, data, measure.device_nets(devices))
    blocks = measure.block_stress(devices, time, table)
    assert list(blocks) == ["xdut.xkeep", "xdut.xstage"]

    # hold dips to -0.3 V under a 1 V supply in the keeper, below the stage's 1.45 V
    keeper = blocks["xdut.xkeep"]["lv"]
    assert keeper.value == pytest.approx(1.3, abs=1e-9)
    assert keeper.device.path == "xdut.xkeep.xp"
    assert keeper.time == pytest.approx(0.3e-6, abs=1e-15)
    assert "hv" not in blocks["xdut.xkeep"]
    assert blocks["xdut.xstage"]["lv"].value == pytest.approx(1.45, abs=1e-9)
    assert blocks["xdut.xstage"]["hv"].value == pytest.approx(2.6, abs=1e-9)

    worst, forward, wells = measure.terminal_stress(devices, time, table)
    lines = measure.report(worst, forward, wells, blocks)
    assert lines[:4] == ["hv_max_v = 2.6000", "lv_max_v = 1.4500", "hv_fwd_max_v = 0.2500", "lv_fwd_max_v = 0.4500"]
    assert lines[-3:] == [
        "hv largest terminal voltage in xdut.xstage: xdut.xstage.xhv (sg13_hv_pmos) d-b 2.6000 V at 0.8000 us",
        f"lv largest terminal voltage in xdut.xkeep: {measure.describe(keeper)}",
        "lv largest terminal voltage in xdut.xstage: xdut.xstage.xinv.xn (sg13_lv_nmos) d-g 1.4500 V at 0.6000 us",
    ]


def test_nmos_forward_bias_is_bulk_above_drain(tmp_path):
    lone = [device("x.n", "sg13_lv_nmos", "d", "g", "0", "0"), device("x.h", "sg13_hv_nmos", "h", "g", "0", "0")]
    columns = single_columns({"d": [1.0, -0.3, 1.0, 1.0, 1.0], "g": 0.0, "h": [0.5, 0.5, 0.5, 0.5, -0.2]})
    _, forward, _ = measure_columns(lone, columns, tmp_path)
    assert forward["lv"].value == pytest.approx(0.3, abs=1e-12)
    assert (forward["lv"].terminals, forward["lv"].time) == ("b-d", 1e-9)
    assert forward["hv"].value == pytest.approx(0.2, abs=1e-12)
    assert forward["hv"].time == 4e-9


def test_forward_bias_may_be_negative(tmp_path):
    lone = [device("x.p", "sg13_hv_pmos", "d", "g", "s", "w")]
    columns = single_columns({"d": 0.5, "g": 0.0, "s": 1.0, "w": 1.2})
    worst, forward, _ = measure_columns(lone, columns, tmp_path)
    assert forward["hv"].value == pytest.approx(-0.2, abs=1e-12)
    assert worst["hv"].value == pytest.approx(1.2, abs=1e-12)


# swapped terminals

def test_swapped_drain_and_bulk_changes_forward_bias(tmp_path):
    devices = case_devices()
    hv = next(d for d in devices if d.model == "sg13_hv_pmos")
    d, g, s, b = hv.nodes
    swapped = [measure.Device(hv.path, hv.model, (b, g, s, d)) if x is hv else x for x in devices]
    _, forward, _ = measure_columns(swapped, case_waveform(), tmp_path)
    assert forward["hv"].value == pytest.approx(2.6, abs=1e-9)
    assert forward["hv"].value != pytest.approx(0.25, abs=0.01)


def test_swapped_ports_in_hierarchy_change_result(tmp_path):
    netlist = measure.read_netlist(CASES / "cells.spice")
    top = (CASES / "top.spice").read_text().replace("xstage clk vout boost", "xstage clk boost vout")
    measure.parse_netlist(top, "swapped", drop_includes=True, into=netlist)
    devices = measure.flatten(netlist, "fib3x", "xdut", TOP_NODES)
    _, forward, _ = measure_columns(devices, case_waveform(), tmp_path)
    assert forward["hv"].value == pytest.approx(2.6, abs=1e-9)


# worst picked in either order

def test_worst_device_first_or_last(tmp_path):
    high = device("x.high", "sg13_lv_nmos", "a", "0", "0", "0")
    low = device("x.low", "sg13_lv_nmos", "c", "0", "0", "0")
    other = device("x.other", "sg13_lv_pmos", "c", "0", "c", "c")
    columns = single_columns({"a": [0.2, 1.2, 0.2, 0.2, 0.2], "c": [0.0, 0.0, 0.0, 1.1, 0.0]})
    for order in ([high, low, other], [low, other, high]):
        worst, _, _ = measure_columns(order, columns, tmp_path)
        assert worst["lv"].device.path == "x.high"
        assert worst["lv"].value == pytest.approx(1.2, abs=1e-12)
        assert worst["lv"].time == 1e-9


def test_worst_forward_device_first_or_last(tmp_path):
    deep = device("x.deep", "sg13_hv_nmos", "p", "0", "0", "0")
    shallow = device("x.shallow", "sg13_hv_nmos", "q", "0", "0", "0")
    columns = single_columns({"p": [0.0, 0.0, -0.4, 0.0, 0.0], "q": [-0.2, 0.0, 0.0, 0.0, 0.0]})
    for order in ([deep, shallow], [shallow, deep]):
        _, forward, _ = measure_columns(order, columns, tmp_path)
        assert forward["hv"].device.path == "x.deep"
        assert forward["hv"].value == pytest.approx(0.4, abs=1e-12)


def test_each_well_keeps_its_own_worst(tmp_path):
    deep = device("x.deep", "sg13_hv_pmos", "p", "0", "w1", "w1")
    shallow = device("x.shallow", "sg13_hv_pmos", "q", "0", "w2", "w2")
    columns = single_columns({"p": [0.0, 0.0, 1.5, 1.0, 1.0], "q": [1.2, 1.0, 1.0, 1.0, 1.0], "w1": 1.0, "w2": 1.0})
    for order in ([deep, shallow], [shallow, deep]):
        _, forward, wells = measure_columns(order, columns, tmp_path)
        assert wells[("hv", "p", "w1")].value == pytest.approx(0.5, abs=1e-12)
        assert wells[("hv", "p", "w1")].time == 2e-9
        assert wells[("hv", "p", "w2")].value == pytest.approx(0.2, abs=1e-12)
        assert wells[("hv", "p", "w2")].time == 0.0
        kinds = measure.well_kinds(wells)
        assert kinds[("hv", "p")].device.path == "x.deep"
        assert forward["hv"].device.path == "x.deep"


def test_well_kinds_keep_polarities_apart(tmp_path):
    nmos = device("x.n", "sg13_lv_nmos", "a", "0", "0", "0")
    pmos = device("x.p", "sg13_lv_pmos", "c", "0", "vin", "vin")
    columns = single_columns({"a": [0.0, -0.4, 0.0, 0.0, 0.0], "c": [1.0, 1.0, 1.0, 1.1, 1.0], "vin": 1.0})
    for order in ([nmos, pmos], [pmos, nmos]):
        _, forward, wells = measure_columns(order, columns, tmp_path)
        kinds = measure.well_kinds(wells)
        assert (kinds[("lv", "n")].device.path, kinds[("lv", "n")].terminals) == ("x.n", "b-d")
        assert kinds[("lv", "n")].value == pytest.approx(0.4, abs=1e-12)
        assert (kinds[("lv", "p")].device.path, kinds[("lv", "p")].terminals) == ("x.p", "d-b")
        assert kinds[("lv", "p")].value == pytest.approx(0.1, abs=1e-12)
        assert kinds[("lv", "p")].time == pytest.approx(3e-9, abs=1e-18)
        assert forward["lv"].device.path == "x.n"


@pytest.mark.parametrize("nets, label, value", [
    ({"d": 0.8, "g": -0.9, "s": 0.0, "b": 0.0}, "d-g", 1.7),
    ({"d": 0.0, "g": 0.0, "s": 0.7, "b": -0.6}, "s-b", 1.3),
    ({"d": 0.0, "g": 0.7, "s": -0.4, "b": 0.0}, "g-s", 1.1),
])
def test_worst_pair_anywhere_in_the_order(tmp_path, nets, label, value):
    columns = single_columns(nets)
    worst, _, _ = measure_columns([device("x.m", "sg13_lv_pmos", "d", "g", "s", "b")], columns, tmp_path)
    assert worst["lv"].terminals == label
    assert worst["lv"].value == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("sample", [0, 4])
def test_peak_at_first_or_last_sample(tmp_path, sample):
    wave = np.full(5, 0.5)
    wave[sample] = 1.25
    columns = single_columns({"d": wave, "g": 0.0})
    worst, _, _ = measure_columns([device("x.m", "sg13_lv_nmos", "d", "g", "0", "0")], columns, tmp_path)
    assert worst["lv"].value == pytest.approx(1.25, abs=1e-12)
    assert worst["lv"].time == pytest.approx(sample * 1e-9, abs=1e-18)


def test_negative_excursion_counts(tmp_path):
    columns = single_columns({"d": [0.0, 0.0, -1.4, 0.0, 0.0], "g": 0.0})
    worst, _, _ = measure_columns([device("x.m", "sg13_lv_nmos", "d", "g", "0", "0")], columns, tmp_path)
    assert worst["lv"].value == pytest.approx(1.4, abs=1e-12)


# bad netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.NetlistError, match="not found"):
        measure.read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", [
    "xbroken",
    "xn y a vss vss sg13_lv_nmos w=1u l=0.13u stray",
    "qbip c b e npn",
    "r1 a",
    "xn y a vss vss sg13_lv_nmos w={wn",
    ".lib models.lib tt",
    ".include other.spice",
    "%%%",
    ".ends other",
])
def test_garbled_line_fails(line):
    text = f".subckt leaf a y vdd vss\n{line}\n.ends leaf\n"
    with pytest.raises(measure.NetlistError):
        measure.parse_netlist(text, "garbled")


def test_unclosed_subckt_fails():
    with pytest.raises(measure.NetlistError, match="no .ends"):
        measure.parse_netlist(".subckt leaf a\nxn a a a a sg13_lv_nmos\n", "open")


def test_conflicting_definition_fails():
    text = ".subckt leaf a\nxn a a 0 0 sg13_lv_nmos\n.ends\n"
    with pytest.raises(measure.NetlistError, match="defined again"):
        measure.parse_netlist(text + text.replace("0 0", "a 0"), "conflict")


@pytest.mark.parametrize("instance, message", [
    ("xu a y vdd vss nokit_inverter", "not defined"),
    ("xu a y vdd vss sg13_lv_rfnmos", "not defined"),
    ("xu a y vss sg13_lv_nmos", "d g s b"),
    ("xu a cap_cmim c=1p", "takes 2 nodes"),
    ("xu a y vdd cap_cmim", "takes 2 nodes"),
    ("xu a y child", "2 nodes for child"),
    ("xu a y vdd vss leaf", "instantiates itself"),
])
def test_bad_instance_fails(instance, message):
    text = (".subckt child a\n.ends\n"
            f".subckt leaf a y vdd vss\n{instance}\n.ends\n"
            ".subckt fib3x vin vout vss clk en\nxl clk vout vin vss leaf\n.ends\n")
    netlist = measure.parse_netlist(text, "bad")
    with pytest.raises(measure.NetlistError, match=message):
        measure.flatten(netlist, "fib3x", "xdut", TOP_NODES)


def test_missing_top_cell_fails():
    netlist = measure.read_netlist(CASES / "cells.spice")
    with pytest.raises(measure.NetlistError, match="fib3x is not defined"):
        measure.flatten(netlist, "fib3x", "xdut", TOP_NODES)


def test_kind_without_devices_fails(tmp_path):
    lone = [device("x.m", "sg13_lv_nmos", "d", "0", "0", "0")]
    worst, forward, _ = measure_columns(lone, single_columns({"d": 1.0}), tmp_path)
    with pytest.raises(ValueError, match="sg13_hv"):
        measure.report(worst, forward, {})


# bad raw files

def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.RawError, match="not found"):
        measure.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    raw = write_raw(tmp_path / "cut.raw", case_waveform(), binary)
    blob = raw.read_bytes()
    raw.write_bytes(blob[:len(blob) - 40])
    with pytest.raises(measure.RawError):
        measure.read_raw(raw)


def test_header_only_raw_fails(tmp_path):
    raw = write_raw(tmp_path / "cut.raw", case_waveform())
    blob = raw.read_bytes()
    raw.write_bytes(blob[:blob.index(b"Variables:\n") + 15])
    with pytest.raises(measure.RawError):
        measure.read_raw(raw)


@pytest.mark.parametrize("binary", [True, False])
def test_nan_in_waveform_fails(tmp_path, binary):
    columns = case_waveform()
    columns["xdut.boost"][5] = math.nan
    devices = case_devices()
    raw = write_raw(tmp_path / "nan.raw", columns, binary)
    names, data = measure.read_raw(raw)
    with pytest.raises(measure.RawError, match="non-finite"):
        measure.waveforms(names, data, measure.device_nets(devices))


def test_missing_vector_fails(tmp_path):
    columns = case_waveform()
    del columns["xdut.xstage.mid"]
    with pytest.raises(measure.RawError, match="missing"):
        measure_columns(case_devices(), columns, tmp_path)


def test_garbled_ascii_value_fails(tmp_path):
    raw = write_raw(tmp_path / "bad.raw", case_waveform(), binary=False)
    raw.write_bytes(raw.read_bytes().replace(b"1.450000000000000e+00", b"1.45x"))
    with pytest.raises(measure.RawError, match="unreadable"):
        measure.read_raw(raw)


def test_other_plot_is_skipped(tmp_path):
    first = write_raw(tmp_path / "op.raw", {"time": [0.0], "vin": [9.0]}, plotname="Operating Point").read_bytes()
    second = write_raw(tmp_path / "tran.raw", case_waveform()).read_bytes()
    both = tmp_path / "both.raw"
    both.write_bytes(first + second)
    names, data = measure.read_raw(both)
    assert data.shape == (8, 11)
    assert names[:3] == ["time", "vin", "vout"]


def test_short_run_fails(tmp_path):
    raw = write_raw(tmp_path / "case.raw", case_waveform())
    with pytest.raises(stress.BenchError, match="run ended"):
        stress.measure_run(raw, case_devices(), 2e-6)


# command

def test_top_level_drops_includes():
    text = stress.top_text(CASES / "top.spice")
    assert ".include" not in text and ".subckt fib3x" in text


def test_enable_wave_edges():
    wave = stress.enable_wave(1.1, stress.EN_STEPS, 1e-9)
    assert wave == "pwl(0 0 2e-07 0 2.01e-07 1.1 6e-06 1.1 6.001e-06 0 7e-06 0 7.001e-06 1.1)"


def test_deck_stimulus():
    text = stress.deck("h.spice", "n.spice", stress.top_text(CASES / "top.spice"), ["clk", "xdut.boost"], 1.1)
    lines = text.splitlines()
    assert "generated by benches/stress.py" in lines[0]
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert "rclk clk_source clk 1k" in lines and "ren en_source en 1k" in lines
    assert "xdut vin vout 0 clk en fib3x" in lines
    assert ".save v(clk) v(xdut.boost) v(vout)" in lines
    assert ".tran 2e-10 8.5e-06 0 2e-10" in lines
    assert ".option method=gear reltol=1e-5" in lines
    usage = lines.index("rusage traniter trantime accept rejected")
    assert lines.index("run") < lines.index("write stress.raw") < usage
    assert "cclk_wire clk 0 50f" in lines and "cen_wire en 0 50f" in lines
    assert next(line for line in lines if line.startswith("vin ")) == "vin vin 0 pwl(0 0 1e-07 1.1)"

    clock = next(line for line in lines if line.startswith("vclk")).split("(")[1].rstrip(")").split()
    low, high, delay, rise, fall, width, period = (float(word) for word in clock)
    assert (low, high, rise, fall, period) == (0.0, 1.1, 1e-9, 1e-9, 80e-9)
    assert width + rise == pytest.approx(period / 2)
    edges = [delay + k * period + offset for k in range(300) for offset in (0.0, period / 2)]
    for time, _ in stress.EN_STEPS:
        assert min(abs(time - edge) for edge in edges) >= 19e-9


def test_deck_parks_and_enables_again_without_ready_load():
    text = stress.deck("h.spice", "n.spice", stress.top_text(CASES / "top.spice"), ["clk"], 1.1)
    assert "ready" not in text.lower() and "sg13g2_inv" not in text.lower()

    source = next(line for line in text.splitlines() if line.startswith("ven en_source 0 pwl("))
    words = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(words[0::2], words[1::2]))
    edges = [(start, end, level_after) for (start, level_before), (end, level_after) in zip(points, points[1:])
             if level_before != level_after]
    assert [(start, end - start, level) for start, end, level in edges] == [
        (pytest.approx(0.2e-6, abs=1e-15), pytest.approx(1e-9, abs=1e-15), 1.1),
        (pytest.approx(6e-6, abs=1e-15), pytest.approx(1e-9, abs=1e-15), 0.0),
        (pytest.approx(7e-6, abs=1e-15), pytest.approx(1e-9, abs=1e-15), 1.1),
    ]
    assert points[-1] == (pytest.approx(7.001e-6, abs=1e-15), 1.1)

    stop = next(line for line in text.splitlines() if line.startswith(".tran")).split()[2]
    assert float(stop) == pytest.approx(8.5e-6, abs=1e-15)


def clock_edges(text):
    clock = next(line for line in text.splitlines() if line.startswith("vclk")).split("(")[1].rstrip(")").split()
    low, high, delay, rise, fall, width, period = (float(word) for word in clock)
    rising = [delay + k * period for k in range(100)]
    falling = [delay + rise + width + k * period for k in range(100)]
    return rising, falling


def enable_edges(text):
    source = next(line for line in text.splitlines() if line.startswith("ven en_source 0 pwl("))
    words = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(words[0::2], words[1::2]))
    return [(start, after) for (start, before), (_, after) in zip(points, points[1:]) if before != after]


def test_park_case_falls_on_both_clock_edges_at_each_offset():
    steps, stop = stress.park_steps()
    text = stress.deck("h.spice", "n.spice", stress.top_text(CASES / "top.spice"), ["clk"], 1.1,
                       stop=stop, steps=steps, title="parks on clock edges")
    rising, falling = clock_edges(text)
    edges = enable_edges(text)
    falls = [time for time, level in edges if level == 0.0]
    on_rising, on_falling = [], []
    for time in falls:
        near_rising = min(rising, key=lambda edge: abs(time - edge))
        near_falling = min(falling, key=lambda edge: abs(time - edge))
        if abs(time - near_rising) < abs(time - near_falling):
            on_rising.append(time - near_rising)
        else:
            on_falling.append(time - near_falling)
    expected = [-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9]
    assert on_rising == pytest.approx(expected, abs=1e-13)
    assert on_falling == pytest.approx(expected, abs=1e-13)

    # the first park after 0.64 us of pumping, on a rising edge 1 ns early
    assert falls[0] == pytest.approx(0.979e-6, abs=1e-13)
    assert edges[0] == (pytest.approx(0.2e-6, abs=1e-15), 1.1)

    # en returns clear of every clock edge, and the run goes on past the last park
    rises = [time for time, level in edges if level == 1.1]
    assert len(rises) == len(falls) + 1
    for time in rises:
        assert min(abs(time - edge) for edge in rising + falling) >= 19e-9
    assert stop == pytest.approx(rises[-1] + 100e-9, abs=1e-15)
    assert "parks on clock edges" in text.splitlines()[0]
    assert f".tran 2e-10 {stop:.6g} 0 2e-10" in text.splitlines()


def test_parks_leave_run_time_to_return():
    steps, _ = stress.park_steps()
    falls = [time for time, state in steps if state == 0]
    assert len(falls) == 10
    # from a rising-edge park two rising edges for the synchroniser and half a period of phase a, and
    # from a falling-edge park a period and a half, so that the next park finds phase b running
    gaps = np.diff(falls)
    offsets = np.diff(stress.PARK_OFFSETS)
    assert gaps[0::2] == pytest.approx([2.5 * stress.CLOCK_PERIOD] * 5, abs=1e-13)
    assert gaps[1::2] == pytest.approx(1.5 * stress.CLOCK_PERIOD + offsets, abs=1e-13)


def test_unknown_case_fails(capsys):
    with pytest.raises(SystemExit):
        stress.main(["--case", "nocase"])


def test_top_nodes_fit_the_design_top_level():
    netlist = measure.parse_netlist(stress.top_text(stress.TOP), "fib3x.spice")
    assert netlist.subckts["fib3x"].ports == ["vin", "vout", "vss", "clk", "en"]
    assert len(stress.TOP_NODES) == len(netlist.subckts["fib3x"].ports)


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in stress.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert stress.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_command_with_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.1")
    assert stress.main(["--top", str(CASES / "standin_top.spice")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "run" / "stress.sp").exists()


def kit_header(path, libraries=("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt")):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models}/{library}" for library in libraries]
    lines += [f".lib {models}/cornerCAP.lib cap_typ", ".temp 27", ".option seed=1", ".param vdd=1.1"]
    path.write_text("\n".join(lines) + "\n")
    return path


def stand_in(monkeypatch, tmp_path, **header):
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path / "header.spice", **header)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "standin_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.1")


def test_stand_in_runs_in_ngspice(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, tmp_path)
    assert stress.main(["--top", str(CASES / "standin_top.spice")]) == 0
    figures = {}
    out = capsys.readouterr().out
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    assert set(figures) == {"hv_max_v", "lv_max_v", "hv_fwd_max_v", "lv_fwd_max_v"}
    # an inverter on 1.1 V with a little edge feedthrough
    assert 1.09 < figures["hv_max_v"] < 1.16
    assert 1.09 < figures["lv_max_v"] < 1.16
    assert 0.0 <= figures["hv_fwd_max_v"] < 0.1
    assert 0.0 <= figures["lv_fwd_max_v"] < 0.1
    lines = out.splitlines()
    assert any(line.startswith("hv largest terminal voltage: xdut.xinv.xp (sg13_hv_pmos) ") for line in lines)
    assert any(line.startswith("lv largest terminal voltage: xdut.xinv.xn (sg13_lv_nmos) ") for line in lines)
    assert any(line.startswith("hv n-well on vin largest forward bias: xdut.xinv.xp ") for line in lines)
    assert any(line.startswith("lv p-well on 0 largest forward bias: xdut.xinv.xn ") for line in lines)
    saved = (tmp_path / "run" / "stress.sp").read_text()
    assert ".save v(xdut.vout)" not in saved and "v(vout)" in saved
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_ngspice_error_fails(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, tmp_path, libraries=("cornerMOSlv.lib mos_tt",))
    assert stress.main(["--top", str(CASES / "standin_top.spice")]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_levels_hold_the_core_schematic_of_leaves():
    netlist = None
    for path in stress.LEVELS:
        netlist = measure.parse_netlist(stress.top_text(path), path.name, into=netlist)
    assert {"fib3x", "fib3x_core"} <= set(netlist.subckts)
