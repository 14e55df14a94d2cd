import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from vetsar import blocks, linearity, measure, model, trim

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
LSB = VDD / 384


def nominal(**changes):
    """The case file's converter: 5 fF units, Cs exactly 768 units, no gain, offset or noise."""
    return dataclasses.replace(model.load(CASES / "model_parameters.json"), **changes)


def levels(codes):
    """Differential inputs at the centres of the given ideal codes."""
    return (np.asarray(codes, dtype=float) - 128 + 0.5) * LSB


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


# ideal transfer

@pytest.mark.parametrize("vdiff_lsb, code", [(0.0, 128), (-1e-6, 127), (10.5, 138), (-10.5, 117),
                                             (127.99, 255), (128.0, 255), (300.0, 255), (-128.0, 0), (-129.5, 0)])
def test_ideal_code(vdiff_lsb, code):
    assert int(model.ideal_code(vdiff_lsb * LSB, VDD)) == code


def test_ideal_code_follows_the_supply():
    # 10.5 LSB of 1.8 V is 5.25 LSB of 3.6 V
    assert int(model.ideal_code(10.5 * LSB, 3.6)) == 133


# unit mismatch

def test_unit_sigma_grows_the_drawn_size():
    assert model.unit_sigma(1.5, 1.5) == pytest.approx(0.0047 / 1.65)
    assert model.unit_sigma(4.0, 1.0) == pytest.approx(0.0047 / math.sqrt(4.15 * 1.15))


def test_each_unit_draws_once_on_each_side():
    parameters = nominal()
    lsb_units = np.array([model.Converter(parameters, die=seed).bits["p"][0] for seed in range(3000)])
    msb_units = np.array([model.Converter(parameters, die=seed).bits["n"][7] for seed in range(3000)])
    sigma = model.unit_sigma(1.5, 1.5)
    assert np.std(lsb_units) / 5.0 == pytest.approx(sigma, rel=0.06)
    assert np.std(msb_units) / (128 * 5.0) == pytest.approx(sigma / math.sqrt(128), rel=0.06)
    p_side = np.array([model.Converter(parameters, die=seed).bits["p"][7] for seed in range(3000)])
    assert abs(np.corrcoef(p_side, msb_units)[0, 1]) < 0.06


def test_a_die_seed_repeats_its_draw():
    first, second = model.Converter(nominal(), die=7), model.Converter(nominal(), die=7)
    assert np.array_equal(first.bits["p"], second.bits["p"]) and first.cs("n", 5) == second.cs("n", 5)
    assert np.array_equal(first.groups["n"], second.groups["n"])
    assert not np.array_equal(first.bits["p"], model.Converter(nominal(), die=8).bits["p"])


def test_without_mismatch_cs_is_the_sum_of_units_and_parasitic():
    die = model.Converter(nominal(top_parasitic_ff=100.0), mismatch=False)
    assert die.cs("p") == pytest.approx(750 * 5.0 + 100.0)
    assert list(die.bits["n"]) == pytest.approx([5.0 * 2 ** bit for bit in range(8)])


# conversion sequence

def test_top_plates_move_from_the_tracking_code():
    die = model.Converter(nominal(), mismatch=False)
    assert float(die.top_shift("p", 128)) == pytest.approx(0.0)
    assert float(die.top_shift("n", 128)) == pytest.approx(0.0)
    # code 0: the P MSB line falls, so its bottom plate rises and the top follows by 64 LSB;
    # the N array holds 1111 1111 and its top falls by as much
    assert float(die.top_shift("p", 0)) == pytest.approx(64 * LSB)
    assert float(die.top_shift("n", 0)) == pytest.approx(-64 * LSB)
    assert float(die.top_shift("p", 129)) == pytest.approx(-0.5 * LSB)
    assert float(die.top_shift("n", 129)) == pytest.approx(0.5 * LSB)


