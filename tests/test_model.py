import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import fib3x  # noqa: E402
import modelbench  # noqa: E402

SWITCHES = ("s1", "s2", "s3", "s4", "s5", "s6", "s7")


def cell(**changes):
    """an ideal 3X cell of 50 pF flying capacitors at 12.5 MHz, each loop on for half the period"""
    ideal = fib3x.Parameters(
        vin=1.0, frequency=12.5e6, c1=50e-12, c2=50e-12, cout=150e-12, cb1=0.0, cb2=0.0, ct1=0.0, ct2=0.0,
        ron=dict.fromkeys(SWITCHES, 0.0), latency_s2=0.0, latency_s7=0.0, latency_s4=0.0,
        charge_vout=0.0, charge_t2=0.0, charge_vin={})
    return replace(ideal, **changes)


# the model's equations

def test_ideal_cell_is_two_over_c_f():
    assert fib3x.output_resistance(cell()) == pytest.approx(2 / (50e-12 * 12.5e6), rel=1e-12)
    assert fib3x.output_resistance(cell()) == pytest.approx(3200.0, rel=1e-12)
    assert fib3x.vout(cell(), 50e-6) == pytest.approx(3.0 - 50e-6 * 3200.0, rel=1e-12)


@pytest.mark.parametrize("changes, factor", [
    ({"c1": 100e-12, "c2": 100e-12}, 0.5),
    ({"frequency": 25e6}, 0.5),
    ({"c1": 25e-12, "c2": 25e-12}, 2.0),
    ({"frequency": 6.25e6}, 2.0),
])
def test_capacitance_and_frequency_scale_the_slow_limit(changes, factor):
    assert fib3x.output_resistance(cell(**changes)) == pytest.approx(3200.0 * factor, rel=1e-12)


def test_fast_limit_is_ron_over_duty():
    # capacitors large enough that every loop's voltage barely moves
    ron = {"s1": 50.0, "s2": 300.0, "s3": 60.0, "s4": 400.0, "s5": 50.0, "s6": 60.0, "s7": 300.0}
    p = cell(c1=1e-6, c2=1e-6, ron=ron, latency_s2=8e-9, latency_s7=8e-9, latency_s4=12e-9)
    shares = {"a": 0.5 - 8e-9 * 12.5e6, "b": 0.5 - 12e-9 * 12.5e6}
    expected = 350.0 / shares["a"] + 360.0 / shares["a"] + 510.0 / shares["b"]
    assert fib3x.fast_switching(p) == pytest.approx(expected, rel=1e-12)
    assert fib3x.output_resistance(p) == pytest.approx(expected, rel=2e-3)
    assert fib3x.output_resistance(p) > fib3x.slow_switching(p)


def test_resistance_lies_between_the_limits_and_their_sum():
    ron = dict.fromkeys(SWITCHES, 200.0)
    p = cell(ron=ron, latency_s2=10e-9, latency_s7=10e-9, latency_s4=10e-9)
    r = fib3x.output_resistance(p)
    assert max(fib3x.slow_switching(p), fib3x.fast_switching(p)) < r < fib3x.slow_switching(p) + fib3x.fast_switching(p)


def test_top_plate_ratio_and_open_circuit_voltage():
    p = cell(ct1=0.5e-12, ct2=0.25e-12)
    assert fib3x.top_plate_ratio(p) == pytest.approx((0.01 + 0.005) / 3, rel=1e-12)
    assert fib3x.vout(p, 0.0) == pytest.approx(3.0 - 0.015, rel=1e-12)


def test_aux_current_counts_against_the_output():
    p = cell(charge_vout=0.8e-12, charge_t2=0.2e-12)
    assert fib3x.aux_current(p) == pytest.approx(12.5e-6, rel=1e-12)
    assert fib3x.vout(p, 50e-6) == pytest.approx(3.0 - 62.5e-6 * 3200.0, rel=1e-12)


def test_ripple_is_the_droop_while_s7_is_off():
    p = cell(latency_s7=8e-9)
    # 50 uA for 0.6 of 80 ns out of 150 pF
    assert fib3x.ripple(p, 50e-6) == pytest.approx(50e-6 * 48e-9 / 150e-12, rel=1e-12)
    assert fib3x.ripple(replace(p, cout=75e-12), 50e-6) == pytest.approx(2 * fib3x.ripple(p, 50e-6), rel=1e-12)


