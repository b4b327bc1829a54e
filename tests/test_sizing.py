import math

import pytest

from citadel_flash import sizing

FF = 1e-15
PS = 1e-12
NS = 1e-9
PF = 1e-12

GARBLED = ["180f", None, float("nan"), float("inf"), True]


# Equation 1

def test_paper_counts():
    assert sizing.PAPER_AMPLIFIERS == 18
    assert sizing.PAPER_NODES == 35


def test_total_capacitance_paper_example():
    # 18 * 100 + 35 * (180 + 20) = 1800 + 7000 = 8800 fF
    total = sizing.total_capacitance(
        c_out=100 * FF, c_in=180 * FF, c_p=20 * FF,
        amplifiers=sizing.PAPER_AMPLIFIERS, nodes=sizing.PAPER_NODES,
    )
    assert total == pytest.approx(8.8 * PF, rel=1e-12)


def test_total_capacitance_input_halved():
    # 18 * 100 + 35 * (90 + 20) = 1800 + 3850 = 5650 fF
    total = sizing.total_capacitance(
        c_out=100 * FF, c_in=90 * FF, c_p=20 * FF,
        amplifiers=sizing.PAPER_AMPLIFIERS, nodes=sizing.PAPER_NODES,
    )
    assert total == pytest.approx(5.65 * PF, rel=1e-12)


def test_bandwidth_extension_follows_capacitance():
    # Bandwidth goes as gm / C_tot (section II.1), so 8800 / 5650 = 1.5575 predicts the simulated 56 %
    counts = dict(amplifiers=sizing.PAPER_AMPLIFIERS, nodes=sizing.PAPER_NODES)
    full = sizing.total_capacitance(100 * FF, 180 * FF, 20 * FF, **counts)
    halved = sizing.total_capacitance(100 * FF, 90 * FF, 20 * FF, **counts)

    assert full / halved - 1 == pytest.approx(0.56, abs=0.005)


def test_total_capacitance_other_counts():
    # 10 * 100 + 19 * (60 + 10) = 1000 + 1330 = 2330 fF
    total = sizing.total_capacitance(100 * FF, 60 * FF, 10 * FF, amplifiers=10, nodes=19)
    assert total == pytest.approx(2330 * FF, rel=1e-12)


def test_total_capacitance_without_parasitic():
    total = sizing.total_capacitance(100 * FF, 180 * FF, 0.0, amplifiers=18, nodes=35)
    assert total == pytest.approx(8.1 * PF, rel=1e-12)


@pytest.mark.parametrize("name", ["c_out", "c_in"])
@pytest.mark.parametrize("value", [0.0, -1e-15, -1e-30])
def test_total_capacitance_refuses_non_positive(name, value):
    arguments = dict(c_out=100 * FF, c_in=180 * FF, c_p=20 * FF, amplifiers=18, nodes=35)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.total_capacitance(**arguments)


def test_total_capacitance_refuses_negative_parasitic():
    with pytest.raises(ValueError, match="c_p must not be negative, got -1e-30"):
        sizing.total_capacitance(100 * FF, 180 * FF, -1e-30, amplifiers=18, nodes=35)


@pytest.mark.parametrize("name", ["amplifiers", "nodes"])
@pytest.mark.parametrize("value", [0, -1, 18.0, "18", True, None])
def test_total_capacitance_refuses_bad_count(name, value):
    arguments = dict(c_out=100 * FF, c_in=180 * FF, c_p=20 * FF, amplifiers=18, nodes=35)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be a positive whole number"):
        sizing.total_capacitance(**arguments)


@pytest.mark.parametrize("name", ["c_out", "c_in", "c_p"])
@pytest.mark.parametrize("value", GARBLED)
def test_total_capacitance_refuses_garbled(name, value):
    arguments = dict(c_out=100 * FF, c_in=180 * FF, c_p=20 * FF, amplifiers=18, nodes=35)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.total_capacitance(**arguments)


# Active inductor

def test_active_inductor_terms():
    # 1/gm = 1 kohm, R1 = 2 k - 1 k = 1 kohm, L = 10 fF * 1 kohm / 1 mS = 10 nH
    model = sizing.active_inductor(r=2e3, gm=1e-3, cgs=10 * FF)

    assert model.r1 == pytest.approx(1e3, rel=1e-12)
    assert model.r2 == pytest.approx(1e3, rel=1e-12)
    assert model.inductance == pytest.approx(10e-9, rel=1e-12)


def test_active_inductor_impedance():
    # At omega = 1e11 rad/s, omega L = 1 kohm = R1:
    # Z = 1k + (1k * j1k) / (1k + j1k) = 1k + 500 + j500 = 1500 + j500 ohm
    # Device form: (1 + j omega R Cgs) / (gm + j omega Cgs) = (1 + 2j) / (1e-3 (1 + j)) = 1500 + j500
    frequency = 1e11 / (2 * math.pi)
    impedance = sizing.active_inductor_impedance(2e3, 1e-3, 10 * FF, frequency)

    assert impedance.real == pytest.approx(1500, rel=1e-9)
    assert impedance.imag == pytest.approx(500, rel=1e-9)


