"""Lane pattern tests."""

import importlib.util
import pathlib

import pytest

CASES = pathlib.Path(__file__).with_name("cases")
spec = importlib.util.spec_from_file_location("make_pattern", CASES / "make_pattern.py")
make_pattern = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_pattern)

# first generated bits of x^7 + x^6 + 1 from the all-ones state
PRBS7_START = "0000001000001100001010001111001000101100111010100111110100001110"


def test_prbs7_start():
    assert "".join(map(str, make_pattern.prbs7(len(PRBS7_START)))) == PRBS7_START


def test_prbs7_period():
    bits = make_pattern.prbs7(254)
    assert bits[127:] == bits[:127]
    assert sum(bits[:127]) == 64


def test_prbs15_period():
    bits = make_pattern.prbs(15, 2 * 32767)
    assert bits[32767:] == bits[:32767]
    assert sum(bits[:32767]) == 16384
    assert bits[:16383] != bits[16383:32766]


def test_bytes_take_first_bit_as_lsb():
    assert make_pattern.to_bytes([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1]) == [0x01, 0x82]


# code groups as abcdei fghj, with the running disparity before and after
KNOWN = [
    ("D0.0", 0x00, -1, "100111 0100", -1),
    ("D0.0", 0x00, +1, "011000 1011", +1),
    ("D21.5", 0xB5, -1, "101010 1010", -1),
    ("D21.5", 0xB5, +1, "101010 1010", +1),
    ("D23.7", 0xF7, -1, "111010 0001", -1),
    ("D23.7", 0xF7, +1, "000101 1110", +1),
    ("D17.7", 0xF1, -1, "100011 0111", +1),
    ("D17.7", 0xF1, +1, "100011 0001", -1),
    ("D11.7", 0xEB, +1, "110100 1000", -1),
    ("D3.0", 0x03, -1, "110001 1011", +1),
    ("D7.3", 0x67, +1, "000111 0011", +1),
]


@pytest.mark.parametrize("name, byte, before, code, after", KNOWN)
def test_known_code_groups(name, byte, before, code, after):
    symbol, disparity = make_pattern.encode_data(byte, before)
    assert (symbol[:6] + " " + symbol[6:], disparity) == (code, after), name


def test_committed_file_matches_script():
    committed = (CASES / "lane_pattern.txt").read_text()
    assert committed == make_pattern.render()
    lines = committed.splitlines()
    assert lines[0].startswith("#") and "make_pattern.py" in lines[0]
    assert len(lines) == 2 and len(lines[1]) == 130 and set(lines[1]) == {"0", "1"}


def test_running_disparity_within_one():
    bits = make_pattern.pattern()
    assert len(bits) == 130
    disparity = -1
    for start in range(0, len(bits), 10):
        for block in (bits[start:start + 6], bits[start + 6:start + 10]):
            disparity += 2 * sum(block) - len(block)
            assert disparity in (-1, +1), f"running disparity {disparity} at bit {start}"
