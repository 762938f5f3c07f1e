"""Steady-state model of the 3X two-phase Fibonacci converter.

VOUT = 3 VIN (1 - a) - (IOUT + IAUX) R

Phase A charges C1 from VIN through S1 and S2 and stacks C2 on VIN into VOUT through S6
and S7. Phase B stacks C1 on VIN into C2 through S3, S4 and S5. Each loop carries the
output charge q = (IOUT + IAUX) / f once a period, so VIN delivers 3 q.
"""
import math
from dataclasses import dataclass, replace


@dataclass(frozen=True)
class Parameters:
    vin: float
    frequency: float
    c1: float
    c2: float
    cout: float
    # bottom-plate and top-plate parasitics to ground
    cb1: float
    cb2: float
    ct1: float
    ct2: float
    # on-resistance of each switch
    ron: dict
    # time from a phase's clk edge until its top switch conducts, which the self-timed
    # phase generator spends on the off reports, the bottom plates and the level shifters
    latency_s2: float
    latency_s7: float
    latency_s4: float
    # charge a period taken by the core from vout and t2, and from vin by the drivers,
    # phase generator, read-back and logic, and by the clock input
    charge_vout: float
    charge_t2: float
    charge_vin: dict
    charge_clock: float = 0.0


def duty(p, latency):
    """share of the period in which a loop conducts, set by its top switch"""
    return 0.5 - latency * p.frequency


def settling(share, frequency, resistance, capacitance):
    """exp(-t_on / RC) of one loop, 0 for ideal switches"""
    if resistance <= 0:
        return 0.0
    return math.exp(-share / (frequency * resistance * capacitance))


def slow_switching(p):
    """sum of 1/(C f) over the flying capacitors"""
    return (1 / p.c1 + 1 / p.c2) / p.frequency


def fast_switching(p):
    """sum of Ron/D over the switches, each loop with the on-time of its top switch"""
    loop_a1 = (p.ron["s1"] + p.ron["s2"]) / duty(p, p.latency_s2)
    loop_a2 = (p.ron["s6"] + p.ron["s7"]) / duty(p, p.latency_s7)
    loop_b = (p.ron["s3"] + p.ron["s4"] + p.ron["s5"]) / duty(p, p.latency_s4)
    return loop_a1 + loop_a2 + loop_b


def output_resistance(p):
    """R of the three loops settling exponentially through their switches.

    With x = exp(-t_on / RC) of each loop and Cs = C1 C2 / (C1 + C2) in phase B,
    3 VIN - VOUT = q [1 / (Cs (1 - xB)) + xA1 / (C1 (1 - xA1)) + xA2 / (C2 (1 - xA2))],
    which is the slow-switching sum for x -> 0 and the fast-switching sum for x -> 1.
    """
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    x_a1 = settling(duty(p, p.latency_s2), p.frequency, p.ron["s1"] + p.ron["s2"], p.c1)
    x_a2 = settling(duty(p, p.latency_s7), p.frequency, p.ron["s6"] + p.ron["s7"], p.c2)
    x_b = settling(duty(p, p.latency_s4), p.frequency, p.ron["s3"] + p.ron["s4"] + p.ron["s5"], series)
    return (1 / (series * (1 - x_b)) + x_a1 / (p.c1 * (1 - x_a1)) + x_a2 / (p.c2 * (1 - x_a2))) / p.frequency


def top_plate_ratio(p):
    """a, from the charge that t1 and t2 share with their parasitics at each phase change"""
    return (p.ct1 / p.c1 + p.ct2 / p.c2) / 3


def aux_current(p):
    """IAUX, drawn through the ladder from its top"""
    return (p.charge_vout + p.charge_t2) * p.frequency


def vout(p, iout):
    return 3 * p.vin * (1 - top_plate_ratio(p)) - (iout + aux_current(p)) * output_resistance(p)


def ripple(p, iout):
    """peak to peak: cout alone carries the load and the vout-side core while s7 is off"""
    return (iout + p.charge_vout * p.frequency) * (1 - duty(p, p.latency_s7)) / (p.frequency * p.cout)


def losses(p, iout):
    """each loss in W; their sum and the output power make up the input power"""
    carried = iout + aux_current(p)
    v = vout(p, iout)
    terms = {
        "conduction": carried ** 2 * output_resistance(p),
        "top plate": 3 * p.vin * top_plate_ratio(p) * carried + (p.ct1 + p.ct2) * p.vin ** 2 * p.frequency,
        "bottom plate": (p.cb1 + p.cb2) * p.vin ** 2 * p.frequency,
        "gate drive from vout": v * aux_current(p),
        "clock input": p.charge_clock * p.vin * p.frequency,
    }
    for name, charge in p.charge_vin.items():
        terms[name] = charge * p.vin * p.frequency
    return terms


def input_current(p, iout):
    """VIN's current, 3 q a period through the ladder plus the charge that bypasses it"""
    plates = (p.cb1 + p.cb2 + p.ct1 + p.ct2) * p.vin * p.frequency
    return 3 * (iout + aux_current(p)) + plates + sum(p.charge_vin.values()) * p.frequency


def efficiency(p, iout):
    power_in = p.vin * input_current(p, iout) + p.charge_clock * p.vin * p.frequency
    return vout(p, iout) * iout / power_in


def at_frequency(p, frequency):
    """the same circuit clocked at another frequency, with its charge a period and its latencies"""
    return replace(p, frequency=frequency)
