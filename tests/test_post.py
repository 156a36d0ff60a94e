import numpy as np
import pytest

from wraref import post


def write_startup(folder, p2_late, release=20e-6):
    time = np.linspace(0, 100e-6, 1001)
    vref = 1.02 * (1 - np.exp(-time / 5e-6))
    p2 = np.where(time < release, 1e-6, p2_late)
    final = np.full_like(time, 1.02)
    np.savetxt(folder / "startup.dat", np.column_stack([time, vref, time, p2, time, final]))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_startup_settles_at_five_time_constants(tmp_path, capsys):
    write_startup(tmp_path, 1e-12)
    assert post.startup(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(5 * np.log(100), abs=0.05)
    assert printed["p2_at_50us_na"] == pytest.approx(1e-3)


def test_startup_waits_for_a_late_release(tmp_path, capsys):
    write_startup(tmp_path, 1e-12, release=40e-6)
    assert post.startup(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(40, abs=0.11)
    assert printed["vref_settled_us"] == pytest.approx(5 * np.log(100), abs=0.05)


def test_startup_still_injecting_gives_the_record_length(tmp_path, capsys):
    write_startup(tmp_path, 20e-9)
    assert post.startup(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(100)
    assert printed["p2_at_50us_na"] == pytest.approx(20)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 1
    assert post.main(["loop"]) == 1
    assert post.main(["noise"]) == 2
    assert "settle_us" not in capsys.readouterr().out


def write_loop(folder, gain):
    freq = np.logspace(0, 8, 161)
    ratio = gain / (1 + 1j * freq / 1e3) / (1 + 1j * freq / 1e6)
    v_y = np.ones_like(freq, dtype=complex)
    v_x = -ratio * v_y
    current = np.zeros_like(freq, dtype=complex)
    np.savetxt(folder / "loop_voltage.dat", np.column_stack([freq, v_x.real, v_x.imag, freq, v_y.real, v_y.imag]))
    np.savetxt(folder / "loop_current.dat", np.column_stack([freq, current.real, current.imag]))


def test_loop_prints_margin_of_a_two_pole_loop(tmp_path, capsys):
    write_loop(tmp_path, 1000)
    assert post.loop(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["t0_db"] == pytest.approx(60, abs=0.01)
    assert printed["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(0.786)), abs=0.3)


def test_loop_below_unity_gives_no_margin(tmp_path, capsys):
    write_loop(tmp_path, 0.5)
    assert post.loop(tmp_path) == 1
    assert "pm_deg" not in figures(capsys.readouterr().out)


def test_startup_overshoot_of_a_known_peak(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 1001)
    vref = 1.02 * (1 - np.exp(-time / 2e-6)) + 0.051 * np.exp(-((time - 20e-6) ** 2) / (2 * 2e-6**2))
    p2 = np.where(time < 10e-6, 1e-6, 1e-12)
    final = np.full_like(time, 1.02)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([time, vref, time, p2, time, final]))
    assert post.startup(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["overshoot_pct"] == pytest.approx(5.0, abs=0.01)


def test_startup_below_its_final_value_gives_a_negative_overshoot(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 1001)
    vref = 1.015 * (1 - np.exp(-time / 5e-6))
    p2 = np.where(time < 20e-6, 1e-6, 1e-12)
    final = np.full_like(time, 1.02)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([time, vref, time, p2, time, final]))
    assert post.startup(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["overshoot_pct"] == pytest.approx(-0.4902, abs=1e-3)


# vref falls to 0.4 V in each dip and the supply is back at 12 us, 80 us before the end of the record
LEVELS = (0.0, 1.0, 1.8, 2.5)
RETURN = 12e-6
RECORD = 80.0


def write_dip(folder, level, tau, target=1.02, release=0.0, p2_late=1e-12):
    time = np.linspace(0, 92e-6, 9201)
    supply = np.interp(time, [0, 5e-6, 6e-6, 11e-6, RETURN, 92e-6], [3.3, 3.3, level, level, 3.3, 3.3])
    after = np.clip(time - RETURN, 0, None)
    vref = np.where(time < 5e-6, 1.02, target - (target - 0.4) * np.exp(-after / tau))
    p2 = np.where((time >= RETURN) & (time < RETURN + release), 1e-6, p2_late)
    final = np.full_like(time, 1.02)
    core = np.full_like(time, 2e-6)
    columns = [time, vref, time, p2, time, final, time, supply, time, supply, time, core]
    np.savetxt(folder / f"brownout_{level:.1f}", np.column_stack(columns))


def recovery_us(tau):
    return tau * 1e6 * np.log((1.02 - 0.4) / (0.01 * 1.02))


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 3e-6, 4e-6), (4e-6, 3e-6, 2e-6, 1e-6), (2e-6, 5e-6, 1e-6, 3e-6)])
def test_brownout_prints_each_recovery_and_the_worst(tmp_path, capsys, taus):
    for level, tau in zip(LEVELS, taus):
        write_dip(tmp_path, level, tau)
    assert post.brownout(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    for name, tau in zip(("0v0", "1v0", "1v8", "2v5"), taus):
        assert printed[f"recover_{name}_us"] == pytest.approx(recovery_us(tau), abs=0.01)
    assert printed["brownout_us"] == pytest.approx(recovery_us(max(taus)), abs=0.01)


def test_brownout_ending_outside_the_band_gives_the_record_length(tmp_path, capsys):
    for level in LEVELS:
        write_dip(tmp_path, level, 2e-6, target=0.5 if level == 1.8 else 1.02)
    assert post.brownout(tmp_path) == 0
    out = capsys.readouterr().out
    printed = figures(out)
    assert "recover_1v8_us" not in printed
    assert "outside the band, after the dip to 1.8 V" in out
    assert printed["recover_0v0_us"] == pytest.approx(recovery_us(2e-6), abs=0.01)
    assert printed["brownout_us"] == pytest.approx(RECORD)


def test_brownout_waits_for_a_late_release(tmp_path, capsys):
    for level in LEVELS:
        write_dip(tmp_path, level, 1e-6, release=30e-6 if level == 1.0 else 0.0)
    assert post.brownout(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["recover_1v0_us"] == pytest.approx(30, abs=0.02)
    assert printed["recover_2v5_us"] == pytest.approx(recovery_us(1e-6), abs=0.01)
    assert printed["brownout_us"] == pytest.approx(30, abs=0.02)


def test_brownout_still_injecting_gives_the_record_length(tmp_path, capsys):
    for level in LEVELS:
        write_dip(tmp_path, level, 1e-6, p2_late=20e-9 if level == 0.0 else 1e-12)
    assert post.brownout(tmp_path) == 0
    out = capsys.readouterr().out
    printed = figures(out)
    assert "recover_0v0_us" not in printed
    assert "start-up still injects at the end of the record after the dip to 0.0 V" in out
    assert printed["brownout_us"] == pytest.approx(RECORD)


def test_brownout_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for level in LEVELS:
        write_dip(tmp_path, level, 1e-6)
    (tmp_path / "brownout_1.8").unlink()
    assert post.main(["brownout"]) == 1

    write_dip(tmp_path, 1.8, 1e-6)
    with open(tmp_path / "brownout_2.5", "a", encoding="utf-8") as handle:
        handle.write("9.2e-05 1.02 9.2e-05 garbled\n")
    assert post.main(["brownout"]) == 1
    assert "brownout_us" not in capsys.readouterr().out


def test_brownout_swapped_dip_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for level in LEVELS:
        write_dip(tmp_path, level, 1e-6)
    (tmp_path / "brownout_1.0").replace(tmp_path / "brownout_1.8")
    write_dip(tmp_path, 1.0, 1e-6)
    assert post.main(["brownout"]) == 1
    assert "brownout_us" not in capsys.readouterr().out


# the enable run: en low from 1 us to 61 us, then vref climbs back with its own time constant
EN_FALL = 1e-6
EN_RISE = 61e-6
OFF_CURRENT = 12e-9
PULSES = {"10n": 10e-9, "100n": 100e-9, "1u": 1e-6, "10u": 10e-6}


def enable_level(time, fall, rise, high=3.3, edge=1e-9):
    return np.interp(time, [0, fall, fall + edge, rise, rise + edge, 1], [high, high, 0, 0, high, high])


def vref_after(time, rise, tau, low=0.4, bump=0.0, target=1.02):
    # the bump peaks at bump volts 20 tau after the edge, where the recovery has long ended
    after = np.clip(time - rise, 0, None)
    recovered = target - (target - low) * np.exp(-after / tau) + bump * np.exp(-((after - 20 * tau) / tau) ** 2)
    return np.where(time < rise, np.where(time < EN_FALL, 1.02, low), recovered)


def enable_start_columns(tau=3e-6, bump=0.0, release=0.0, p2_late=1e-12, fall=EN_FALL, rise=EN_RISE, target=1.02):
    time = np.unique(np.concatenate([np.linspace(0, 161e-6, 16101), [fall + 1e-9, rise + 1e-9]]))
    vref = vref_after(time, rise, tau, bump=bump, target=target)
    p2 = np.where((time >= rise) & (time < rise + release), 1e-6, p2_late)
    final = np.full_like(time, 1.02)
    supply = np.where((time > fall) & (time <= rise), OFF_CURRENT + 4e-9 * (time < rise - 10e-6), 11e-6)
    return time, vref, p2, final, enable_level(time, fall, rise), supply


def write_enable(folder, start=None, taus=None, widths=None, p2_late=None):
    start = start or {}
    columns = enable_start_columns(**start)
    np.savetxt(folder / "enable_start", np.column_stack([column for vector in columns[1:] for column in (columns[0], vector)]))
    taus = taus or dict(zip(PULSES, (1e-6, 2e-6, 3e-6, 4e-6)))
    widths = widths or PULSES
    p2_late = p2_late or {}
    for name, width in widths.items():
        time = np.unique(np.concatenate([np.linspace(0, 2e-6 + width + 80e-6, 8201), 2e-6 + np.array([0, 1e-9, width, width + 1e-9])]))
        end = 2e-6 + width + 1e-9
        vref = np.where(time < 2e-6, 1.02, 1.02 - 0.62 * np.exp(-np.clip(time - end, 0, None) / taus[name]))
        p2 = np.full_like(time, p2_late.get(name, 1e-12))
        final = np.full_like(time, 1.02)
        vectors = [vref, p2, final, enable_level(time, 2e-6, 2e-6 + width), np.full_like(time, 11e-6)]
        np.savetxt(folder / f"enable_pulse_{name}", np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_enable_prints_off_current_settling_and_overshoot(tmp_path, capsys):
    write_enable(tmp_path, start={"tau": 3e-6, "bump": 0.0612})
    assert post.enable(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["off_current_na"] == pytest.approx(OFF_CURRENT * 1e9, rel=1e-3)
    assert printed["overshoot_pct"] == pytest.approx(6.0, abs=0.05)
    assert printed["settle_us"] == pytest.approx(3 * (20 + np.sqrt(np.log(0.0612 / (0.01 * 1.02)))), abs=0.02)


def test_enable_settles_from_the_rising_edge(tmp_path, capsys):
    write_enable(tmp_path, start={"tau": 3e-6})
    assert post.enable(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(recovery_us(3e-6), abs=0.02)
    assert printed["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_enable_waits_for_a_late_release(tmp_path, capsys):
    write_enable(tmp_path, start={"tau": 1e-6, "release": 30e-6})
    assert post.enable(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["settle_us"] == pytest.approx(30, abs=0.02)


def test_enable_still_injecting_gives_the_record_length(tmp_path, capsys):
    write_enable(tmp_path, start={"p2_late": 20e-9})
    assert post.enable(tmp_path) == 0
    out = capsys.readouterr().out
    assert "still injects at the end of the record after the rising edge of en" in out
    assert figures(out)["settle_us"] == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("taus", [(1e-6, 2e-6, 3e-6, 4e-6), (4e-6, 3e-6, 2e-6, 1e-6), (2e-6, 5e-6, 1e-6, 3e-6)])
def test_enable_prints_each_pulse_recovery_and_the_worst(tmp_path, capsys, taus):
    write_enable(tmp_path, taus=dict(zip(PULSES, taus)))
    assert post.enable(tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    for name, tau in zip(PULSES, taus):
        assert printed[f"recover_{name}s_us"] == pytest.approx(recovery_us(tau), abs=0.02)
    assert printed["pulse_recovery_us"] == pytest.approx(recovery_us(max(taus)), abs=0.02)


def test_enable_pulse_still_injecting_gives_the_record_length(tmp_path, capsys):
    write_enable(tmp_path, p2_late={"100n": 20e-9})
    assert post.enable(tmp_path) == 0
    out = capsys.readouterr().out
    printed = figures(out)
    assert "recover_100ns_us" not in printed
    assert "after the 100ns pulse" in out
    assert printed["pulse_recovery_us"] == pytest.approx(80, abs=0.01)


def test_enable_short_off_time_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_enable(tmp_path, start={"fall": 20e-6})
    assert post.main(["enable"]) == 1
    assert "off_current_na" not in capsys.readouterr().out


def test_enable_swapped_pulse_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_enable(tmp_path, widths={**PULSES, "100n": 1e-6, "1u": 100e-9})
    assert post.main(["enable"]) == 1
    assert "pulse_recovery_us" not in capsys.readouterr().out


def test_enable_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_enable(tmp_path)
    (tmp_path / "enable_pulse_1u").unlink()
    assert post.main(["enable"]) == 1

    write_enable(tmp_path)
    with open(tmp_path / "enable_start", "a", encoding="utf-8") as handle:
        handle.write("1.62e-04 1.02 1.62e-04 garbled\n")
    assert post.main(["enable"]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_enable_run_away_from_its_operating_point_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_enable(tmp_path, start={"target": 1.02})
    columns = list(enable_start_columns())
    columns[1] = columns[1] * 0.5
    np.savetxt(tmp_path / "enable_start", np.column_stack([column for vector in columns[1:] for column in (columns[0], vector)]))
    assert post.main(["enable"]) == 1
    assert "off_current_na" not in capsys.readouterr().out
