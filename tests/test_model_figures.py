"""Model bench measurement tests"""
import math

import numpy as np
import pytest

from measure import MeasureError, model, model_cal


def test_fundamental_gives_amplitude_and_phase():
    t = np.linspace(0, 2e-9, 4001)
    x = 0.3 * np.cos(2 * np.pi * 5e9 * t - 0.4) + 0.7
    phasor = model.fundamental(t, x, 5e9, 0.2e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-3)


def test_fundamental_needs_two_cycles():
    t = np.linspace(0, 0.3e-9, 100)
    with pytest.raises(MeasureError):
        model.fundamental(t, np.sin(t), 5e9, 0.0)


def test_large_signal_capacitance_of_a_known_part():
    f = 5.5e9
    w = 2 * np.pi * f
    t = np.linspace(0, 2e-9, 8001)
    v = 0.2 * np.sin(w * t)
    c, g = 80e-15, 1e-4
    i = c * 0.2 * w * np.cos(w * t) + g * v
    cap, q = model.large_signal_capacitance(t, v, i, f, 0.3e-9)
    assert cap == pytest.approx(c, rel=1e-3)
    assert q == pytest.approx(w * c / g, rel=1e-3)


def test_large_signal_capacitance_rejects_a_swapped_current():
    f = 5.5e9
    w = 2 * np.pi * f
    t = np.linspace(0, 2e-9, 8001)
    v = 0.2 * np.sin(w * t)
    i = 80e-15 * 0.2 * w * np.cos(w * t) + 1e-4 * v
    with pytest.raises(MeasureError):
        model.large_signal_capacitance(t, v, -i, f, 0.3e-9)


def parallel_tank(f, f0, r, q):
    """Impedance of a parallel RLC tank."""
    w0 = 2 * np.pi * f0
    c = q / (w0 * r)
    l = 1 / (w0 ** 2 * c)
    w = 2 * np.pi * f
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def test_tank_resonance_of_a_known_tank():
    f = np.linspace(3e9, 9e9, 2401)
    peak, rp, q = model.tank_resonance(f, parallel_tank(f, 5.5e9, 250.0, 8.0))
    assert peak == pytest.approx(5.5e9, rel=2e-3)
    assert rp == pytest.approx(250.0, rel=1e-3)
    assert q == pytest.approx(8.0, rel=0.01)


def test_tank_resonance_needs_the_peak_inside():
    f = np.linspace(6e9, 9e9, 301)
    with pytest.raises(MeasureError):
        model.tank_resonance(f, parallel_tank(f, 5.5e9, 250.0, 8.0))


def test_flicker_corner_of_a_known_spectrum():
    f = np.logspace(2, 9, 71)
    density = np.sqrt(1e-18 * (1 + 1e4 / f))
    # Twice the level at 1 MHz, which holds 1% of flicker, falls at 10 kHz / 1.02.
    assert model.flicker_corner(f, density) == pytest.approx(1e4 / 1.02, rel=0.03)


def test_flicker_corner_of_white_noise_is_the_lowest_point():
    f = np.logspace(2, 9, 71)
    assert model.flicker_corner(f, np.full(f.size, 1e-9)) == pytest.approx(100.0)


def test_flicker_corner_rejects_a_garbled_sweep():
    with pytest.raises(MeasureError):
        model.flicker_corner([1e6, 1e3, 1e9], [1e-9, 2e-9, 1e-9])


def noise_plot(tank, core, part):
    """A one-point noise run with shares of the tank's loss and of the core."""
    whole = tank[0] ** 2 + tank[1] ** 2 + core ** 2
    return {
        "frequency": np.array([5.5e9]),
        "onoise_spectrum": np.array([math.sqrt(whole)]),
        "onoise_r.x1.xcoil.rp": np.array([tank[0]]),
        "onoise_r.x1.xcoil.rp_thermal": np.array([part]),
        "onoise_n.x1.xvar.xmvp1.nsg13_lv_pmos": np.array([tank[1]]),
        "onoise_n.x1.xvar.xmvp1.nsg13_lv_pmos_flicker": np.array([part]),
        "onoise_n.x1.xcore.x3.nr1": np.array([core]),
        "onoise_n.x1.xcore.x3.nr1_body": np.array([part]),
    }


