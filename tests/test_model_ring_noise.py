# -----------------------------------------------------------------------------
# test_model_ring_noise.py   sensitivity from kicks and noise combination
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import ring_noise  # noqa: E402

NODES = [f"v(xdco.{name})" for name in ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")]
LAGS  = [0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875]


def kicked_ring(isf, charge=1e-15, frequency=800e6, kicks=20, spacing=4):
    """Eight sine nodes whose phase steps by isf(x) * charge at each kick."""
    period = 1 / frequency
    times = [40e-9 + k * (spacing + 1 / kicks) * period for k in range(kicks)]
    time = np.arange(0, times[-1] + (spacing + 1) * period, period / 200)
    theta = frequency * time
    shift = 0.0
    for kick in times:
        x = (frequency * kick + shift) % 1.0
        shift += isf(x) * charge
        theta = theta + isf(x) * charge * (time >= kick)
    columns = {"time": time}
    for node, lag in zip(NODES, LAGS):
        columns[node] = 0.9 + 0.3 * np.sin(2 * np.pi * (theta - lag))
    return columns, times, period


def test_sensitivity_of_a_known_curve():
    def isf(x):
        return 2e12 + 6e12 * np.sin(2 * np.pi * x) - 3e12 * np.cos(4 * np.pi * x)

    columns, times, period = kicked_ring(isf)
    result = ring_noise.sensitivity(columns, times, 1e-15, NODES, period * 1.03, 8)
    assert result["frequency_hz"] == pytest.approx(800e6, rel=1e-6)
    coefficients = result["isf"]
    assert coefficients[0] == pytest.approx(2e12, rel=0.03)
    assert coefficients[2] == pytest.approx(6e12, rel=0.03)
    assert coefficients[3] == pytest.approx(-3e12, rel=0.05)
    assert [result["lags"][node] for node in NODES] == pytest.approx(LAGS, abs=2e-3)

    # weights of node n at bias phase x are isf(x - lag_n)
    point = result["points"][3]
    for node, lag in zip(NODES, LAGS):
        assert point["weights"][node] == pytest.approx(isf(point["phase"] - lag), rel=0.05, abs=2e11)


def test_sign_of_the_step():
    # a kick that advances the phase gives a positive sensitivity
    columns, times, period = kicked_ring(lambda x: 5e12)
    result = ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)
    assert result["isf"][0] == pytest.approx(5e12, rel=0.02)


def test_too_few_kicks_fail():
    columns, times, period = kicked_ring(lambda x: 5e12, kicks=4)
    with pytest.raises(ring_noise.NoiseError, match="too few"):
        ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)


def test_fit_of_white_and_flicker():
    frequency = np.geomspace(1e3, 1e9, 31)
    flat = np.sqrt(200.0 + 4e6 / frequency)
    assert ring_noise.fit_spectrum(frequency, flat, 1e3, 200e6) == pytest.approx((200.0, 4e6), rel=1e-3)
    assert ring_noise.fit_power(frequency, flat ** 2, 1e3, 200e6) == pytest.approx((200.0, 4e6), rel=1e-3)
    assert ring_noise.fit_power(frequency, np.zeros(31), 1e3, 200e6) == (0.0, 0.0)
    assert ring_noise.phase_noise_dbc(200.0, 0.0, 1e6) == pytest.approx(-100.0)

    # white alone, flicker alone
    assert ring_noise.fit_spectrum(frequency, np.full(31, 10.0), 1e3, 200e6) == pytest.approx((100.0, 0.0), abs=1e-6)
    white, flicker = ring_noise.fit_spectrum(frequency, np.sqrt(5e9 / frequency), 1e3, 200e6)
    assert white == pytest.approx(0.0, abs=1e-3) and flicker == pytest.approx(5e9, rel=1e-6)


