import math
import shutil
import subprocess

import pytest

from measure import booster_bench as booster


def sweep(start=1e3, stop=1e10, per_decade=40):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def two_pole(freq, a0, p1, p2):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freq]


def two_pole_answer(a0, p1, p2):
    # |T| = 1 solved as a quadratic in f squared
    b = p1 ** 2 + p2 ** 2
    c = (1 - a0 ** 2) * p1 ** 2 * p2 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    return 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2)), unity


# MARGIN OF A KNOWN LOOP

@pytest.mark.parametrize("p2", [30e6, 100e6, 400e6])
def test_two_pole_margin(p2):
    freq = sweep()
    pm, ugf = booster.margin(freq, two_pole(freq, 1000, 100e3, p2))
    expected_pm, expected_ugf = two_pole_answer(1000, 100e3, p2)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)


def test_sixty_degrees_at_a_known_frequency():
    # a pole at 1 Hz acts as an integrator through 1 at fu, and a pole at fu / tan(30 deg) leaves 60 degrees
    unity = 200e6
    pole = unity / math.tan(math.radians(30))
    gain = unity * math.hypot(1, unity / pole)
    freq = sweep()
    pm, ugf = booster.margin(freq, [gain / ((1 + 1j * f) * (1 + 1j * f / pole)) for f in freq])
    assert pm == pytest.approx(60, abs=0.1)
    assert ugf == pytest.approx(unity, rel=0.005)


@pytest.mark.parametrize("lag", [80, 100])
def test_margin_is_the_angle_to_minus_one_on_either_side(lag):
    # a delay that lags by 80 or 100 degrees at the 100 MHz crossing puts T 10 degrees from -1
    delay = lag / 360 / 100e6
    freq = sweep()
    gains = [100e6 / (1 + 1j * f) * complex(math.cos(2 * math.pi * f * delay), -math.sin(2 * math.pi * f * delay))
             for f in freq]
    pm, ugf = booster.margin(freq, gains)
    assert pm == pytest.approx(10, abs=0.01)
    assert ugf == pytest.approx(100e6, rel=1e-6)


def test_missing_crossing_fails():
    freq = sweep(stop=1e6)
    with pytest.raises(booster.BenchError, match="does not fall through 1"):
        booster.margin(freq, two_pole(freq, 1000, 100e3, 100e6))
    with pytest.raises(booster.BenchError, match="does not fall through 1"):
        booster.margin(freq, [0.5 + 0j for _ in freq])


def test_positive_feedback_fails():
    freq = sweep()
    with pytest.raises(booster.BenchError, match="not negative feedback"):
        booster.margin(freq, [-gain for gain in two_pole(freq, 1000, 100e3, 100e6)])


# DOUBLE INJECTION

def test_double_injection_gives_the_return_ratio():
    # booster side: a transconductance g into z_drive; cascode side: z_load
    for g, z_drive, z_load in [(1e-3, 1e5, 2e4j), (5e-4, complex(3e4, -8e4), complex(10, -5e3))]:
        by_voltage_node = -z_drive * (1 / z_load + g)  # v(booster) with v(cascode) = 1
        node = 1 / (1 / z_load + 1 / z_drive + g)  # both nodes with 1 A into the booster side
        current = -node / z_load
        gain, = booster.loop_gain([by_voltage_node], [1], [current])
        assert gain == pytest.approx(g * z_drive * z_load / (z_drive + z_load), rel=1e-9)


def test_worst_in_either_order():
    figures = {"gate_n_10b_code0": 72.0, "gate_n_10b_code15": 61.5, "pgate_n_mon_code0": 64.0}
    assert booster.worst(figures) == ("gate_n_10b_code15", 61.5)
    assert booster.worst(dict(reversed(list(figures.items())))) == ("gate_n_10b_code15", 61.5)
    with pytest.raises(booster.BenchError):
        booster.worst({})


# PROBE COPY

CELL = """\
.subckt ota inp inn outp outn vbn vbnc vbpc vcmfb vdd vss
XM3 outn gate_n drain_n vss sg13_lv_nmos w=64u l=0.13u
+ ng=16
XBM1 gate_n sense_n vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4
XBC1 gate_n vbnc sink_n vss sg13_lv_nmos w=12.5u l=0.2u ng=4
.ends ota
"""