def test_active_inductor_impedance_limits():
    assert sizing.active_inductor_impedance(2e3, 1e-3, 10 * FF, 0.0) == pytest.approx(1e3, rel=1e-12)
    assert abs(sizing.active_inductor_impedance(2e3, 1e-3, 10 * FF, 1e16)) == pytest.approx(2e3, rel=1e-6)


def test_effective_load_at_corner():
    # omega L = 1 kohm, R1 R2 = 1e6, D = 1e12 + (2e3 * 1e3)^2 = 5e12
    # G = (R1^2 R2 + R (omega L)^2) / D = (1e9 + 2e9) / 5e12 = 6e-4 S, R_eff = 1666.7 ohm
    # Equation 3: R1^2 L / D = 1e6 * 1e-8 / 5e12 = 2 fF, so C_eff = 50 - 2 = 48 fF
    load = sizing.active_inductor_effective_load(50 * FF, 2e3, 1e-3, 10 * FF, 1e11 / (2 * math.pi))

    assert load.resistance == pytest.approx(1e4 / 6, rel=1e-9)
    assert load.capacitance == pytest.approx(48 * FF, rel=1e-9)


def test_effective_load_limits():
    # DC: R_eff = 1/gm; high frequency: R_eff tends to R (equation 2) and C_eff to C_load
    dc = sizing.active_inductor_effective_load(50 * FF, 2e3, 1e-3, 10 * FF, 0.0)
    high = sizing.active_inductor_effective_load(50 * FF, 2e3, 1e-3, 10 * FF, 1e16)

    assert dc.resistance == pytest.approx(1e3, rel=1e-12)
    assert high.resistance == pytest.approx(2e3, rel=1e-6)
    assert high.capacitance == pytest.approx(50 * FF, rel=1e-6)


def test_active_inductor_refuses_r_at_one_over_gm():
    with pytest.raises(ValueError, match="r must exceed 1/gm"):
        sizing.active_inductor(r=1e3, gm=1e-3, cgs=10 * FF)


def test_active_inductor_refuses_r_below_one_over_gm():
    with pytest.raises(ValueError, match="r must exceed 1/gm"):
        sizing.active_inductor(r=500.0, gm=1e-3, cgs=10 * FF)


def test_active_inductor_accepts_r_just_above_one_over_gm():
    model = sizing.active_inductor(r=1e3 * (1 + 1e-9), gm=1e-3, cgs=10 * FF)
    assert model.r1 > 0


@pytest.mark.parametrize("name", ["r", "gm", "cgs"])
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_active_inductor_refuses_non_positive(name, value):
    arguments = dict(r=2e3, gm=1e-3, cgs=10 * FF)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.active_inductor(**arguments)


@pytest.mark.parametrize("name", ["r", "gm", "cgs"])
@pytest.mark.parametrize("value", GARBLED)
def test_active_inductor_refuses_garbled(name, value):
    arguments = dict(r=2e3, gm=1e-3, cgs=10 * FF)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.active_inductor(**arguments)


@pytest.mark.parametrize("value", [-1e-9, float("nan"), "1e9"])
def test_impedance_refuses_bad_frequency(value):
    with pytest.raises(ValueError, match="frequency"):
        sizing.active_inductor_impedance(2e3, 1e-3, 10 * FF, value)


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan"), "50f"])
def test_effective_load_refuses_bad_load(value):
    with pytest.raises(ValueError, match="c_load"):
        sizing.active_inductor_effective_load(value, 2e3, 1e-3, 10 * FF, 1e9)


def test_effective_load_refuses_negative_frequency():
    with pytest.raises(ValueError, match="frequency must not be negative"):
        sizing.active_inductor_effective_load(50 * FF, 2e3, 1e-3, 10 * FF, -1.0)


# Equation 13

def test_regeneration_time_architecture_latch():
    # 7.5 kohm load, 60 fF, 1 mS: tau0 = 7.5 k * 60 f = 450 ps, A = 1 mS * 7.5 k = 7.5
    # Swing 0.7 V = sqrt(2) delta_v from 25 mV: ln(0.7 / 0.025) = ln 28 = 3.33220
    # T = 450 / 6.5 * 3.33220 = 69.2308 * 3.33220 = 230.69 ps
    time = sizing.regeneration_time(tau0=450 * PS, gain=7.5, delta_v=0.7 / math.sqrt(2), v_init=0.025)
    assert time == pytest.approx(230.69 * PS, abs=0.01 * PS)


