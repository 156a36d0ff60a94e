import json
import math

import numpy as np
import pytest

from wraref.deck import SimulationError, printed_values
from wraref.mismatch import (
    GROUPS,
    NF,
    SOURCES,
    TEMPS,
    buffer_chunks,
    ln_is_sigma,
    main,
    measure,
    mirror_sigma,
    per_device,
    readings,
    relative_sigma,
    report,
    sigma,
    sigmas,
    temp_tag,
    thermal_voltage,
)


def unit_spread(count, seed=0):
    """Readings with a mean of exactly 0 and a sample standard deviation of exactly 1."""
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def write_op(path, values):
    """An op point as wrdata writes it, the plot's scale in front of every vector."""
    scale = values[0]
    path.write_text(" ".join(f"{scale:.12e} {value:.12e}" for value in values) + "\n")


# known answers

def test_sigma_is_the_sample_spread():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert sigma(0.66 + 2.5e-3 * unit_spread(200)) == pytest.approx(2.5e-3, rel=1e-9)


def test_relative_sigma_divides_by_the_mean():
    assert relative_sigma(3430 * (1 + 0.0165 * unit_spread(200))) == pytest.approx(0.0165, rel=1e-9)


def test_per_device_share_of_a_pair():
    assert per_device(2e-3) == pytest.approx(2e-3 / math.sqrt(2), rel=1e-12)


def test_buffer_chunks_cover_every_copy():
    assert buffer_chunks(5) == [5]
    assert buffer_chunks(50) == [20, 20, 10]
    assert sum(buffer_chunks(200)) == 200