def test_ideal_efficiency_is_the_conversion_ratio():
    p = cell()
    assert fib3x.input_current(p, 50e-6) == pytest.approx(150e-6, rel=1e-12)
    assert fib3x.efficiency(p, 50e-6) == pytest.approx(fib3x.vout(p, 50e-6) / 3.0, rel=1e-12)


def test_losses_add_up_to_input_less_output_power():
    p = cell(ron=dict.fromkeys(SWITCHES, 150.0), latency_s2=9e-9, latency_s7=9e-9, latency_s4=11e-9,
             cb1=0.3e-12, cb2=0.3e-12, ct1=0.3e-12, ct2=0.35e-12, charge_vout=0.75e-12, charge_t2=0.3e-12,
             charge_vin={"drivers": 0.28e-12, "logic": 0.03e-12}, charge_clock=0.05e-12)
    iout = 50e-6
    power_in = p.vin * fib3x.input_current(p, iout) + p.charge_clock * p.vin * p.frequency
    assert sum(fib3x.losses(p, iout).values()) == pytest.approx(power_in - fib3x.vout(p, iout) * iout, rel=1e-9)
    assert fib3x.efficiency(p, iout) == pytest.approx(fib3x.vout(p, iout) * iout / power_in, rel=1e-12)


def test_frequency_keeps_the_latencies():
    p = cell(latency_s7=8e-9)
    slower = fib3x.at_frequency(p, 6.25e6)
    assert fib3x.duty(slower, slower.latency_s7) == pytest.approx(0.5 - 8e-9 * 6.25e6, rel=1e-12)


# the bench's reading of its runs

def test_figures_are_read_by_name():
    log = "Doing analysis\nron_s1_ohm = 44.25\nother = 3\nron_s2_ohm = -2.5E+02\n"
    assert modelbench.figures(log, ["ron_s1_ohm", "ron_s2_ohm"]) == {"ron_s1_ohm": 44.25, "ron_s2_ohm": -250.0}


@pytest.mark.parametrize("log", [
    "ron_s1_ohm = 44.25\n",
    "ron_s1_ohm = 44.25\nron_s2_ohm = \n",
    "ron_s1_ohm = 44.25\nron_s2_ohm = 1.2.3\n",
    "ron_s1_ohm = 44.25\nron_s2_ohm = nan\n",
    "ron_s1_ohm = 44.25\nron_s2_ohm = 1\nron_s2_ohm = 2\n",
    "",
])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(modelbench.BenchError):
        modelbench.figures(log, ["ron_s1_ohm", "ron_s2_ohm"])


@pytest.mark.parametrize("model, transistors, expected", [(2.80, 2.70, 100 * 0.1 / 2.7), (2.70, 2.80, 100 * 0.1 / 2.8)])
def test_error_is_against_the_transistors_in_both_orders(model, transistors, expected):
    assert modelbench.error_pct(model, transistors) == pytest.approx(expected, rel=1e-12)


def test_error_needs_a_transistor_figure():
    with pytest.raises(modelbench.BenchError):
        modelbench.error_pct(2.7, 0.0)


def test_meters_go_on_the_named_supply_pins():
    text = "xdrv vin vout vss t2 d1 qa g7 fib3x_drv\nxsw vin vout vss t1 fib3x_sw\n"
    out = modelbench.metered(text, {"xdrv": ["vout", "t2"]})
    assert "vm_xdrv_vout vout vout_xdrv 0" in out
    assert "vm_xdrv_t2 t2 t2_xdrv 0" in out
    assert "xdrv vin vout_xdrv vss t2_xdrv d1 qa g7 fib3x_drv" in out
    assert "xsw vin vout vss t1 fib3x_sw" in out


def test_a_meter_on_a_missing_pin_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.metered("xdrv vin vout vss fib3x_drv\n", {"xdrv": ["t2"]})


def test_the_bench_fails_without_its_settings(monkeypatch, capsys):
    for name in modelbench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    # a deck that ngspice cannot read stops the bench, whatever it printed before
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("")
    text = "broken deck\nv1 a 0 1\nxmissing a 0 nosuchcell\n.control\nop\necho \"c1_f = 1\"\n.endc\n.end\n"
    with pytest.raises(modelbench.BenchError):
        modelbench.simulate(tmp_path / "run", "broken", text, ["c1_f"])