def test_probe_copy_moves_only_the_cascode_gate(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/ota.sp").write_text(CELL)
    (tmp_path / "netlist.sp").write_text(".include cells/ota.sp\n")
    copy = booster.probe_copy(booster.subckt_text(tmp_path / "netlist.sp"), "gate_n", "XM3").split("\n")
    assert copy[0] == ".subckt ota_probe inp inn outp outn vbn vbnc vbpc vcmfb vdd vss"
    assert copy[1] == "XM3 outn gate_n_cascode drain_n vss sg13_lv_nmos w=64u l=0.13u ng=16"
    assert copy[2:4] == CELL.split("\n")[3:5]
    assert copy[4:7] == ["Vbreak gate_n_cascode gate_n dc 0 ac 0", "Ibreak 0 gate_n dc 0 ac 0", ".ends"]


def test_missing_subckt_fails(tmp_path):
    (tmp_path / "netlist.sp").write_text(".subckt cmfb a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(booster.BenchError, match="no subcircuit ota"):
        booster.subckt_text(tmp_path / "netlist.sp")
    (tmp_path / "other.sp").write_text(".include missing.sp\n")
    with pytest.raises(booster.BenchError, match="cannot read"):
        booster.subckt_text(tmp_path / "other.sp")


def test_wrong_cascode_fails(tmp_path):
    lines = booster.logical_lines(CELL)[:-1]
    with pytest.raises(booster.BenchError, match="gate of XBM1"):
        booster.probe_copy(lines, "gate_n", "XBM1")
    with pytest.raises(booster.BenchError, match="0 devices named XM4"):
        booster.probe_copy(lines, "gate_n", "XM4")
    with pytest.raises(booster.BenchError, match="port"):
        booster.probe_copy(lines, "vbnc", "XBC1")


# A SMALL LOOP IN NGSPICE

LOOP = """\
.subckt follower d g s b
Cgs g b 0.1p
Ef sx b g b 1
Rf sx s 1k
Cs s b 1p
.ends
.subckt ota vdd vss
XM3 vdd gate_n s vss follower
Gb gate_n vss s vss 1m
Rg gate_n vss 100k
Cg gate_n vss 1p
.ends
"""


def small_loop_answer():
    # transconductance 1 mS into 100 k || 1.1 pF, follower pole at 1 k and 1 pF
    freq = sweep(1e4, 3e10, 40)
    gains = []
    for f in freq:
        s = 2j * math.pi * f
        gains.append(1e-3 / (1 / 1e5 + s * 1.1e-12) / (1 + s * 1e3 * 1e-12))
    return booster.margin(freq, gains)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_small_loop_in_ngspice(tmp_path):
    (tmp_path / "netlist.sp").write_text(LOOP)
    probe = booster.probe_copy(booster.subckt_text(tmp_path / "netlist.sp"), "gate_n", "XM3")
    deck = ["small loop", f".include {tmp_path / 'netlist.sp'}", probe, "XOTA vdd 0 ota_probe", "Vdd vdd 0 1",
            "Vcode code 0 0", "Vmode mode 0 0", *booster.control_lines("gate_n", "10b_code15", 1, 0), ".end"]
    (tmp_path / "loop.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    freq, (booster_side, cascode_side) = booster.read_complex(tmp_path / "gate_n_10b_code15_voltage.txt", 2)
    _, (current,) = booster.read_complex(tmp_path / "gate_n_10b_code15_current.txt", 1)
    pm, ugf = booster.margin(freq, booster.loop_gain(booster_side, cascode_side, current))
    expected_pm, expected_ugf = small_loop_answer()
    assert pm == pytest.approx(expected_pm, abs=0.1)
    assert ugf == pytest.approx(expected_ugf, rel=1e-3)
    assert 30 < pm < 70


# OPERATING-POINT SEED

def test_printed_nodes_keep_node_voltages_only(tmp_path):
    (tmp_path / "op.txt").write_text("vdd#branch = -1.0e-03\nxota.gate_n = 7.25e-01\n"
                                     "n.xota.xm3.nsg13_lv_nmos#gp = 1.0e-01\nOutp = 6.0e-01\n")
    assert booster.printed_nodes(tmp_path / "op.txt") == {"xota.gate_n": 0.725, "outp": 0.6}
    (tmp_path / "nan.txt").write_text("vcmi = nan\n")
    with pytest.raises(booster.BenchError, match="vcmi is nan"):
        booster.printed_nodes(tmp_path / "nan.txt")


def test_grounded_sources_take_no_seed():
    network = ["Vdd vdd 0 {vdd}", "Vzp outp oap dc 0 ac 0", "Bt1 t1 0 v=v(vdd)*v(code)",
               "Esp sp0 vcmi sdc 0 0.5", "Izp 0 oap dc 0 ac 0", "XOTA a b ota"]
    assert booster.grounded_sources(network) == {"vdd", "t1"}


def test_servo_levels_name_network_nodes():
    network = " ".join(booster.network_lines()).lower().split()
    for node, level in booster.SERVO_LEVELS:
        assert node in network and level in network