def test_regeneration_time_sqrt2_factor():
    # v_init = delta_v leaves ln(sqrt 2) = 0.346574: T = 69.2308 * 0.346574 = 23.994 ps
    time = sizing.regeneration_time(tau0=450 * PS, gain=7.5, delta_v=0.1, v_init=0.1)
    assert time == pytest.approx(23.994 * PS, abs=0.001 * PS)


def test_regeneration_time_refuses_unity_gain():
    with pytest.raises(ValueError, match="gain must exceed 1 for the latch to regenerate, got 1.0"):
        sizing.regeneration_time(450 * PS, 1.0, 0.5, 0.025)


def test_regeneration_time_refuses_gain_below_one():
    with pytest.raises(ValueError, match="gain must exceed 1"):
        sizing.regeneration_time(450 * PS, 0.5, 0.5, 0.025)


def test_regeneration_time_accepts_gain_just_above_one():
    assert sizing.regeneration_time(450 * PS, 1 + 1e-9, 0.5, 0.025) > 0


def test_regeneration_time_refuses_v_init_at_target():
    with pytest.raises(ValueError, match=r"v_init must be below sqrt\(2\) \* delta_v"):
        sizing.regeneration_time(450 * PS, 7.5, 0.5, math.sqrt(2) * 0.5)


def test_regeneration_time_accepts_v_init_just_below_target():
    time = sizing.regeneration_time(450 * PS, 7.5, 0.5, math.sqrt(2) * 0.5 * (1 - 1e-9))
    assert 0 < time < 1e-15