def test_noise_factor_sets_all_noise_against_the_tank():
    plot = noise_plot((3e-9, 1e-9), 4e-9, 2e-9)
    assert model.noise_factor(plot, 5.5e9) == pytest.approx((9 + 1 + 16) / (9 + 1))


def test_noise_factor_needs_device_shares():
    plot = {"frequency": np.array([5.5e9]), "onoise_spectrum": np.array([1e-9])}
    with pytest.raises(MeasureError):
        model.noise_factor(plot, 5.5e9)


def band(inductance, cfix, cbank, cvar):
    return 1 / (2 * math.pi * math.sqrt(inductance * (cfix + cbank + cvar)))


def split_bank():
    """A bank whose bit 3 switches three of its eight steps, 32 fF a step."""
    return [110e-15 + 32e-15 * (code % 8) + 96e-15 * (code // 8) for code in range(16)]


def test_fit_tank_recovers_inductance_fixed_capacitance_and_divider_share():
    cbank = split_bank()
    total = model.with_divider(cbank, 160e-15)
    measured = {code: band(0.82e-9, 610e-15, total[code], 60e-15) for code in (4, 7, 12)}
    inductance, cfix, cdiv = model.fit_tank(measured, cbank, 60e-15)
    assert inductance == pytest.approx(0.82e-9, rel=1e-9)
    assert cfix == pytest.approx(610e-15, rel=1e-9)
    assert cdiv == pytest.approx(160e-15, rel=1e-9)


def test_divider_share_only_above_code_7():
    total = model.with_divider(split_bank(), 160e-15)
    assert total[7] == pytest.approx(split_bank()[7])
    assert total[8] - split_bank()[8] == pytest.approx(160e-15)
    with pytest.raises(MeasureError):
        model.with_divider(split_bank()[:8], 160e-15)


def test_fit_tank_needs_every_code():
    cbank = split_bank()
    with pytest.raises(MeasureError):
        model.fit_tank({4: 5.5e9, 7: 5.3e9}, cbank, 60e-15)


def test_fit_tank_rejects_frequencies_in_the_wrong_order():
    cbank = split_bank()
    with pytest.raises(MeasureError):
        model.fit_tank({4: 5.0e9, 7: 5.6e9, 12: 4.8e9}, cbank, 60e-15)


def test_fit_tank_rejects_a_divider_that_takes_capacitance_away():
    cbank = split_bank()
    measured = {code: band(0.82e-9, 610e-15, cbank[code], 60e-15) for code in (4, 7)}
    measured[12] = band(0.82e-9, 610e-15, cbank[12] - 50e-15, 60e-15)
    with pytest.raises(MeasureError):
        model.fit_tank(measured, cbank, 60e-15)


def linear_bands(step, reach, narrow_code):
    """Bands that fall by step a code and tune over reach, one code tuning over half of it."""
    def frequency(code, vtune):
        span = reach / 2 if code == narrow_code else reach
        return 6.0e9 - step * code - span * (vtune - model.VT_MID) / 1.1
    return frequency


@pytest.mark.parametrize("narrow", [2, 12])
def test_overlaps_finds_the_worst_pair_anywhere(narrow):
    share, code = model.overlaps(linear_bands(80e6, 120e6, narrow))
    # Codes narrow - 1 and narrow share 0.5 * (120 + 60) - 80 = 10 MHz of a 80 MHz step.
    assert share == pytest.approx(12.5, abs=1e-6)
    assert code == narrow - 1


def test_overlaps_rejects_a_band_out_of_order():
    with pytest.raises(MeasureError):
        model.overlaps(lambda code, vtune: 5e9 + 1e7 * code)


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_agreement_takes_the_worst_code(order):
    measured = {0: 6.0e9, 15: 4.8e9}
    modelled = {0: 6.0e9 * (1 + order[0] / 100), 15: 4.8e9 * (1 - order[1] / 100)}
    distance, code = model.agreement(modelled, measured)
    assert distance == pytest.approx(max(order), rel=1e-9)
    assert code == (0 if order[0] > order[1] else 15)


def test_agreement_needs_the_same_codes():
    with pytest.raises(MeasureError):
        model.agreement({0: 6e9}, {15: 5e9})


def test_leeson_of_the_budget_case():
    # 0.4 V across 215 ohm, Q 7.3, 10 dB and -40 C at 1 MHz, worked by hand: -106.10 dBc/Hz
    params = dict(model_cal.DEFAULTS, amp=0.4, rp=215.0, ql=7.3, nf=10.0, fc=0.0, fm=1e6)
    level = model_cal.leeson_dbc(params, 5.5e9, 233.15)
    assert level == pytest.approx(-106.10, abs=0.02)
    # A flicker corner at the offset adds 3 dB.
    assert model_cal.leeson_dbc(dict(params, fc=1e6), 5.5e9, 233.15) == pytest.approx(
        level + 10 * math.log10(2), abs=1e-6)


def test_power_sum_of_two_equal_terms():
    assert model.power_sum_dbc(-100.0, -100.0) == pytest.approx(-96.99, abs=0.01)
    assert model.power_sum_dbc(-105.0, -120.0) == pytest.approx(-104.87, abs=0.01)


def test_chain_delay_adds_each_stage():
    f = 5e9
    t = np.linspace(0, 20e-9, 400001)
    first = np.sin(2 * np.pi * f * t)
    second = np.sin(np.pi * f * (t - 30e-12))
    third = np.sin(np.pi * f / 2 * (t - 100e-12))
    assert model.chain_delay(t, [first, second, third], 5e-9) == pytest.approx(100e-12, abs=1e-12)


def test_chain_delay_needs_an_edge():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        model.chain_delay(t, [np.sin(1e10 * t), np.ones(t.size)], 0.0)


def test_tank_run_of_a_known_wave():
    t = np.linspace(0, 20e-9, 200001)
    wave = 0.35 * np.sin(2 * np.pi * 5.3e9 * t)
    plot = {"time": t, "v(x1.tp)": 1.1 + wave / 2, "v(x1.tn)": 1.1 - wave / 2}
    frequency, amplitude, level = model.tank_run(plot, 10e-9, 20e-9)
    assert frequency == pytest.approx(5.3e9, rel=1e-4)
    assert amplitude == pytest.approx(0.35, rel=1e-3)
    assert level == pytest.approx(1.1, abs=1e-6)


def test_set_params_replaces_the_decks_own_value():
    from scripts.model_bench import set_params
    text = "title\n.param vtank = 1.2\n.param amp = 0.4\n"
    filled = set_params(text, {"vtank": 1.1125})
    assert ".param vtank = 1.1125\n" in filled
    assert ".param amp = 0.4\n" in filled


def test_set_params_rejects_a_name_the_deck_lacks():
    from scripts.model_bench import set_params
    with pytest.raises(MeasureError):
        set_params("title\n.param amp = 0.4\n", {"vtank": 1.1})


def test_read_params_reads_what_param_lines_wrote(tmp_path):
    params = dict(model_cal.DEFAULTS, cfix=612.5e-15, amp=0.41)
    path = tmp_path / "model_params.inc"
    path.write_text(model_cal.param_lines(params))
    read = model_cal.read_params(str(path))
    assert read["cfix"] == pytest.approx(612.5e-15)
    assert read["amp"] == pytest.approx(0.41)
    assert model_cal.frequency(read, 7, 0.75) == pytest.approx(model_cal.frequency(params, 7, 0.75))


def test_read_params_rejects_a_garbled_line(tmp_path):
    path = tmp_path / "model_params.inc"
    path.write_text(model_cal.param_lines(model_cal.DEFAULTS).replace(".param cb3 =", ".param cb3"))
    with pytest.raises(MeasureError):
        model_cal.read_params(str(path))


def rising_table(scale, offset=0.0):
    return [offset + 40e-15 + scale * 60e-15 * (vtune - 0.2) / 1.1 for vtune in model.VTUNE_TABLE]


def test_table_at_interpolates_between_amplitudes_in_either_order():
    small, large = rising_table(1.2), rising_table(0.8)
    for amplitudes, tables in (([0.3, 0.5], [small, large]), ([0.5, 0.3], [large, small])):
        middle = model.table_at(amplitudes, tables, 0.4)
        assert middle == pytest.approx(rising_table(1.0), rel=1e-9)
        assert model.table_at(amplitudes, tables, 0.2) == pytest.approx(small, rel=1e-9)
        assert model.table_at(amplitudes, tables, 0.9) == pytest.approx(large, rel=1e-9)


def test_table_at_rejects_mismatched_or_repeated_amplitudes():
    with pytest.raises(MeasureError):
        model.table_at([0.3], [rising_table(1.0), rising_table(1.1)], 0.3)
    with pytest.raises(MeasureError):
        model.table_at([0.3, 0.3], [rising_table(1.0), rising_table(1.1)], 0.3)
    with pytest.raises(MeasureError):
        model.table_at([0.3], [[1e-15, 2e-15]], 0.3)


def test_band_tuning_gives_gain_and_mid_shift():
    reference = rising_table(1.0)
    gain, shift = model.band_tuning(rising_table(1.25, 3e-15), reference)
    assert gain == pytest.approx(1.25, rel=1e-9)
    middle = 60e-15 * (model.VT_MID - 0.2) / 1.1
    assert shift == pytest.approx(3e-15 + 0.25 * middle, rel=1e-9)
    gain, _shift = model.band_tuning(reference, rising_table(1.25))
    assert gain == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(MeasureError):
        model.band_tuning(list(reversed(reference)), reference)


def ends(ranges, top=6.0e9):
    measured = {}
    for code, span in ranges.items():
        measured[(code, 0.2)] = top - 0.1e9 * code
        measured[(code, 1.3)] = top - 0.1e9 * code - span
    return measured


@pytest.mark.parametrize("order", [(0, 8, 15), (15, 8, 0)])
def test_tuning_ranges_take_the_worst_code(order):
    measured = ends({code: 200e6 for code in order})
    spans = {0: 196e6, 8: 230e6, 15: 210e6}

    def frequency(code, vtune):
        return measured[(code, 0.2)] - (spans[code] if vtune == 1.3 else 0.0)

    distance, code = model.tuning_ranges(frequency, measured)
    assert code == 8
    assert distance == pytest.approx(15.0, rel=1e-9)


def test_tuning_ranges_need_both_ends_and_a_falling_band():
    measured = ends({0: 200e6})
    del measured[(0, 1.3)]
    with pytest.raises(MeasureError):
        model.tuning_ranges(lambda code, vtune: 5e9, measured)
    with pytest.raises(MeasureError):
        model.tuning_ranges(lambda code, vtune: 5e9, ends({0: -50e6}))
    with pytest.raises(MeasureError):
        model.tuning_ranges(lambda code, vtune: 5e9, {})


def test_fit_tank_takes_each_codes_own_varactor_middle():
    cbank = split_bank()
    middles = [60e-15 + 1e-15 * code for code in range(16)]
    total = model.with_divider(cbank, 160e-15)
    measured = {code: 1 / (2 * math.pi * math.sqrt(0.9e-9 * (0.6e-12 + total[code]
                                                               + middles[code])))
                for code in model.FIT_CODES}
    inductance, cfix, cdiv = model.fit_tank(measured, cbank, middles)
    assert inductance == pytest.approx(0.9e-9, rel=1e-6)
    assert cfix == pytest.approx(0.6e-12, rel=1e-6)
    assert cdiv == pytest.approx(160e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        model.fit_tank(measured, cbank, middles[:8])


def test_output_swing_of_a_known_wave():
    t = np.linspace(0, 20e-9, 200001)
    wave = 0.5 * np.sin(2 * np.pi * 5.3e9 * t) * np.where(t < 10e-9, 0.2, 1.0)
    plot = {"time": t, "v(lo_p)": 0.5 + wave / 2, "v(lo_n)": 0.5 - wave / 2}
    assert model.output_swing(plot, 10e-9, 20e-9) == pytest.approx(1.0, rel=1e-3)
    plot["v(lo_n)"], plot["v(lo_p)"] = plot["v(lo_p)"], plot["v(lo_n)"]
    assert model.output_swing(plot, 10e-9, 20e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError):
        model.output_swing({"time": t, "v(lo_p)": plot["v(lo_p)"]}, 10e-9, 20e-9)
    with pytest.raises(MeasureError):
        model.output_swing(plot, 30e-9, 40e-9)


def test_leeson_terms_sum_to_the_estimate_at_each_offset():
    params = dict(model_cal.DEFAULTS, amp=0.4, rp=270.0, ql=8.5, nf=4.0, fc=4e3)
    for offset in (10e3, 1e6, 10e6):
        white, flicker = model_cal.leeson_terms(params, 5.5e9, 300.0, offset)
        assert model.power_sum_dbc(white, flicker) == pytest.approx(
            model_cal.leeson_dbc(dict(params, fm=offset), 5.5e9, 300.0), abs=1e-9)
    white_10k, flicker_10k = model_cal.leeson_terms(params, 5.5e9, 300.0, 10e3)
    white_1m, flicker_1m = model_cal.leeson_terms(params, 5.5e9, 300.0, 1e6)
    assert white_10k - white_1m == pytest.approx(40.0, abs=0.01)
    assert flicker_10k - flicker_1m == pytest.approx(60.0, abs=0.01)
    assert flicker_1m - white_1m == pytest.approx(10 * math.log10(4e3 / 1e6), abs=1e-9)
    with pytest.raises(MeasureError):
        model_cal.leeson_terms(params, 5.5e9, 300.0, 0.0)


def test_end_gain_recovers_a_known_swing():
    reference = rising_table(1.0)
    inductance = 0.9e-9
    middle = 1.1e-12
    swing = 1.3 * (reference[-1] - reference[0])
    low = 1 / (2 * math.pi * math.sqrt(inductance * (middle - swing / 2)))
    high = 1 / (2 * math.pi * math.sqrt(inductance * (middle + swing / 2)))
    assert model.end_gain(low, high, inductance, reference) == pytest.approx(1.3, rel=1e-9)
    with pytest.raises(MeasureError):
        model.end_gain(high, low, inductance, reference)
    with pytest.raises(MeasureError):
        model.end_gain(low, high, inductance, list(reversed(reference)))


def test_band_gains_hold_one_ratio_and_extend_a_line_through_two():
    table = [1.0 + 0.01 * code for code in range(16)]
    gains = model.band_gains(table, {4: 1.06, 10: 1.07, 13: 1.04})
    assert gains[0] == pytest.approx(1.06 * 1.00, rel=1e-9)
    assert gains[7] == pytest.approx(1.06 * 1.07, rel=1e-9)
    assert gains[8] == pytest.approx((1.07 + 0.02) * 1.08, rel=1e-9)
    assert gains[15] == pytest.approx((1.04 - 0.02) * 1.15, rel=1e-9)
    swapped = model.band_gains(table, {13: 1.04, 10: 1.07, 4: 1.06})
    assert swapped == pytest.approx(gains, rel=1e-12)
    with pytest.raises(MeasureError):
        model.band_gains(table, {4: 1.06})
    with pytest.raises(MeasureError):
        model.band_gains(table[:8], {4: 1.06, 10: 1.07})


def test_steady_window_by_tuning_voltage():
    assert model.steady_window(model.VT_MID) == model.STEADY
    assert model.steady_window(0.2) == model.STEADY_END