def test_mirror_sigma_is_the_ratio_spread_per_device():
    copies = 2e-6 * (1.004 + 1e-3 * unit_spread(200))
    assert mirror_sigma(copies, 2e-6) == pytest.approx(1e-3 / math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("temp", TEMPS)
def test_ln_is_sigma_from_vbe_spread(temp):
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    vbe = 0.66 + NF * thermal_voltage(temp) * 0.1 * unit_spread(200)
    assert ln_is_sigma(vbe, temp) == pytest.approx(0.1, rel=1e-9)


def test_sigmas_of_a_run_folder(tmp_path):
    copies = 50
    spread = unit_spread(copies)
    for temp in TEMPS:
        tag = temp_tag(temp)
        write_op(tmp_path / f"npn_{tag}.dat", 0.66 + NF * thermal_voltage(temp) * 0.1 * spread)
        write_op(tmp_path / f"res_{tag}.dat", 1.0 + 3430e-6 * (1 + 0.0165 * spread))
        write_op(tmp_path / f"clamp_{tag}.dat", 1.48 + 0.25e-3 * spread)
        write_op(tmp_path / f"mirror_{tag}.dat", 2e-6 * (1 + 1e-3 * spread))
        write_op(tmp_path / f"nb_{tag}.dat", 1.9 + 1.2e-3 * spread)
        write_op(tmp_path / f"pb_{tag}.dat", 1e-6 * (1 + 2e-3 * spread))
        start = 0
        for chunk, size in enumerate(buffer_chunks(copies)):
            write_op(tmp_path / f"chunk{chunk}_buffer_{tag}.dat", 1.2 + 0.4e-3 * spread[start:start + size])
            start += size

    result = sigmas(tmp_path, copies)
    expected = {"npn_ln_is": 0.1, "r_unit_rel": 0.0165, "clamp_offset_v": 0.25e-3,
                "mirror_current_rel": 1e-3 / math.sqrt(2), "nb_offset_v": 1.2e-3, "pb_current_rel": 2e-3 / math.sqrt(2),
                "buffer_offset_v": 0.4e-3}
    assert list(result) == list(SOURCES)
    for name, value in expected.items():
        assert result[name] == pytest.approx([value] * 3, rel=1e-6), name


def test_report_lines_read_back():
    record = {"temps_c": list(TEMPS), **{name: [0.1, 0.2, 0.3] for name in SOURCES}}
    values = printed_values("\n".join(report(record)))
    assert len(values) == 3 * len(SOURCES)
    assert values["npn_ln_is_m40C"] == 0.1 and values["pb_current_rel_125C"] == 0.3


# bad input

@pytest.mark.parametrize("bad", [[], [1.0], [1.0, math.nan], [1.0, math.inf], [[1.0, 2.0], [3.0, 4.0]], ["a", "b"], None])
def test_sigma_refuses_bad_readings(bad):
    with pytest.raises(SimulationError):
        sigma(bad)


def test_relative_sigma_needs_a_positive_mean():
    with pytest.raises(SimulationError):
        relative_sigma([-1.0, -2.0])


@pytest.mark.parametrize("bad", [math.nan, -1.0])
def test_per_device_refuses_bad_spread(bad):
    with pytest.raises(SimulationError):
        per_device(bad)


def test_mirror_sigma_needs_a_reference():
    with pytest.raises(SimulationError):
        mirror_sigma([1e-6, 1.1e-6], 0.0)


def test_readings_refuse_missing_or_garbled_values(tmp_path):
    path = tmp_path / "npn_27.dat"
    write_op(path, [0.66, 0.67, 0.68])
    assert readings(path, 3) == pytest.approx([0.66, 0.67, 0.68])

    with pytest.raises(SimulationError):
        readings(path, 4)
    with pytest.raises(SimulationError):
        readings(tmp_path / "missing.dat", 3)

    path.write_text("6.6e-01 6.6e-01 6.6e-01 nan 6.6e-01 6.8e-01\n")
    with pytest.raises(SimulationError):
        readings(path, 3)
    path.write_text("")
    with pytest.raises(SimulationError):
        readings(path, 3)


def test_sigmas_refuse_a_missing_group(tmp_path):
    for temp in TEMPS:
        for group in GROUPS[:-1]:
            write_op(tmp_path / f"{group}_{temp_tag(temp)}.dat", [1.0, 1.1, 1.2])
    with pytest.raises(SimulationError, match="pb"):
        sigmas(tmp_path, 3)


def test_sigmas_refuse_a_missing_buffer_deck(tmp_path):
    for temp in TEMPS:
        for group in GROUPS:
            write_op(tmp_path / f"{group}_{temp_tag(temp)}.dat", [1.0] * 30 + [1.1])
        write_op(tmp_path / f"chunk0_buffer_{temp_tag(temp)}.dat", [1.2] * 19 + [1.201])
    with pytest.raises(SimulationError, match="chunk1_buffer"):
        sigmas(tmp_path, 31)


def test_unknown_corner_fails(tmp_path):
    out = tmp_path / "sigmas.json"
    assert main(["nocorner", "--out", str(out)]) == 1
    assert not out.exists()
    with pytest.raises(SimulationError):
        measure("typical", copies=1, folder=tmp_path / "run")


# a few copies through ngspice

def test_few_copies_at_typical(tmp_path):
    first = measure("typical", copies=5, seed=1, folder=tmp_path / "first")
    again = measure("typical", copies=5, seed=1, folder=tmp_path / "again")
    other = measure("typical", copies=5, seed=2, folder=tmp_path / "other")

    assert first == again
    assert first["npn_ln_is"] != other["npn_ln_is"]
    assert "mos_tt_mismatch" in (tmp_path / "first" / "mismatch.sp").read_text()
    json.dumps(first)
    for name in SOURCES:
        assert len(first[name]) == 3 and all(value > 0 and math.isfinite(value) for value in first[name]), name

    # loose, five copies only
    assert 0.03 < first["npn_ln_is"][1] < 0.3
    assert 0.002 < first["r_unit_rel"][1] < 0.05
    assert 0.05e-3 < first["clamp_offset_v"][1] < 1e-3
    assert 0.1e-3 < first["buffer_offset_v"][1] < 2e-3