def test_nominal_converter_is_the_ideal_transfer():
    die = model.Converter(nominal(), mismatch=False)
    inputs = np.linspace(-130, 130, 5201) * LSB + 0.013 * LSB
    assert np.array_equal(die.convert(inputs, 16), model.ideal_code(inputs, VDD))


# ch ratio, top-plate parasitic and sampled gain

@pytest.mark.parametrize("gtrim, units", [(0, 752), (1, 753), (2, 754), (4, 756), (8, 760), (16, 768), (17, 769),
                                          (24, 776), (31, 783)])
def test_gtrim_switches_its_groups_into_cs(gtrim, units):
    # each bit alone, so a group of the wrong size or on the wrong bit moves one of these
    die = model.Converter(nominal(), mismatch=False)
    assert die.cs("p", gtrim) == pytest.approx(units * 5.0)
    assert die.cs("n", gtrim) == pytest.approx(units * 5.0)


@pytest.mark.parametrize("gtrim, code", [(16, 234), (0, 232), (31, 236), (2, 232), (8, 233), (24, 235)])
def test_gtrim_sets_the_lsb(gtrim, code):
    # 0.5 V is 106.67 LSB of Cs = 768 units and reads floor(106.67 * Cs / 768) + 128
    die = model.Converter(nominal(), mismatch=False)
    assert int(die.convert(0.5, 16, gtrim=gtrim)[0]) == code
    assert code == math.floor(0.5 / LSB * (752 + gtrim) / 768) + 128


@pytest.mark.parametrize("gtrim", [-1, 32, 16.0, True, None])
def test_a_bad_gtrim_code_fails(gtrim):
    with pytest.raises(ValueError):
        model.Converter(nominal(), mismatch=False).convert(0.1, 16, gtrim=gtrim)


def test_each_group_unit_draws_its_own_mismatch():
    groups = np.array([model.Converter(nominal(), die=seed).groups["p"] for seed in range(3000)])
    sigma = model.unit_sigma(1.5, 1.5)
    assert np.std(groups[:, 0]) / 5.0 == pytest.approx(sigma, rel=0.06)
    assert np.std(groups[:, 4]) / (16 * 5.0) == pytest.approx(sigma / 4, rel=0.06)
    assert np.mean(groups, axis=0) == pytest.approx([5.0, 10.0, 20.0, 40.0, 80.0], rel=1e-3)


@pytest.mark.parametrize("gtrim, gain", [(16, 0.0), (0, 768 / 752 - 1), (31, 768 / 783 - 1)])
def test_gain_over_the_trimmed_span(gtrim, gain):
    # a code is 768 units / Cs wide, divided by 1 + g, and the offset leaves it alone
    die = model.Converter(nominal(offset_lsb=0.7), mismatch=False)
    assert die.gain(gtrim) == pytest.approx(gain, abs=1e-12)
    shifted = model.Converter(nominal(offset_lsb=0.7, injection_gain=0.01), mismatch=False)
    assert shifted.gain(gtrim) == pytest.approx((1 + gain) / 1.01 - 1, abs=1e-12)


@pytest.mark.parametrize("code", [1, 128, 129, 200, 248, 255])
def test_transition_is_where_the_code_changes(code):
    die = model.Converter(nominal(offset_lsb=0.3, injection_gain=-0.008), die=4)
    edge = die.transition(code, 14, 21)
    assert int(die.convert(edge + 1e-9, 14, gtrim=21)[0]) == code
    assert int(die.convert(edge - 1e-9, 14, gtrim=21)[0]) == code - 1


def test_drift_is_the_corner_against_the_trim_point():
    # one die trimmed where its injection gain is 0.7 % and converted where it is 1.2 %
    trim_point = model.Converter(nominal(injection_gain=0.007), die=9)
    corner = model.Converter(nominal(injection_gain=0.012), die=9)
    for gtrim in (3, 16, 30):
        assert corner.gain(gtrim) - trim_point.gain(gtrim) == pytest.approx(
            (1 + trim_point.gain(gtrim)) * (1.007 / 1.012 - 1), rel=1e-9)