def test_garbled_files_fail(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(xdco.p0)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(ring_noise.NoiseError, match="not numbers"):
        ring_noise.read_columns(tmp_path / "wave.txt")
    with pytest.raises(ring_noise.NoiseError, match="cannot read"):
        ring_noise.read_columns(tmp_path / "none.txt")
    columns = {"time": np.arange(10.0), NODES[0]: np.zeros(10)}
    with pytest.raises(ring_noise.NoiseError, match="no vector"):
        ring_noise.column(columns, NODES[1])


def test_transfer_file_must_be_numbers(tmp_path):
    (tmp_path / "point0.transfer").write_text("tail0 1e12\nvbn fast\n")
    with pytest.raises(ring_noise.NoiseError, match="not a number"):
        ring_noise.read_transfers(tmp_path / "point0.transfer")


def test_kicks_at_one_phase_fail():
    # A kick every four periods exactly lands at one phase of the cycle
    columns, times, period = kicked_ring(lambda x: 1e12 + 0 * x, kicks=16)
    times = [40e-9 + k * 4 * period for k in range(16)]
    with pytest.raises(ring_noise.NoiseError, match="unsampled"):
        ring_noise.sensitivity(columns, times, 1e-15, NODES, period, 8)


def test_largest_gap_wraps_around():
    assert ring_noise.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert ring_noise.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    assert ring_noise.largest_gap(np.arange(16) / 16) == pytest.approx(1 / 16)


def test_kick_gap_gives_the_ring_period(tmp_path, capsys):
    # Kicks at one phase of a ring 3.4% slower than the guess; the error
    # carries the ring's own period and the command exits 3 with it
    columns, _, period = kicked_ring(lambda x: 1e12 + 0 * x, kicks=16)
    guess = period / 1.034
    times = [40e-9 + k * 4 * period for k in range(16)]
    with pytest.raises(ring_noise.KickGapError) as caught:
        ring_noise.sensitivity(columns, times, 1e-15, NODES, guess, 8)
    assert caught.value.period == pytest.approx(period, rel=1e-4)

    wave = tmp_path / "kicks.txt"
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    wave.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    code = ring_noise.main(["kicks", str(wave), "--kicks", ",".join(f"{t:.9e}" for t in times),
                            "--charge", "1e-15", "--nodes", ",".join(NODES), "--period", f"{guess:.9e}",
                            "--out", str(tmp_path / "isf.json")])
    assert code == 3
    printed = capsys.readouterr().out
    value = float(printed.split("ring_period_s = ")[1].split()[0])
    assert value == pytest.approx(period, rel=1e-4)
    assert not (tmp_path / "isf.json").exists()


# -----------------------------------------------------------------------------
# Source groups
# -----------------------------------------------------------------------------

STAGE = """* stage
.subckt stage inp inn outp outn vb vf VDD VSS
XR1 outp VDD VSS sky130_fd_pr__res_xhigh_po_0p69 L=0.80 mult=1 m=1
XM1 outn inp tail VSS sky130_fd_pr__nfet_01v8 L=0.3 W=5 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' m=1
XM5 tail vb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=9
XM7 tail vf VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=1
.ends
.subckt bias_gen en vb vd VDD VSS
XM1 vb vb VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=5
XM2 vd vd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=5
.ends
"""

CORE = """* core
.subckt core en vb vd a b VDD VSS
xs0  b a a b vb vline VDD VSS stage
xs1  a b b a vb vline VDD VSS stage
xband a VSS cap_cell
xmirror vline vd VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=1
Cwire vline VSS 2f
.ends core
"""


def sources(core=CORE, stage=STAGE):
    cells = ring_noise.subcircuits([stage, core])
    return ring_noise.Sources(cells, ["a", "b"], core="core", stage="stage")


def test_sources_of_a_known_netlist():
    found = sources()
    assert found.stages == ["xs0", "xs1"]
    assert found.lines == ["vb", "vline"]
    assert found.inner == ["tail"]
    assert found.upstream == ["vd"]
    assert [found.node(line) for line in found.lines] == ["vb", "xdco.vline"]
    assert found.tail_nodes("xs0") == ["xdco.xs0.tail"]
    assert found.tail_nodes() == ["xdco.xs0.tail", "xdco.xs1.tail"]
    assert found.devices == {"xr1": "switching", "xm1": "switching", "xm5": "tails", "xm7": "tails"}

    # device paths as ngspice names them
    assert found.group("xdco.xs1.xm5") == "tails"
    assert found.group("xdco.xs0.xr1.x0.rbody") == "switching"
    assert found.group("xdco.xband.xm1") == "switching"
    assert found.group("xdco.xmirror") == "mirrors"
    assert found.group("xbias.xm2") == "bias"
    assert found.group("xknown.x0.rbody") == "known"
    assert found.group("xfilter.xr1.x0.rbody") == "filter"
    assert found.group("rb0") == "other"


def test_sources_of_a_garbled_netlist():
    with pytest.raises(ring_noise.NoiseError, match="no subcircuit core"):
        sources(core=CORE.replace(".subckt core", ".subckt other"))
    with pytest.raises(ring_noise.NoiseError, match="nets"):
        sources(core=CORE.replace("xs0  b a a b vb vline", "xs0  b a a b vb"))
    with pytest.raises(ring_noise.NoiseError, match="no stage"):
        sources(core=CORE.replace("stage\n", "other_stage\n"))
    with pytest.raises(ring_noise.NoiseError, match="no tail source"):
        sources(stage=STAGE.replace("XM5 tail vb", "XM5 outp vb").replace("XM7 tail vf", "XM7 outn vf"))
    with pytest.raises(ring_noise.NoiseError, match="continuation"):
        ring_noise.spice_lines("+ a b c\n")


def test_contribution_paths():
    path = ring_noise.contribution_path
    assert path("onoise.m.xdco.xstage0.xm5.msky130_fd_pr__nfet_01v8") == "xdco.xstage0.xm5"
    assert path("onoise.m.xdco.xstage0.xm5.msky130_fd_pr__nfet_01v8.1overf") is None
    assert path("onoise.m.xdco.xstage0.xm5.msky130_fd_pr__nfet_01v8.id") is None
    assert path("onoise_r.xbias.xr1.x0.rbody") == "xbias.xr1.x0.rbody"
    assert path("onoise_r.xbias.xr1.x0.rbody_thermal") is None
    assert path("onoise_rb0") == "rb0"
    assert path("onoise_rb0_1overf") is None
    assert path("onoise_spectrum") is None
    assert path("frequency") is None


def test_device_powers_must_add_up():
    frequency = np.array([1e3, 1e4, 1e5])
    columns = {"frequency": frequency,
               "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": np.array([3.0, 3.0, 3.0]),
               "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([2.0, 2.0, 2.0]),
               "onoise_r.xdco.xs0.xr1.x0.rbody": np.array([4.0, 4.0, 4.0]),
               "onoise_spectrum": np.array([5.0, 5.0, 5.0])}
    powers = ring_noise.device_powers(columns)
    assert powers["xbias.xm1"] == pytest.approx([9.0] * 3)
    assert ring_noise.group_powers(powers, sources()) == {"bias": pytest.approx([9.0] * 3),
                                                           "switching": pytest.approx([16.0] * 3)}
    columns["onoise_spectrum"] = np.array([5.0, 5.0, 6.0])
    with pytest.raises(ring_noise.NoiseError, match="do not add up"):
        ring_noise.device_powers(columns)
    with pytest.raises(ring_noise.NoiseError, match="no per-device"):
        ring_noise.device_powers({"frequency": frequency, "onoise_spectrum": frequency})


def test_filter_counts_with_bias():
    frequency = np.logspace(3, 7, 21)
    columns = {"frequency": frequency,
               "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": np.full(21, np.sqrt(3e3)),
               "onoise_r.xfilter.xr1.x0.rbody": np.full(21, 1e3 ** 0.5),
               "onoise_spectrum": np.full(21, 4e3 ** 0.5)}
    terms, powers = ring_noise.slow_terms(columns, sources(), ("bias", "filter"), 1e3, 1e7)
    assert terms["bias"][0] == pytest.approx(3e3, rel=1e-3)
    assert powers["filter"] == pytest.approx([1e3] * 21)


@pytest.mark.parametrize("corner", [30e3, 130e3, 2e6])
def test_low_pass_fit_of_a_known_spectrum(corner):
    # bias_gen's terms of the run before the filter, behind one pole
    frequency = np.logspace(3, 9, 31)
    power = (2936 + 2.58e9 / frequency) / (1 + (frequency / corner) ** 2)
    white, flicker, found = ring_noise.fit_low_pass(frequency, power, 1e3, 20e6)
    assert found == pytest.approx(corner, rel=0.06)
    assert white == pytest.approx(2936, rel=0.15)
    assert flicker == pytest.approx(2.58e9, rel=0.15)


def test_low_pass_fit_keeps_a_plain_spectrum_plain():
    frequency = np.logspace(3, 9, 31)
    white, flicker, found = ring_noise.fit_low_pass(frequency, 500 + 1e9 / frequency, 1e3, 20e6)
    assert found is None
    assert (white, flicker) == pytest.approx((500, 1e9), rel=1e-3)
    assert ring_noise.fit_low_pass(frequency, 0 * frequency, 1e3, 20e6) == (0.0, 0.0, None)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.fit_low_pass(frequency, np.full(31, np.nan), 1e3, 20e6)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.fit_low_pass(frequency, 500 + 1e9 / frequency, 1e8, 2e8)


def test_switching_flicker_adds_in_amplitude_over_the_cycle():
    frequency = np.geomspace(1e3, 1e9, 31)
    # device xr1 at two bias points: flicker 1e6 and 9e6, white 100 and 300;
    # a tail device is left to the slow groups
    points = [{"xdco.xs0.xr1.x0.rbody": 100.0 + 1e6 / frequency, "xdco.xs0.xm5": 1e9 / frequency},
              {"xdco.xs0.xr1.x0.rbody": 300.0 + 9e6 / frequency, "xdco.xs0.xm5": 1e9 / frequency}]
    white, flicker = ring_noise.switching_terms(frequency, points, sources(), 1e3, 200e6)
    assert white == pytest.approx(200.0, rel=1e-3)
    assert flicker == pytest.approx(4e6, rel=1e-3)

    # a second, equal device adds in power
    for point in points:
        point["xdco.xs1.xr1.x0.rbody"] = point["xdco.xs0.xr1.x0.rbody"]
    white, flicker = ring_noise.switching_terms(frequency, points, sources(), 1e3, 200e6)
    assert white == pytest.approx(400.0, rel=1e-3) and flicker == pytest.approx(8e6, rel=1e-3)

    with pytest.raises(ring_noise.NoiseError, match="no switching device"):
        ring_noise.switching_terms(frequency, [{"xbias.xm1": frequency}], sources(), 1e3, 200e6)


def test_known_answer_in_both_orders():
    frequency = np.geomspace(1e3, 1e9, 31)
    noise = 1e-22 + 1e-18 / frequency                       # A^2/Hz of the resistor
    power = (6e11) ** 2 * noise
    by_steps, by_kicks, ratio = ring_noise.known_answer(frequency, power, 6e11, 3e11, 1e3, 20e6)
    assert ratio == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert by_kicks / by_steps == pytest.approx(0.25, rel=1e-6)
    inside = (frequency >= 1e3) & (frequency <= 20e6)
    assert by_steps == pytest.approx(np.mean(power[inside]))

    # the other order, and a sign that differs only in sign
    _, _, ratio = ring_noise.known_answer(frequency, power, 6e11, 12e11, 1e3, 20e6)
    assert ratio == pytest.approx(20 * np.log10(2.0), abs=1e-6)
    _, _, ratio = ring_noise.known_answer(frequency, power, -6e11, 6e11, 1e3, 20e6)
    assert ratio == pytest.approx(0.0, abs=1e-9)

    with pytest.raises(ring_noise.NoiseError, match="silent"):
        ring_noise.known_answer(frequency, power * 0, 6e11, 6e11, 1e3, 20e6)
    with pytest.raises(ring_noise.NoiseError, match="silent"):
        ring_noise.known_answer(frequency, power, 6e11, 0.0, 1e3, 20e6)
    with pytest.raises(ring_noise.NoiseError, match="fewer than 3"):
        ring_noise.known_answer(frequency, power, 6e11, 6e11, 2e3, 2.5e3)


def test_node_labels():
    assert ring_noise.node_label("vbn") == "vbn"
    assert ring_noise.node_label("xdco.vfine") == "vfine"
    assert ring_noise.node_label("xdco.xstage3.latch") == "latch3"


# -----------------------------------------------------------------------------
# Staircase
# -----------------------------------------------------------------------------

def staircase(rows, base=800e6, drift=0.0, step=1 / 800e6 / 100, settling=0.0):
    """Ring node p0 and line vb whose frequency and voltage follow the rows
    (source, current, start, stop, frequency shift, line voltage), with a
    linear drift over the record and an exponential settling (10 ns)."""
    stop = max(row[3] for row in rows) + 2e-9
    time = np.arange(0, stop, step)
    frequency = np.full_like(time, base) + drift * time / stop + settling * np.exp(-time / 10e-9)
    voltage = np.full_like(time, 0.8)
    for _, _, start, end, shift, line in rows:
        inside = (time >= start - 2e-9) & (time < end + 1e-9)
        frequency[inside] += shift
        voltage[inside] = line
    phase = np.cumsum(frequency) * step
    columns = {"time": time, "v(xdco.p0)": 0.9 + 0.3 * np.sin(2 * np.pi * phase), "v(vb)": voltage}
    schedule = [{"source": source, "current": current, "start": start, "stop": end,
                 "vector": "v(vb)" if source == "vb" else None}
                for source, current, start, end, _, _ in rows]
    return columns, schedule


ROWS = [("base", 0, 10e-9, 20e-9, 0, 0.8),
        ("vb", 1e-6, 26e-9, 36e-9, 1.2e6, 0.8014),
        ("vb", -1e-6, 42e-9, 52e-9, -1.2e6, 0.7986),
        ("tail0", 1e-6, 58e-9, 68e-9, -0.6e6, 0.8),
        ("tail0", -1e-6, 74e-9, 84e-9, 0.6e6, 0.8),
        ("base", 0, 90e-9, 100e-9, 0, 0.8)]


def test_staircase_transfers():
    columns, schedule = staircase(ROWS)
    result = ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)
    assert result["frequency_hz"] == pytest.approx(800e6, rel=1e-6)
    assert result["sources"]["vb"]["hz_per_a"] == pytest.approx(1.2e12, rel=0.01)
    assert result["sources"]["vb"]["hz_per_v"] == pytest.approx(1.2e6 / 1.4e-3, rel=0.01)
    assert result["sources"]["tail0"]["hz_per_a"] == pytest.approx(-0.6e12, rel=0.01)
    assert result["sources"]["tail0"]["hz_per_v"] is None
    assert result["lines"]["vb"] == pytest.approx(0.8)

    # a linear drift of the base drops out
    columns, schedule = staircase(ROWS, drift=100e3)
    result = ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)
    assert result["sources"]["tail0"]["hz_per_a"] == pytest.approx(-0.6e12, rel=0.01)
    assert result["sources"]["vb"]["skew"] < 0.02


