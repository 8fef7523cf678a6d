import math

import numpy as np
import pytest

import noise
from measure import MeasureError

PERIOD = 250e-12


# KICK RESPONSE

def kicked_edges(steps, kicks, offsets=(0.0, 31e-12, 140e-12), cycles=80, settle_noise=0.0):
    edges = []
    for offset in offsets:
        times = offset + PERIOD * np.arange(cycles)
        moved = times + np.array([sum(step for step, kick in zip(steps, kicks) if kick <= time) for time in times])
        # edges just after a kick are disturbed, as while the ring recovers its amplitude
        for kick in kicks:
            near = (times >= kick) & (times < kick + 0.5 * PERIOD)
            moved[near] += settle_noise
        edges.append(moved)
    return edges


def test_kick_steps_are_recovered_with_their_signs():
    kicks = [5.3 * PERIOD, 17.7 * PERIOD, 30.1 * PERIOD, 50.9 * PERIOD]
    steps = [1.0e-12, -0.4e-12, 0.25e-12, -1.7e-12]
    edges = kicked_edges(steps, kicks, settle_noise=3e-12)
    period, found, residual = noise.kick_shifts(edges, kicks, PERIOD * 1.001, settle=0.5 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(steps, abs=1e-17)
    assert residual < 1e-17


def test_kick_fit_without_settling_sees_the_disturbed_edges():
    kicks = [5.3 * PERIOD, 17.7 * PERIOD, 30.1 * PERIOD]
    edges = kicked_edges([1e-12, 1e-12, 1e-12], kicks, settle_noise=3e-12)
    _, found, residual = noise.kick_shifts(edges, kicks, PERIOD, settle=0.0)
    assert residual > 1e-13
    assert not np.allclose(found, 1e-12, atol=1e-15)


def test_kick_fit_fails_on_garbled_edges():
    kicks = [5.3 * PERIOD, 17.7 * PERIOD]
    edges = kicked_edges([1e-12, 1e-12], kicks)
    broken = [edges[0][::-1], edges[1]]
    with pytest.raises(MeasureError):
        noise.kick_shifts(broken, kicks, PERIOD, settle=0.5 * PERIOD)
    skipped = [np.delete(edges[0], 10), edges[1]]
    with pytest.raises(MeasureError):
        noise.kick_shifts(skipped, kicks, PERIOD, settle=0.5 * PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, [5.3 * PERIOD, 5.4 * PERIOD], PERIOD, settle=0.5 * PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_shifts(edges, [5.3 * PERIOD, 79.2 * PERIOD], PERIOD, settle=0.9 * PERIOD)


def test_kick_phase_counts_from_the_last_rising_edge():
    edges = 10e-12 + PERIOD * np.arange(10)
    phases = noise.kick_phases(edges, [10e-12 + 2.25 * PERIOD, 10e-12 + 5.9 * PERIOD], PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        noise.kick_phases(edges, [0.0], PERIOD)


def test_edge_shift_of_a_driven_node():
    inputs = 3e-12 + PERIOD * np.arange(12)
    outputs = inputs + 20e-12
    outputs[4] += 0.6e-12
    outputs[7] -= 0.2e-12
    kicks = [outputs[4] - 0.1 * PERIOD, outputs[7] - 0.3 * PERIOD]
    phase, shift = noise.edge_shifts(inputs, outputs, kicks, PERIOD)
    assert phase == pytest.approx([-0.1, -0.3])
    assert shift == pytest.approx([0.6e-12, -0.2e-12], abs=1e-18)


def test_edge_shift_with_swapped_edges_fails():
    inputs = 3e-12 + PERIOD * np.arange(12)
    outputs = inputs + 20e-12
    with pytest.raises(MeasureError):
        noise.edge_shifts(outputs, inputs, [inputs[5] - 0.1 * PERIOD], PERIOD)


# CYCLE INTEGRALS AGAINST CLOSED FORMS

PHASES = (np.arange(64) + 0.5) / 64


def test_white_diffusion_of_a_flat_sensitivity():
    h, density = 2e3, 1e-23                       # s/C and A^2/Hz
    rate = noise.white_diffusion(PHASES, np.full(64, h), PHASES, np.full(64, density), PERIOD, 16)
    assert rate == pytest.approx(16 * 0.5 * h ** 2 * density, rel=1e-6)


def test_white_diffusion_of_a_sine_sensitivity_is_half():
    h, density = 2e3, 1e-23
    sine = h * np.sin(2 * math.pi * PHASES)
    rate = noise.white_diffusion(PHASES, sine, PHASES, np.full(64, density), PERIOD, 1)
    assert rate == pytest.approx(0.25 * h ** 2 * density, rel=1e-3)


def test_white_diffusion_weights_the_noise_where_the_sensitivity_is():
    h = np.where(PHASES < 0.5, 2e3, 0.0)
    early = np.where(PHASES < 0.5, 1e-23, 0.0)
    late = np.where(PHASES >= 0.5, 1e-23, 0.0)
    assert noise.white_diffusion(PHASES, h, PHASES, early, PERIOD, 1) > 10 * noise.white_diffusion(
        PHASES, h, PHASES, late, PERIOD, 1) + 1e-30


def test_flicker_of_two_devices_is_not_cancelled():
    h = np.where(PHASES < 0.5, 2e3, -2e3)
    pull_up = np.where(PHASES < 0.5, 1e-18, 0.0)
    pull_down = np.where(PHASES >= 0.5, 1e-18, 0.0)
    apart = noise.flicker_coefficient(PHASES, h, PHASES, [pull_up, pull_down], 16)
    closed = 16 * 2 * (2e3 * math.sqrt(1e-18) / 2) ** 2 / (4 * math.pi ** 2)
    assert apart == pytest.approx(closed, rel=0.02)
    flat = noise.flicker_coefficient(PHASES, np.full(64, 2e3), PHASES, [np.full(64, 1e-18)], 1)
    assert flat == pytest.approx((2e3 * 1e-9) ** 2 / (4 * math.pi ** 2), rel=1e-6)


def test_edge_flicker_in_a_band():
    value = noise.edge_flicker(PHASES, np.full(64, 2e3), PHASES, [np.full(64, 1e-18)], PERIOD, 1e4, 1e8)
    assert value == pytest.approx((PERIOD * 2e3 * 1e-9) ** 2 * math.log(1e4), rel=1e-6)
    with pytest.raises(MeasureError):
        noise.edge_flicker(PHASES, np.full(64, 2e3), PHASES, [np.full(64, 1e-18)], PERIOD, 1e8, 1e4)


def test_band_power_against_closed_forms():
    freq = np.logspace(3, 9, 13)
    assert noise.band_power(freq, 1e-20 / freq ** 2, 1e4, 2.5e8) == pytest.approx(1e-20 * (1 / 1e4 - 1 / 2.5e8), rel=1e-9)
    assert noise.band_power(freq, 1e-20 / freq, 1e4, 2.5e8) == pytest.approx(1e-20 * math.log(2.5e4), rel=1e-9)
    assert noise.band_power(freq, np.full(13, 1e-30), 1e4, 2.5e8) == pytest.approx(1e-30 * (2.5e8 - 1e4), rel=1e-9)


def test_band_power_refuses_a_bad_table():
    freq = np.logspace(3, 9, 13)
    with pytest.raises(MeasureError):
        noise.band_power(freq, 1e-20 / freq ** 2, 1e2, 2.5e8)
    with pytest.raises(MeasureError):
        noise.band_power(freq[::-1], 1e-20 / freq ** 2, 1e4, 2.5e8)
    with pytest.raises(MeasureError):
        noise.band_power(freq, -1e-20 / freq ** 2, 1e4, 2.5e8)


# NGSPICE NOISE TABLES

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xring.nn\tvoltage-density
\t3\tonoise_n.xring.nn_1overf\tvoltage-density
\t4\tonoise_n.xring.nn_id\tvoltage-density
\t5\tonoise_n.xbias.nm\tvoltage-density
\t6\tonoise_n.xbias.nm_1overf\tvoltage-density
\t7\tonoise_n.xbias.nm_id\tvoltage-density
Values:
 0\t1.0e+05
\t{t0}
\t{d0}
\t{f0}
\t{w}
\t{b0}
\t{bf0}
\t{bw}

 1\t1.0e+09
\t{t1}
\t{d1}
\t{f1}
\t{w}
\t{b1}
\t{bf1}
\t{bw}
"""


def noise_table(tmp_path, text=None):
    white, flicker = 4e-24, 1e-17          # A^2/Hz and A^2 (density times frequency)
    bias_white, bias_flicker = 1e-24, 2e-17
    values = {"w": math.sqrt(white), "bw": math.sqrt(bias_white),
              "f0": math.sqrt(flicker / 1e5), "f1": math.sqrt(flicker / 1e9),
              "bf0": math.sqrt(bias_flicker / 1e5), "bf1": math.sqrt(bias_flicker / 1e9)}
    values["d0"] = math.sqrt(white + flicker / 1e5)
    values["d1"] = math.sqrt(white + flicker / 1e9)
    values["b0"] = math.sqrt(bias_white + bias_flicker / 1e5)
    values["b1"] = math.sqrt(bias_white + bias_flicker / 1e9)
    values["t0"] = math.sqrt(values["d0"] ** 2 + values["b0"] ** 2)
    values["t1"] = math.sqrt(values["d1"] ** 2 + values["b1"] ** 2)
    path = tmp_path / "table.raw"
    path.write_text(text if text is not None else RAW.format(**values))
    return path


def test_noise_table_split_with_the_bias_left_out(tmp_path):
    vectors = noise.read_ascii_raw(noise_table(tmp_path))
    white, flicker = noise.split_noise(vectors, 1e9, 1e5, exclude=(".xbias.",))
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx({"n.xring.nn": 1e-17})
    white_all, flicker_all = noise.split_noise(vectors, 1e9, 1e5)
    assert white_all == pytest.approx(5e-24, rel=1e-6)
    assert flicker_all["n.xbias.nm"] == pytest.approx(2e-17)


def test_noise_table_missing_frequency_fails(tmp_path):
    vectors = noise.read_ascii_raw(noise_table(tmp_path))
    with pytest.raises(MeasureError):
        noise.split_noise(vectors, 1e8, 1e5)


def test_garbled_noise_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(tmp_path / "absent.raw")
    good = noise_table(tmp_path).read_text()
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(noise_table(tmp_path, good.replace("No. Points: 2", "No. Points: 3")))
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(noise_table(tmp_path, good.replace("1.0e+09", "one")))
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(noise_table(tmp_path, "Title: nothing here\n"))


# DELAYS, TRANSITIONS AND THE BIAS POLE

def test_edge_delay_and_swapped_edges():
    ring = 5e-12 + PERIOD * np.arange(8)
    divider = ring[[2, 6]] + 25.8e-12
    assert noise.edge_delay(ring, divider, PERIOD) == pytest.approx([25.8e-12, 25.8e-12])
    with pytest.raises(MeasureError):
        noise.edge_delay(divider, ring[3:5], PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_delay(ring[3:], ring[:1], PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_delay([], divider, PERIOD)


def test_transition_time_of_a_ramp():
    time = np.linspace(0, 200e-12, 2001)
    rising = np.clip((time - 80e-12) / 30e-12, 0, 1) * 0.7
    assert noise.transition(time, rising, 95e-12, 0.7) == pytest.approx(30e-12, rel=1e-3)
    falling = 0.7 - rising
    assert noise.transition(time, falling, 95e-12, 0.7) == pytest.approx(30e-12, rel=1e-3)
    assert noise.transition(time, 0.5 * rising, 95e-12, 0.7) is None


def test_pole_of_an_rc_impedance():
    freq = np.logspace(3, 11, 81)
    impedance = 12e3 / np.sqrt(1 + (freq / 3e6) ** 2)
    assert noise.pole(freq, impedance) == pytest.approx(3e6, rel=0.01)
    with pytest.raises(MeasureError):
        noise.pole(freq, np.full(81, 12e3))
    with pytest.raises(MeasureError):
        noise.pole(freq[::-1], impedance)


def test_response_points_in_the_model_convention():
    # the stable point sits at a lag of 0.1 UI; a ring 0.05 UI early (lag 0.05) is retarded by 0.02 UI
    phases = [0.05, 0.15, 0.6]
    shifts = [-0.02, 0.03, 0.01]
    points = noise.response_points(phases, shifts, 0.1)
    assert np.array(points) == pytest.approx(np.array([(-0.05, -0.03), (0.05, 0.02), (0.5, -0.01)]), abs=1e-9)
    with pytest.raises(MeasureError):
        noise.response_points([0.05, 0.05, 0.3], shifts, 0.1)
    with pytest.raises(MeasureError):
        noise.response_points([0.05, float("nan"), 0.3], shifts, 0.1)


def test_kick_fit_with_a_creeping_frequency():
    kicks = [5.3 * PERIOD, 17.7 * PERIOD, 30.1 * PERIOD, 50.9 * PERIOD]
    steps = [1.0e-12, -0.4e-12, 0.25e-12, -1.7e-12]
    creeping = [series + 2e-12 * (np.arange(series.size) / series.size) ** 2 for series in kicked_edges(steps, kicks)]
    _, plain, _ = noise.kick_shifts(creeping, kicks, PERIOD, settle=0.5 * PERIOD)
    _, fitted, residual = noise.kick_shifts(creeping, kicks, PERIOD, settle=0.5 * PERIOD, drift=3)
    assert fitted == pytest.approx(steps, abs=1e-16)
    assert residual < 1e-16
    assert np.max(np.abs(plain - steps)) > 1e-14


def test_switching_variance_against_closed_form():
    # 1 mA charging a net over 20 ps, 4e-24 A^2/Hz white and 1e-17 A^2 of flicker from 10 kHz to 250 MHz
    white = 0.5 * 4e-24 * 20e-12 / 1e-3 ** 2
    flicker = 1e-17 * (20e-12 / 1e-3) ** 2 * math.log(2.5e4)
    assert noise.switching_variance(4e-24, 1e-17, 20e-12, 1e-3, 1e4, 2.5e8) == pytest.approx(white + flicker, rel=1e-12)
    assert noise.switching_variance(4e-24, 0.0, 20e-12, 2e-3, 1e4, 2.5e8) == pytest.approx(white / 4, rel=1e-12)
    with pytest.raises(MeasureError):
        noise.switching_variance(4e-24, 1e-17, 20e-12, 0.0, 1e4, 2.5e8)
    with pytest.raises(MeasureError):
        noise.switching_variance(-4e-24, 1e-17, 20e-12, 1e-3, 1e4, 2.5e8)


# SAMPLER DELAY TRIM

def test_trim_step_from_the_end_codes():
    import characterise
    delays = {0: 50.0e-12, 8: 54.6e-12, 15: 59.0e-12}
    assert characterise.trim_step(delays) == pytest.approx(0.6e-12, rel=1e-9)
    assert characterise.trim_step(dict(reversed(list(delays.items())))) == pytest.approx(0.6e-12, rel=1e-9)


def test_trim_step_that_shortens_the_clock_fails():
    import characterise
    from benchlib import BenchError
    with pytest.raises(BenchError):
        characterise.trim_step({0: 59.0e-12, 15: 50.0e-12})
    with pytest.raises(BenchError):
        characterise.trim_step({8: 54.0e-12})


# PHASE RESPONSE FROM THE INJECTION BENCH'S REPORT

REPORT = "\n".join(
    ["pulse widths over the train 121.3 121.4 ps"]
    + [f"sweep{index}: phase {index / 8:+.4f} shift {0.02 * math.sin(2 * math.pi * (index / 8 - 0.181)):+.5f} "
       "spread 0.00100" for index in range(8)]
    + ["beta_low: phase +0.2210 shift +0.01600 spread 0.00100",
       "beta_high: phase +0.1410 shift -0.01600 spread 0.00100",
       "corner tt band 8 strength 1 period 255.66 ps (3.911 GHz) stable point +0.1810 UI",
       "steady pulse width 121.30 ps, 0.474 of the period"])


def test_response_from_a_known_report():
    import characterise
    found = characterise.read_response(REPORT)
    assert found["lock_point_s"] == pytest.approx(0.181 * 255.66e-12, rel=1e-9)
    assert found["pulse_width_s"] == pytest.approx(121.30e-12, rel=1e-9)
    assert found["strength"] == 1
    points = dict((round(error, 4), correction) for error, correction in found["points"])
    # at a stable point the error and its correction share their sign
    assert points[-0.04] == pytest.approx(-0.016, abs=1e-9)
    assert points[0.04] == pytest.approx(0.016, abs=1e-9)
    assert len(found["points"]) == 10


def test_report_without_a_stable_point_or_with_a_bad_number_fails():
    import characterise
    from benchlib import BenchError
    with pytest.raises(BenchError):
        characterise.read_response(REPORT.replace("stable point", "stable"))
    with pytest.raises(BenchError):
        characterise.read_response(REPORT.replace("period 255.66 ps", "period 2556.6 ps"))
    with pytest.raises(BenchError):
        characterise.read_response("\n".join(REPORT.splitlines()[:4]))


def test_other_strengths_scale_by_the_tap_fins():
    import characterise
    response = {"strength": 1, "points": [(-0.1, 0.05), (0.0, 0.0), (0.1, -0.07)]}
    tables = characterise.response_tables(response)
    assert tables["1"]["correction_ui"] == [0.05, 0.0, -0.07]
    assert tables["3"]["correction_ui"] == pytest.approx([0.05 * 9 / 7, 0.0, -0.07 * 9 / 7], abs=1e-6)
    assert tables["0"]["correction_ui"] == pytest.approx([0.05 * 6 / 7, 0.0, -0.07 * 6 / 7], abs=1e-6)
    assert tables["3"]["error_ui"] == tables["0"]["error_ui"] == [-0.1, 0.0, 0.1]


def test_band_and_free_frequencies_from_the_report():
    import characterise
    text = "probe0: band 0 free-running period 204.81 ps\nprobe12: band 12 free-running period 329.77 ps\n" \
           "check4: band 4 free-running period 244.63 ps\n" + REPORT.replace("band 8", "band 5")
    band, table = characterise.probed_bands(text)
    assert band == 5
    assert table == pytest.approx({(0, 256): 1e12 / 204.81, (12, 256): 1e12 / 329.77, (4, 256): 1e12 / 244.63})


def test_report_without_a_band_or_a_free_run_fails():
    import characterise
    from benchlib import BenchError
    with pytest.raises(BenchError):
        characterise.probed_bands("probe0: band 0 free-running period 204.81 ps\n")
    with pytest.raises(BenchError):
        characterise.probed_bands(REPORT)
    with pytest.raises(BenchError):
        characterise.probed_bands("probe0: band 0 free-running period 0 ps\n" + REPORT)


def test_bypass_held_low_and_its_source_named():
    import characterise
    from benchlib import BenchError
    deck = "Vbypass bypasssrc 0 0.7\nXbypass bypasssrc bypass vdd 0 logic_out\nVinjen injensrc 0 0.7\n"
    held, source = characterise.hold_bypass_low(deck)
    assert source == "vbypass"
    assert "Vbypass bypasssrc 0 0\n" in held and "Vinjen injensrc 0 0.7" in held
    with pytest.raises(BenchError):
        characterise.hold_bypass_low(deck.replace("Xbypass", "* Xbypass"))
    with pytest.raises(BenchError):
        characterise.hold_bypass_low(deck.replace("Vbypass bypasssrc", "Vbypass other"))


# TUNING TABLE

def tuning_result(code):
    table = {(5, 0): 3.6e9, (5, code): 4.0e9, (5, 511): 4.1e9, (4, code): 4.2e9, (6, code): 3.85e9,
             (0, 256): 4.9e9, (12, 256): 3.0e9}
    if code == 511:
        table[5, 511] = 4.0e9
    return {"band": 5, "code": code, "table": table}


def test_tuning_table_keeps_the_measured_points():
    import characterise
    trims, rows, measured = characterise.full_table(tuning_result(401))
    assert trims == [0, 401, 511]
    assert rows[5] == [3.6e9, 4.0e9, 4.1e9]
    assert rows[4][1] == pytest.approx(4.2e9) and rows[6][1] == pytest.approx(3.85e9)
    assert rows[4][0] / rows[4][1] == pytest.approx(3.6 / 4.0)
    assert measured == [4, 5, 6]
    assert rows[0][1] > rows[4][1] > rows[6][1] > rows[12][1] > rows[31][1]


def test_tuning_table_at_a_trim_end_holds_the_end_once():
    import characterise
    trims, rows, _ = characterise.full_table(tuning_result(511))
    assert trims == [0, 511]
    assert rows[5] == [3.6e9, 4.0e9]
    assert all(len(row) == 2 for row in rows)