@pytest.mark.parametrize("cs_units, code", [(768 * 1.01, 229), (768 * 0.99, 227)])
def test_cs_sets_the_lsb(cs_units, code):
    # 100.5 LSB reads floor(100.5 * Cs / 768 Cu) + 128
    die = model.Converter(nominal(top_parasitic_ff=(cs_units - 750) * 5.0), mismatch=False)
    assert int(die.convert(100.5 * LSB, 16)[0]) == code


def test_short_hold_capacitor_widens_the_steps():
    die = model.Converter(nominal(hold_units=443), mismatch=False)
    # Cs is 732 units, so each step is 768/732 LSB and 100.5 LSB reads floor(100.5 * 732 / 768) + 128
    assert int(die.convert(100.5 * LSB, 16)[0]) == 128 + math.floor(100.5 * 732 / 768)


@pytest.mark.parametrize("gain, code", [(0.02, 189), (-0.02, 187)])
def test_injection_gain_scales_the_sample(gain, code):
    die = model.Converter(nominal(injection_gain=gain), mismatch=False)
    assert int(die.convert(60.5 * LSB, 16)[0]) == code


# comparator offset and trim

@pytest.mark.parametrize("vdiff_lsb, code", [(0.5, 127), (1.5, 128), (-0.5, 126)])
def test_offset_is_the_input_that_inp_must_win_by(vdiff_lsb, code):
    die = model.Converter(nominal(offset_lsb=0.6), mismatch=False)
    assert int(die.convert(vdiff_lsb * LSB, 16)[0]) == code


def test_trim_moves_the_offset_by_its_gain_a_code():
    die = model.Converter(nominal(offset_lsb=0.2, trim_gain_lsb=-0.25), mismatch=False)
    assert die.offset(20) == pytest.approx((0.2 - 1.0) * LSB)
    assert die.offset(12) == pytest.approx((0.2 + 1.0) * LSB)
    # at TRIM=20 the offset is -0.8 LSB, so -0.5 LSB already reads 128
    assert int(die.convert(-0.5 * LSB, 20)[0]) == 128
    assert int(die.convert(-0.5 * LSB, 16)[0]) == 127


# noise

def test_sampling_noise_is_drawn_once_a_sample():
    die = model.Converter(nominal(sampling_noise_lsb=0.5), mismatch=False)
    codes = die.convert(np.full(40000, 0.5 * LSB), 16, np.random.default_rng(3))
    assert np.mean(codes >= 128) == pytest.approx(phi(1.0), abs=0.01)
    assert np.array_equal(die.convert(np.full(10, 0.5 * LSB), 16), np.full(10, 128))


def test_comparator_noise_is_drawn_at_each_decision():
    die = model.Converter(nominal(comparator_noise_lsb=0.5), mismatch=False)
    codes = die.convert(np.full(40000, 0.5 * LSB), 16, np.random.default_rng(4))
    assert np.mean(codes >= 128) == pytest.approx(phi(1.0), abs=0.01)
    # at 8.5 LSB the first decisions are sure and the fourth, 0.5 LSB from its threshold, is not
    codes = die.convert(np.full(40000, 8.5 * LSB), 16, np.random.default_rng(5))
    assert np.mean(codes >= 136) == pytest.approx(phi(1.0), abs=0.012)


# parameter file

