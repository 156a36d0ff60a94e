import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import powerup  # noqa: E402


def test_code_reads_bit_four_first():
    assert powerup.code_of([3.3, 0, 0, 0, 0], 1.65) == 16
    assert powerup.code_of([0, 0, 0, 0, 3.3], 1.65) == 1
    assert powerup.code_of([3.3, 3.3, 3.3, 0, 3.3], 1.65) == 29


def test_first_rise():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert powerup.first_rise(time, np.array([0, 0, 1, 1]), 0.5) == 2.0
    assert powerup.first_rise(time, np.array([0, 0, 0, 0]), 0.5) is None


def test_clock_has_its_cycles_and_stops_low():
    wave = powerup.clock_wave()
    values = [float(number) for number in re.search(r"pwl\(([^)]*)\)", wave).group(1).split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.count_nonzero(np.diff(levels) > 0) == powerup.CLOCK_CYCLES
    assert levels[-1] == 0
    assert times[1] == pytest.approx(powerup.CLOCK_START)


def test_fuse_block_drives_the_fuse_bits():
    lines = "\n".join(powerup.fuse_block())
    for bit in range(5):
        level = (powerup.FUSE >> bit) & 1
        assert f"bfuse{bit} fuse_drive{bit} 0 v={level}*v(dvdd)" in lines
    assert powerup.CODE == powerup.FUSE ^ 16
    assert powerup.CODE not in (0, 16) and powerup.FUSE not in (0, 16)


def test_deck_instance_matches_the_top_level(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = powerup.deck()
    (instance,) = re.findall(r"^xdut (.*) wraref_top$", deck, re.M)
    ports = re.search(r"^\.subckt wraref_top (.*?)\n(?!\+)", deck.replace("\n+ ", " "), re.M | re.S).group(1).split()
    assert len(instance.split()) == len(ports)
    assert ".include" not in deck.split("\n", 3)[3]