def test_staircase_base_half_way_follows_a_settling_ring():
    # the ring settles by 2 MHz with a 10 ns time constant from t = 0; a base
    # drawn straight from end to end reads the early source's signs apart
    rows = [("base", 0, 10e-9, 20e-9, 0, 0.8),
            ("vb", 1e-6, 26e-9, 36e-9, 1.2e6, 0.8014),
            ("vb", -1e-6, 42e-9, 52e-9, -1.2e6, 0.7986),
            ("base", 0, 58e-9, 68e-9, 0, 0.8),
            ("tail0", 1e-6, 74e-9, 84e-9, -0.6e6, 0.8),
            ("tail0", -1e-6, 90e-9, 100e-9, 0.6e6, 0.8),
            ("base", 0, 106e-9, 116e-9, 0, 0.8)]
    columns, schedule = staircase(rows, settling=2e6)
    result = ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)
    assert result["sources"]["vb"]["skew"] < 0.25
    assert result["sources"]["vb"]["hz_per_a"] == pytest.approx(1.2e12, rel=0.05)

    ends = [row for index, row in enumerate(schedule) if index != 3]
    with pytest.raises(ring_noise.NoiseError, match="two signs"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", ends)


def test_staircase_refuses_a_one_sided_step():
    rows = list(ROWS)
    rows[2] = ("vb", -1e-6, 42e-9, 52e-9, -0.3e6, 0.7986)
    columns, schedule = staircase(rows)
    with pytest.raises(ring_noise.NoiseError, match="two signs"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)

    # the same slip on the other sign
    rows = list(ROWS)
    rows[1] = ("vb", 1e-6, 26e-9, 36e-9, 0.3e6, 0.8014)
    columns, schedule = staircase(rows)
    with pytest.raises(ring_noise.NoiseError, match="two signs"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)


def test_staircase_refuses_a_settling_ring():
    rows = list(ROWS)
    rows[-1] = ("base", 0, 90e-9, 100e-9, 1.0e6, 0.8)
    columns, schedule = staircase(rows)
    with pytest.raises(ring_noise.NoiseError, match="still settling"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", schedule)


def test_staircase_needs_bases_and_both_signs():
    columns, schedule = staircase(ROWS)
    with pytest.raises(ring_noise.NoiseError, match="base window at each end"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", schedule[:-1])
    with pytest.raises(ring_noise.NoiseError, match="one step of each sign"):
        ring_noise.step_transfers(columns, "v(xdco.p0)", [row for row in schedule if row["current"] >= 0
                                                           or row["source"] != "vb"])
    short = {name: values[:len(values) // 2] for name, values in columns.items()}
    with pytest.raises(ring_noise.NoiseError, match="too few"):
        ring_noise.step_transfers(short, "v(xdco.p0)", schedule)


def test_garbled_schedule_fails(tmp_path):
    (tmp_path / "steps.schedule").write_text("# source current start stop\nbase 0 1e-9\n")
    with pytest.raises(ring_noise.NoiseError, match="not a step row"):
        ring_noise.read_schedule(tmp_path / "steps.schedule")
    (tmp_path / "steps.schedule").write_text("vbn 1u 1e-9 2e-9\n")
    with pytest.raises(ring_noise.NoiseError, match="not a number"):
        ring_noise.read_schedule(tmp_path / "steps.schedule")
    (tmp_path / "steps.schedule").write_text("vbn 1e-6 3e-9 2e-9\n")
    with pytest.raises(ring_noise.NoiseError, match="ends before"):
        ring_noise.read_schedule(tmp_path / "steps.schedule")
    (tmp_path / "steps.schedule").write_text("# nothing\n")
    with pytest.raises(ring_noise.NoiseError, match="holds no step"):
        ring_noise.read_schedule(tmp_path / "steps.schedule")
    with pytest.raises(ring_noise.NoiseError, match="cannot read"):
        ring_noise.read_schedule(tmp_path / "none.schedule")


def test_groups_command_needs_both_halves_of_the_check(tmp_path, capsys):
    arguments = ["groups", "isf.json", "point0.txt", "--lines", "lines.txt", "--tails", "tails.txt",
                 "--netlists", "cells.spice", "--nodes", "p0,n0"]
    assert ring_noise.main([*arguments, "--steps", "steps.json"]) == 1
    assert "both --steps and --known" in capsys.readouterr().err
    assert ring_noise.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


def test_commands_fail_on_missing_or_garbled_files(tmp_path, capsys):
    assert ring_noise.main(["sources", str(tmp_path / "none.spice"), "--nodes", "p0,n0"]) == 1
    assert "cannot read" in capsys.readouterr().err

    (tmp_path / "cells.spice").write_text(STAGE + CORE.replace(".subckt core", ".subckt dco_core"))
    assert ring_noise.main(["sources", str(tmp_path / "cells.spice"), "--nodes", "a,b"]) == 1
    assert "no subcircuit cml_stage" in capsys.readouterr().err

    columns, schedule = staircase(ROWS)
    names = list(columns)
    rows = np.array([columns[name] for name in names]).T
    (tmp_path / "steps.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row)
                                                                          for row in rows) + "\n")
    (tmp_path / "steps.schedule").write_text("\n".join(
        f"{row['source']} {row['current']} {row['start']} {row['stop']}" + (f" {row['vector']}" if row["vector"] else "")
        for row in schedule) + "\n")
    arguments = ["steps", str(tmp_path / "steps.txt"), "--schedule", str(tmp_path / "steps.schedule"),
                 "--node", "v(xdco.p0)", "--out", str(tmp_path / "steps.json")]
    assert ring_noise.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["direct_tail0_hz_per_a"]) == pytest.approx(-6e11, rel=0.01)
    assert float(printed["direct_vb_hz_per_v"]) == pytest.approx(1.2e6 / 1.4e-3, rel=0.01)

    (tmp_path / "steps.schedule").write_text("vb 1e-6 2e-8\n")
    assert ring_noise.main(arguments) == 1
    assert "not a step row" in capsys.readouterr().err