def test_parameters_round_trip(tmp_path):
    parameters = nominal(offset_lsb=0.125)
    assert model.load(parameters.write(tmp_path / "parameters.json")) == parameters


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ParameterError):
        model.load(CASES / "model_parameters_garbled.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    {"unit_ff": None}, {"offset_lsb": "0.1"}, {"vdd": float("nan")}, {"bit_units": [1, 2, 4]},
    {"bit_units": [1, 2, 4, 8, 16, 32, 64, 128.0]}, {"hold_units": -1}, {"trim_reference": 32},
    {"unit_ff": 0}, {"comparator_noise_lsb": -0.1}, {"unit_ff": True},
    {"group_units": [1, 2, 4, 8]}, {"group_units": [1, 2, 4, 8, 16.0]}, {"group_units": [1, 2, 0, 8, 16]},
    {"group_units": "1 2 4 8 16"}, {"gtrim_reference": 32}, {"gtrim_reference": -1}, {"gtrim_reference": 16.0},
    {"gtrim_reference": True},
    {"switch_volts": [0.0, 1.8, 1.0], "switch_ohms": [1.0, 1.0, 1.0]},
    {"switch_volts": [0.0, 1.8], "switch_ohms": [1.0]},
    {"switch_volts": [0.0, 1.8], "switch_ohms": [1.0, -1.0]},
    {"switch_volts": [0.9], "switch_ohms": [1.0]},
    {"switch_ohms": "1.0"},
])
def test_bad_parameter_values_fail(tmp_path, change):
    values = json.loads((CASES / "model_parameters.json").read_text())
    values.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load(path)


@pytest.mark.parametrize("edit", ["drop", "add"])
def test_incomplete_or_extra_parameter_fails(tmp_path, edit):
    values = json.loads((CASES / "model_parameters.json").read_text())
    if edit == "drop":
        del values["injection_gain"]
    else:
        values["ch_ratio"] = 0.6
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load(path)


# block figures

def test_dac_array_units_from_the_netlist():
    bits, hold, groups, width, length = blocks.array_units()
    assert bits == [2 ** bit for bit in range(8)]
    assert groups == [1, 2, 4, 8, 16]
    assert (width, length) == (1.5, 1.5)
    assert hold > 0


def test_dac_array_units_of_a_small_array():
    assert blocks.array_units(CASES / "dac_array_gtrim.spice") == ([1] * 8, 3, [1, 2, 4, 8, 16], 1.5, 1.5)


def array_variant(tmp_path, old, new):
    text = (CASES / "dac_array_gtrim.spice").read_text()
    assert old in text
    path = tmp_path / "array.spice"
    path.write_text(text.replace(old, new))
    return path


def test_units_of_other_subcircuits_are_not_counted(tmp_path):
    path = array_variant(tmp_path, ".ends vetsar_dac_array", ".ends vetsar_dac_array\n.subckt other TOP VSS\n"
                         "xo TOP VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5\nxp TOP VSS nfet\n.ends other")
    assert blocks.array_units(path) == ([1] * 8, 3, [1, 2, 4, 8, 16], 1.5, 1.5)


def test_groups_follow_the_bit_that_drives_their_gate(tmp_path):
    path = array_variant(tmp_path, "xgate0 TOP GT0 GTRIM0", "xgate0 TOP GT0 GTRIM1")
    path.write_text(path.read_text().replace("xgate1 TOP GT1 GTRIM1", "xgate1 TOP GT1 GTRIM0"))
    assert blocks.array_units(path)[2] == [2, 1, 4, 8, 16]


@pytest.mark.parametrize("old, new", [
    ("xhu0 TOP VSS", "xhu0 TOP BX"),
    ("xg3u0 GT3 VSS", "xg3u0 GT3 B2"),
    ("xg2u0 GT2 VSS", "xg2u0 GT5 VSS"),
    ("xgate2 TOP GT2 GTRIM2", "xgate2 TOP GT2 GTRIM5"),
    ("xgate2 TOP GT2 GTRIM2", "xgate2 TOP GT2 GTRIM3"),
    ("xgate2 TOP GT2 GTRIM2", "xgate2 TOP GT1 GTRIM2"),
    ("xgate4 TOP GT4 GTRIM4 VDD VSS", "xgate4 GT4 TOP GTRIM4 VDD VSS"),
    ("xgate4 TOP GT4 GTRIM4 VDD VSS", "xgate4 TOP GT4 GTRIM4 VSS VSS"),
    ("xgate1 TOP GT1 GTRIM1 VDD VSS vetsar_gtrim_x1\n", ""),
    ("xg0u0 GT0 VSS sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5", "xg0u0 GT0 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=1.5"),
    ("xb0u0 TOP B0 sky130_fd_pr__cap_mim_m3_1", "xb0u0 TOP B0 vetsar_unit"),
    ("GTRIM4 VDD VSS\n", "VDD VSS\n"),
])
def test_dac_array_of_another_form_fails(tmp_path, old, new):
    with pytest.raises(measure.MeasureError):
        blocks.array_units(array_variant(tmp_path, old, new))


