"""Equations of Wang and Liu, "A CMOS 5-bit 5GSample/Sec Analog-to-digital Converter in 0.13um CMOS"."""

import math
import numbers
from typing import NamedTuple

# Counts in equation 1
# The paper gives 18 and 35 without deriving them. They agree with 16 amplifiers for
# 31 thresholds at interpolation factor two plus the two end dummies (section II.3),
# and with one network node at each amplifier output and one between each neighbouring pair.
PAPER_AMPLIFIERS = 2**5 // 2 + 2
PAPER_NODES = 2 * PAPER_AMPLIFIERS - 1

# Pair offset coefficient
# From a 30-sample run of the kit's mismatch models, nfet_01v8_lvt 4/0.3 um. The 16/0.3 um
# pair of the same run implies about 5.9 mV um, so the default errs high for large pairs.
AVT_MV_UM = 6.9


class ActiveInductor(NamedTuple):
    r1: float
    r2: float
    inductance: float


class EffectiveLoad(NamedTuple):
    resistance: float
    capacitance: float


class ScaledDelays(NamedTuple):
    resistance_scaled: float
    load_scaled: float


# Argument checks

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


# Interpolation network

def total_capacitance(c_out, c_in, c_p, amplifiers, nodes):
    """Capacitance from the interpolating amplifiers to the preamplifiers, in farads.

    Wang and Liu, section II.1, equation 1: amplifiers * c_out + nodes * (c_in + c_p),
    with c_out at each amplifier output and one preamplifier input c_in and parasitic
    c_p (interpolation resistors and wire) at each node of the network.
    """
    c_out = _positive("c_out", c_out)
    c_in = _positive("c_in", c_in)
    c_p = _not_negative("c_p", c_p)
    amplifiers = _count("amplifiers", amplifiers)
    nodes = _count("nodes", nodes)

    return amplifiers * c_out + nodes * (c_in + c_p)


# Active-inductor load

def active_inductor(r, gm, cgs):
    """R1, R2 and L of the active-inductor model, Wang and Liu, section II.2, Fig. 3.

    r is the gate resistor, gm and cgs belong to the load device.
    """
    r = _positive("r", r)
    gm = _positive("gm", gm)
    cgs = _positive("cgs", cgs)
    if r <= 1 / gm:
        raise ValueError(f"r must exceed 1/gm = {1 / gm!r} ohm for an inductive load, got {r!r}")

    r1 = r - 1 / gm
    return ActiveInductor(r1=r1, r2=1 / gm, inductance=cgs * r1 / gm)


def active_inductor_impedance(r, gm, cgs, frequency):
    """Complex impedance of the active-inductor load at frequency (hertz), in ohms.

    R2 in series with R1 parallel to L. This equals (1 + s R Cgs) / (gm + s Cgs) of the
    device itself: 1/gm at DC, rising to r.
    """
    model = active_inductor(r, gm, cgs)
    frequency = _not_negative("frequency", frequency)

    reactance = 1j * 2 * math.pi * frequency * model.inductance
    return model.r2 + model.r1 * reactance / (model.r1 + reactance)


def active_inductor_effective_load(c_load, r, gm, cgs, frequency):
    """R_eff and C_eff of the loaded output node, Wang and Liu, section II.2, equations 2 and 3.

    The parallel equivalent of the active inductor at one frequency, with c_load across it.
    Equation 2 as printed keeps only R (omega L)^2 in its denominator, its high-frequency
    form. The exact conductance used here also carries R1^2/gm, so r_eff is 1/gm at DC
    instead of unbounded. Both tend to r, as the paper states.
    """
    model = active_inductor(r, gm, cgs)
    c_load = _positive("c_load", c_load)
    frequency = _not_negative("frequency", frequency)

    omega_l = 2 * math.pi * frequency * model.inductance
    denominator = (model.r1 * model.r2) ** 2 + (r * omega_l) ** 2
    conductance = (model.r1**2 * model.r2 + r * omega_l**2) / denominator
    c_eff = c_load - model.r1**2 * model.inductance / denominator
    return EffectiveLoad(resistance=1 / conductance, capacitance=c_eff)


# Latch

def regeneration_time(tau0, gain, delta_v, v_init):
    """Latch regeneration time in seconds, Wang and Liu, section II.4, equation 13.

    tau0 is the output time constant, gain the latch's voltage gain A, delta_v the
    overdrive of the stage it drives (the output must reach sqrt(2) delta_v to switch
    that stage's tail), and v_init the output difference when regeneration starts.
    """
    tau0 = _positive("tau0", tau0)
    gain = _number("gain", gain)
    if gain <= 1:
        raise ValueError(f"gain must exceed 1 for the latch to regenerate, got {gain!r}")
    delta_v = _positive("delta_v", delta_v)
    v_init = _positive("v_init", v_init)
    target = math.sqrt(2) * delta_v
    if v_init >= target:
        raise ValueError(f"v_init must be below sqrt(2) * delta_v = {target!r}, got {v_init!r}")

    return tau0 / (gain - 1) * math.log(target / v_init)


# Inverse scaling

def gate_delay(r_on, r_wire, c_load):
    """Gate delay (r_on + r_wire) * c_load in seconds, Wang and Liu, section II.1."""
    r_on = _positive("r_on", r_on)
    r_wire = _not_negative("r_wire", r_wire)
    c_load = _positive("c_load", c_load)

    return (r_on + r_wire) * c_load


def inverse_scaled_delays(r_on, r_wire, c_load, factor=2.0):
    """Gate delays when the driver is factor times the size of the stage it drives.

    Wang and Liu, section II.1: either the driver's on-resistance or the load falls by
    factor, and the wire resistance stays.
    """
    factor = _positive("factor", factor)
    r_on = _positive("r_on", r_on)
    c_load = _positive("c_load", c_load)

    return ScaledDelays(
        resistance_scaled=gate_delay(r_on / factor, r_wire, c_load),
        load_scaled=gate_delay(r_on, r_wire, c_load / factor),
    )


# Figure of merit

def figure_of_merit(power, enob, fs):
    """Energy per conversion step in joules, Wang and Liu, section III, equation 14."""
    power = _positive("power", power)
    enob = _number("enob", enob)
    fs = _positive("fs", fs)

    return power / (2**enob * fs)


# Offset

def offset_sigma_pair(width_um, length_um, avt_mv_um=AVT_MV_UM):
    """Offset sigma of a differential pair in millivolts, avt / sqrt(W L)."""
    width_um = _positive("width_um", width_um)
    length_um = _positive("length_um", length_um)
    avt_mv_um = _positive("avt_mv_um", avt_mv_um)

    return avt_mv_um / math.sqrt(width_um * length_um)


def input_referred(*stage_sigmas_and_gains):
    """Root-sum-square input-referred offset of a chain of stages, in the sigmas' unit.

    Each argument is one stage's (sigma, gain), first stage first. A stage's sigma is
    divided by the product of the gains before it, so the last gain only gets checked.
    """
    if not stage_sigmas_and_gains:
        raise ValueError("input_referred needs at least one (sigma, gain) stage")

    total = 0.0
    preceding_gain = 1.0
    for index, stage in enumerate(stage_sigmas_and_gains, start=1):
        if isinstance(stage, (str, bytes)) or not hasattr(stage, "__len__") or len(stage) != 2:
            raise ValueError(f"stage {index} must be a (sigma, gain) pair, got {stage!r}")
        sigma = _not_negative(f"stage {index} sigma", stage[0])
        gain = _positive(f"stage {index} gain", stage[1])

        total += (sigma / preceding_gain) ** 2
        preceding_gain *= gain

    return math.sqrt(total)