@pytest.mark.parametrize("name", ["tau0", "delta_v", "v_init"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_regeneration_time_refuses_non_positive(name, value):
    arguments = dict(tau0=450 * PS, gain=7.5, delta_v=0.5, v_init=0.025)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.regeneration_time(**arguments)


@pytest.mark.parametrize("name", ["tau0", "gain", "delta_v", "v_init"])
@pytest.mark.parametrize("value", GARBLED)
def test_regeneration_time_refuses_garbled(name, value):
    arguments = dict(tau0=450 * PS, gain=7.5, delta_v=0.5, v_init=0.025)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.regeneration_time(**arguments)


# Inverse scaling

def test_gate_delay_paper_example():
    # (20 + 5) ohm * 16 pF = 400 ps
    assert sizing.gate_delay(r_on=20.0, r_wire=5.0, c_load=16 * PF) == pytest.approx(0.4 * NS, rel=1e-12)


def test_inverse_scaled_delays_paper_example():
    # (10 + 5) * 16 pF = 240 ps, and (20 + 5) * 8 pF = 200 ps
    delays = sizing.inverse_scaled_delays(r_on=20.0, r_wire=5.0, c_load=16 * PF)

    assert delays.resistance_scaled == pytest.approx(0.24 * NS, rel=1e-12)
    assert delays.load_scaled == pytest.approx(0.2 * NS, rel=1e-12)


def test_gate_delay_without_wire():
    assert sizing.gate_delay(20.0, 0.0, 16 * PF) == pytest.approx(0.32 * NS, rel=1e-12)


@pytest.mark.parametrize("name", ["r_on", "c_load"])
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_gate_delay_refuses_non_positive(name, value):
    arguments = dict(r_on=20.0, r_wire=5.0, c_load=16 * PF)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.gate_delay(**arguments)


def test_gate_delay_refuses_negative_wire():
    with pytest.raises(ValueError, match="r_wire must not be negative, got -1e-09"):
        sizing.gate_delay(20.0, -1e-9, 16 * PF)


@pytest.mark.parametrize("name", ["r_on", "r_wire", "c_load"])
@pytest.mark.parametrize("value", GARBLED)
def test_gate_delay_refuses_garbled(name, value):
    arguments = dict(r_on=20.0, r_wire=5.0, c_load=16 * PF)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.gate_delay(**arguments)


@pytest.mark.parametrize("name", ["r_on", "r_wire", "c_load", "factor"])
@pytest.mark.parametrize("value", [-1e-12, float("nan"), "2"])
def test_inverse_scaled_delays_refuses_bad_input(name, value):
    arguments = dict(r_on=20.0, r_wire=5.0, c_load=16 * PF, factor=2.0)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.inverse_scaled_delays(**arguments)


def test_inverse_scaled_delays_refuses_zero_factor():
    with pytest.raises(ValueError, match="factor must be positive, got 0.0"):
        sizing.inverse_scaled_delays(20.0, 5.0, 16 * PF, factor=0.0)


# Equation 14 against Table 1

# Table 1 prints FOM in nJ per conversion step, that is mW over MS/s. Its last column uses
# the ADC's 102 mW; the chip's 113 mW with the DAC would give 0.0014.
TABLE1 = {
    "[4]": (545e-3, 5.0, 1.3e9, 0.0131),
    "[5]": (340e-3, 5.7, 1.6e9, 0.0041),
    "[6]": (3.8, 3.0, 40e9, 0.0119),
    "[9]": (89e-3, 3.9, 4e9, 0.0015),
    "This": (102e-3, 4.0, 5e9, 0.0013),
}


@pytest.mark.parametrize("column", TABLE1)
def test_figure_of_merit_table1(column):
    power, enob, fs, printed_nj = TABLE1[column]
    fom_nj = sizing.figure_of_merit(power, enob, fs) / 1e-9
    assert abs(fom_nj - printed_nj) <= 0.5e-4


def test_figure_of_merit_hand_calculation():
    # 102 mW / (16 * 5 GS/s) = 1.275 pJ
    assert sizing.figure_of_merit(102e-3, 4.0, 5e9) == pytest.approx(1.275e-12, rel=1e-12)


@pytest.mark.parametrize("name", ["power", "fs"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_figure_of_merit_refuses_non_positive(name, value):
    arguments = dict(power=102e-3, enob=4.0, fs=5e9)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.figure_of_merit(**arguments)


@pytest.mark.parametrize("name", ["power", "enob", "fs"])
@pytest.mark.parametrize("value", GARBLED)
def test_figure_of_merit_refuses_garbled(name, value):
    arguments = dict(power=102e-3, enob=4.0, fs=5e9)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.figure_of_merit(**arguments)


# Offset

def test_offset_sigma_pair_architecture_device():
    # 6.9 / sqrt(4 * 0.3) = 6.9 / 1.09545 = 6.2988 mV, the run's 6.3 mV
    assert sizing.offset_sigma_pair(4.0, 0.3) == pytest.approx(6.2988, abs=1e-4)


def test_offset_sigma_pair_square_unit():
    # 6.9 / sqrt(4 * 1) = 3.45 mV; 5 / sqrt(25) = 1 mV
    assert sizing.offset_sigma_pair(4.0, 1.0) == pytest.approx(3.45, rel=1e-12)
    assert sizing.offset_sigma_pair(25.0, 1.0, avt_mv_um=5.0) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("name", ["width_um", "length_um", "avt_mv_um"])
@pytest.mark.parametrize("value", [0.0, -0.15])
def test_offset_sigma_pair_refuses_non_positive(name, value):
    arguments = dict(width_um=4.0, length_um=0.3, avt_mv_um=6.9)
    arguments[name] = value
    with pytest.raises(ValueError, match=f"{name} must be positive, got {value!r}"):
        sizing.offset_sigma_pair(**arguments)


@pytest.mark.parametrize("name", ["width_um", "length_um", "avt_mv_um"])
@pytest.mark.parametrize("value", GARBLED)
def test_offset_sigma_pair_refuses_garbled(name, value):
    arguments = dict(width_um=4.0, length_um=0.3, avt_mv_um=6.9)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        sizing.offset_sigma_pair(**arguments)


def test_input_referred_three_stages():
    # 2, 6 / 2 = 3, 36 / (2 * 3) = 6: sqrt(4 + 9 + 36) = 7 mV
    assert sizing.input_referred((2.0, 2.0), (6.0, 3.0), (36.0, 10.0)) == pytest.approx(7.0, rel=1e-12)


def test_input_referred_single_stage():
    assert sizing.input_referred((6.3, 1.7)) == pytest.approx(6.3, rel=1e-12)


def test_input_referred_accepts_zero_sigma():
    # 0, 8 / 2 = 4: 4 mV
    assert sizing.input_referred((0.0, 2.0), (8.0, 5.0)) == pytest.approx(4.0, rel=1e-12)


def test_input_referred_refuses_no_stage():
    with pytest.raises(ValueError, match="at least one"):
        sizing.input_referred()


@pytest.mark.parametrize("stage", [6.3, "6.3", (6.3,), (6.3, 1.7, 2.0), None])
def test_input_referred_refuses_malformed_stage(stage):
    with pytest.raises(ValueError, match=r"stage 2 must be a \(sigma, gain\) pair"):
        sizing.input_referred((2.0, 2.0), stage)


def test_input_referred_refuses_negative_sigma():
    with pytest.raises(ValueError, match="stage 2 sigma must not be negative, got -1e-06"):
        sizing.input_referred((2.0, 2.0), (-1e-6, 3.0))


@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_input_referred_refuses_non_positive_gain(value):
    with pytest.raises(ValueError, match=f"stage 1 gain must be positive, got {value!r}"):
        sizing.input_referred((2.0, value), (6.0, 3.0))


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("value", GARBLED)
def test_input_referred_refuses_garbled(position, value):
    stage = [2.0, 2.0]
    stage[position] = value
    with pytest.raises(ValueError, match="stage 1"):
        sizing.input_referred(tuple(stage), (6.0, 3.0))