def test_dac_deck_holds_gtrim_on_the_new_pins():
    deck = blocks.dac_deck(['.include "header.spice"'], 1.8, 5).splitlines()
    assert [line for line in deck if line.startswith("vgtrim")] == [
        "vgtrim0 gtrim0 0 1.8", "vgtrim1 gtrim1 0 0", "vgtrim2 gtrim2 0 1.8", "vgtrim3 gtrim3 0 0", "vgtrim4 gtrim4 0 0"]
    assert "xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 vdd 0 vetsar_dac_array" in deck
    assert "xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 vdd 0 vetsar_dac_array" in deck
    assert "vgtrim4 gtrim4 0 1.62" in blocks.dac_deck([], 1.62).splitlines()


def test_noise_deck_takes_the_run_header_and_absolute_paths():
    deck = blocks.noise_deck(['.include "header.spice"', '.include "cells.spice"'])
    lines = deck.splitlines()
    assert lines[0].startswith("* vetsar input-referred noise")
    assert lines[1:3] == ['.include "header.spice"', '.include "cells.spice"']
    assert f'.include "{blocks.ROOT / "spice/vetsar_dac_array.spice"}"' in lines
    assert not any(line.startswith(".include spice/") for line in lines)


RUN_HEADER = """* ss_1v62_m20C
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_low.spice
.include /kit/combined/rescap/res_high__cap_low.spice
.include /kit/combined/rescap/res_high__cap_low__lin.spice
.temp -20
"""


