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
