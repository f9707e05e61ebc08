"""Distances between the alignment word, SOP and the block headers"""

import re
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "link_pkg.sv"
NAMES = ("ALIGN_WORD", "SOP_WORD", "CONTINUE_WORD", "END_WORD")


def read_words(text):
    """The four framing words from the package's text; a word missing or written twice fails."""
    words = {}
    for name in NAMES:
        found = re.findall(rf"localparam\s+logic\s*\[15:0\]\s*{name}\s*=\s*16'h([0-9A-Fa-f_]+)\s*;", text)
        if len(found) != 1:
            raise ValueError(f"{name} is not defined once in the package")
        words[name] = int(found[0].replace("_", ""), 16)
    return words


def distance(first, second):
    return bin(first ^ second).count("1")


def rotate(word, shift):
    return ((word >> shift) | (word << (16 - shift))) & 0xFFFF


def rotation_distances(word, other):
    """Distance of each of the 16 rotations of word from other."""
    return [distance(rotate(word, shift), other) for shift in range(16)]


@pytest.fixture(scope="module")
def words():
    return read_words(PACKAGE.read_text())


def test_rotation_and_distance_have_known_answers():
    assert rotate(0x0001, 1) == 0x8000 and rotate(0x8000, 15) == 0x0001
    assert distance(0x00FF, 0xFF00) == 16 and distance(0x1234, 0x1234) == 0
    assert sorted(rotation_distances(0x0001, 0x0001)) == [0] + [2] * 15


def test_headers_are_balanced_and_complements(words):
    for name in ("CONTINUE_WORD", "END_WORD"):
        assert bin(words[name]).count("1") == 8, name
    assert distance(words["CONTINUE_WORD"], words["END_WORD"]) == 16


def test_headers_lie_six_bits_or_more_from_the_alignment_word_and_sop_in_every_rotation(words):
    for header in ("CONTINUE_WORD", "END_WORD"):
        for other in ("ALIGN_WORD", "SOP_WORD"):
            closest = min(rotation_distances(words[header], words[other]))
            print(f"{header} against {other}: nearest rotation {closest} bits")
            assert closest >= 6, (header, other)


def test_sop_lies_far_from_the_alignment_word(words):
    assert distance(words["SOP_WORD"], words["ALIGN_WORD"]) == 14
    assert min(rotation_distances(words["SOP_WORD"], words["ALIGN_WORD"])) >= 6


def test_acceptance_spheres_do_not_meet(words):
    # SOP is taken within 2 bits and a header within 3, so each must lie further than that
    # sum from every other word the RX can see in its place
    assert distance(words["SOP_WORD"], words["ALIGN_WORD"]) > 2 + 2
    for header in ("CONTINUE_WORD", "END_WORD"):
        assert distance(words[header], words["SOP_WORD"]) > 3 + 2
        assert distance(words[header], words["ALIGN_WORD"]) > 3


def test_a_missing_or_repeated_word_fails():
    text = PACKAGE.read_text()
    with pytest.raises(ValueError):
        read_words(text.replace("SOP_WORD", "START_WORD"))
    with pytest.raises(ValueError):
        read_words(text + "\nlocalparam logic [15:0] END_WORD = 16'h0000;\n")