def run_header(tmp_path, monkeypatch, text, seed):
    (tmp_path / "header.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(blocks, "LIBRARY", CASES / "passive_library.spice")


@pytest.mark.parametrize("seed, switch", [("4", "MC_MM_SWITCH=1"), ("", "MC_MM_SWITCH=0")])
def test_trim_point_takes_the_run_process_and_passives(tmp_path, monkeypatch, seed, switch):
    run_header(tmp_path, monkeypatch, RUN_HEADER, seed)
    includes = blocks.trim_point_includes(tmp_path)
    assert includes == [f'.include "{tmp_path / "trim_point_header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    text = (tmp_path / "trim_point_header.spice").read_text()
    assert switch in text and f".option seed={seed or 1}" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text and ".temp -20" not in text
    for name in ("continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_cap_low.spice", "rescap/res_high__cap_low.spice",
                 "rescap/res_high__cap_low__lin.spice"):
        assert f".include {CASES / name}" in text
    assert "nom" not in text and "typical" not in text


@pytest.mark.parametrize("edit", ["rescap", "process", "twice"])
def test_trim_point_without_a_clear_run_header_fails(tmp_path, monkeypatch, edit):
    text = {"rescap": "\n".join(line for line in RUN_HEADER.splitlines() if "rescap" not in line),
            "process": RUN_HEADER.replace("parameters_fet_ss", "parameters_fet"),
            "twice": RUN_HEADER + ".include /kit/combined/rescap/res_low__cap_low.spice\n"}[edit]
    run_header(tmp_path, monkeypatch, text, "")
    with pytest.raises(measure.MeasureError):
        blocks.trim_point_includes(tmp_path)


def test_passives_in_a_section_without_them_fail(tmp_path):
    from vetsar import ngspice
    with pytest.raises(ngspice.SimulationError):
        ngspice.library_section(CASES / "passive_library.spice", "ff", ("high", "high"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.library_section(CASES / "passive_library.spice", "ss", ("hot", "high"))
    assert any("parameters_cap_nom" in line for line in ngspice.library_section(CASES / "passive_library.spice", "ss"))


def test_block_simulations_outside_signoff_fail(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(Exception, match="run under signoff"):
        blocks.parameters(tmp_path)


# linearity

def test_ideal_ramp_has_no_dnl_or_inl():
    inputs = linearity.ramp(LSB)
    dnl, inl = linearity.histogram(model.ideal_code(inputs, VDD))
    assert np.max(np.abs(dnl)) < 1e-6 and np.max(np.abs(inl)) < 1e-6


def test_a_wide_code_reads_its_dnl():
    # code 100 takes the hits of codes 100 and 101, and 101 goes missing
    codes = model.ideal_code(linearity.ramp(LSB), VDD)
    codes = np.where(codes == 101, 100, codes)
    dnl, inl = linearity.histogram(codes)
    assert dnl[100 - 1] == pytest.approx(1.0)
    assert dnl[101 - 1] == pytest.approx(-1.0)
    assert np.max(np.abs(np.delete(dnl, [99, 100]))) < 1e-6
    # the edge above code 100 sits a whole LSB high and the next one is back in place
    assert inl[100 - 1] == pytest.approx(1.0)
    assert np.max(np.abs(np.delete(inl, [99]))) < 1e-6


def test_a_ramp_short_of_the_end_codes_fails():
    with pytest.raises(measure.MeasureError):
        linearity.histogram(np.arange(1, 255))


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3),
                                              ([-0.1, 0.3], 0.3)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert linearity.worst(values) == expected


def test_ideal_quantiser_spectrum():
    record, cycles = 16384, 8167
    tone = linearity.sine(record, cycles, 10 ** (-0.5 / 20) * 128 * LSB)
    sndr, sfdr = linearity.spectrum(model.ideal_code(tone, VDD), cycles)
    assert sndr == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)
    assert linearity.enob(sndr) == pytest.approx(8 - 0.5 / 6.02, abs=0.05)
    assert sfdr > 55


def test_a_known_harmonic_sets_the_sfdr():
    record, cycles = 4096, 101
    samples = np.arange(record)
    tone = np.sin(2 * np.pi * cycles * samples / record) + 0.01 * np.sin(2 * np.pi * 3 * cycles * samples / record)
    tone += 1e-6 * np.random.default_rng(6).standard_normal(record)
    sndr, sfdr = linearity.spectrum(tone, cycles)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_a_record_that_is_not_coherent_fails():
    with pytest.raises(measure.MeasureError):
        linearity.sine(16384, 8192, 1.0)


# production trim on the model

def sweep_pick(die, votes, raises_code=True):
    """The code a sweep of all 32 picks: the last one whose majority still reads below 128."""
    noise = np.random.default_rng(11)
    convert = trim.model_backend(die, noise)
    low = [not trim.majority_high(convert, code, votes) for code in range(32)]
    if not raises_code:
        low = [not answer for answer in low]
    picked = [code for code in range(32) if low[code]]
    return picked[-1] if picked else 0


@pytest.mark.parametrize("offset_lsb", [-3.1, -0.9, 0.13, 1.37, 3.4])
def test_search_on_the_model_lands_where_the_sweep_does(offset_lsb):
    die = model.Converter(nominal(offset_lsb=offset_lsb, trim_gain_lsb=-0.25, comparator_noise_lsb=0.05,
                                  sampling_noise_lsb=0.01), die=5)
    found = trim.on_model(die, np.random.default_rng(9))
    assert found == sweep_pick(die, trim.MODEL_VOTES)
    assert 0 <= die.offset(found) / LSB < 0.25 + 1e-9


def test_majority_outvotes_noise_on_the_model():
    # 0.1 LSB from the transition with 0.1 LSB of comparator noise, one vote errs 16 % of the time
    die = model.Converter(nominal(offset_lsb=0.1 + 0.25 * 5, trim_gain_lsb=-0.25, comparator_noise_lsb=0.1),
                          mismatch=False)
    found = [trim.on_model(die, np.random.default_rng(seed)) for seed in range(20)]
    assert found.count(21) >= 19


def test_a_model_conversion_outside_the_codes_fails():
    class Broken:
        def convert(self, vdiff, trim_code, noise):
            return np.array([256])
    with pytest.raises(ValueError):
        trim.on_model(Broken(), np.random.default_rng(1))


# tracking through the source and the switch

CS_NOMINAL_F = (750 * 5.0 + 90.0) * 1e-15


def flat_switch(ohms):
    return nominal(switch_volts=(0.0, 1.8), switch_ohms=(ohms, ohms))


def test_a_still_input_is_held_exactly():
    die = model.Converter(flat_switch(2000.0), mismatch=False)
    held = die.top_plate("p", lambda time: 0.7 + 0 * time, [1e-6, 2e-6])
    assert held == pytest.approx([0.7, 0.7], abs=1e-12)


def test_a_ramp_lags_by_the_time_constant():
    # (1 kohm + 500 ohm) * 3.84 pF = 5.76 ns, so 10 V/us lags by 57.6 mV
    die = model.Converter(flat_switch(500.0), mismatch=False)
    slope = 1e7
    held = die.top_plate("p", lambda time: 0.5 + slope * (time - 1e-6), [1e-6])
    assert float(held[0]) == pytest.approx(0.5 - slope * 1500 * CS_NOMINAL_F, rel=1e-4)


def test_a_sine_is_attenuated_and_delayed_as_through_rc():
    die = model.Converter(flat_switch(1000.0), mismatch=False)
    omega, tau = 2 * math.pi * 906.25e3, 2000 * CS_NOMINAL_F
    instants = np.linspace(1e-6, 2e-6, 7)
    held = die.top_plate("n", lambda time: 0.9 + 0.3 * np.sin(omega * time), instants)
    expected = 0.9 + 0.3 / math.hypot(1, omega * tau) * np.sin(omega * instants - math.atan(omega * tau))
    assert held == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("ohms, sign", [((100.0, 1900.0), -1), ((1900.0, 100.0), 1)])
def test_each_side_lags_by_its_own_resistance(ohms, sign):
    # both pins rise 1 V/us from 0.9 V, so with equal lags the difference is zero; the high
    # side sees the larger resistance when it rises with voltage, and the difference turns negative
    die = model.Converter(nominal(switch_volts=(0.4, 1.4), switch_ohms=ohms), mismatch=False)
    slope = 1e6
    high = lambda time: 1.2 + slope * (time - 1e-6)
    low = lambda time: 0.6 + slope * (time - 1e-6)
    difference = float(die.tracked(high, low, [1e-6])[0])

    # each lag is (1 kohm + R at the held voltage) Cs times the slope, less 1 % because R moves
    # along the ramp
    lags = np.zeros(2)
    for _ in range(20):
        ohm = np.interp(np.array([1.2, 0.6]) - lags, (0.4, 1.4), ohms)
        lags = (1000 + ohm) * CS_NOMINAL_F * slope
    assert difference - 0.6 == pytest.approx(lags[1] - lags[0], rel=0.02)
    assert math.copysign(1, difference - 0.6) == sign


def test_switch_table_is_required(tmp_path):
    values = json.loads((CASES / "model_parameters.json").read_text())
    del values["switch_ohms"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(model.ParameterError):
        model.load(path)


# spectrum

def test_largest_spur_finds_the_third_harmonic():
    count, cycles = 64, 29
    phase = 2 * np.pi * cycles * np.arange(count) / count
    record = 100 * np.sin(phase) + 1 * np.sin(3 * phase)
    level, spur = linearity.largest_spur(record, cycles)
    # the third harmonic of bin 29 folds to 64 - 87 % 64 = 23
    assert spur == 23 and level == pytest.approx(-40.0, abs=0.01)


def test_largest_spur_needs_a_tone():
    with pytest.raises(measure.MeasureError):
        linearity.largest_spur(np.zeros(64), 29)
