"""PRBS alignment and word packing"""

import numpy as np
import pytest

from tools import measure


def words_from(bits):
    return [measure.word_value(bits[index:index + 8]) for index in range(0, len(bits) - 7, 8)]


def test_prbs7_period():
    print("PRBS-7 repeats after 127 bits with 64 ones")
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:127], np.roll(bits[:127], 1))


def test_aligned_stream_has_no_errors():
    print("stream taken at offset 37 aligns at 37")
    received = measure.expected_bits(37, 160)
    assert measure.align_prbs(received) == (37, 0)


@pytest.mark.parametrize("position", [0, 63, 159])
def test_one_flipped_bit_counts_once(position):
    print(f"bit {position} flipped")
    received = measure.expected_bits(90, 160)
    received[position] ^= 1
    assert measure.align_prbs(received) == (90, 1)


@pytest.mark.parametrize("shift", [0, 1, 7, 8, 13, 126])
def test_word_stream_found_at_its_offset(shift):
    print(f"words start {shift} bits into the pattern")
    stream = measure.expected_bits(shift, 256)
    received = measure.unpack_words(measure.pack_words(words_from(stream)))
    assert measure.align_prbs(received) == (shift, 0)


def test_first_word_in_low_byte():
    print("first 8-bit word lands in rx_word[7:0]")
    assert measure.pack_words([0x12, 0x34]) == [0x3412]
    assert list(measure.unpack_words([0x0001])[:2]) == [1, 0]


def test_inverted_stream_is_all_errors():
    print("inverted stream is not taken as a match")
    received = 1 - measure.expected_bits(5, 127)
    _, errors = measure.align_prbs(received)
    assert errors > 50


@pytest.mark.parametrize("received, reason", [
    ([], "empty"),
    ([0, 1] * 30, "short"),
    ([0, 1, 2] * 50, "non-binary"),
    ([0.0, float("nan")] * 80, "NaN"),
])
def test_garbled_bits_fail(received, reason):
    print(f"{reason} stream fails")
    with pytest.raises(measure.MeasurementError):
        measure.align_prbs(received)


def test_logic_sampling():
    print("word bits sampled at logic levels")
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time < 0.5e-9, 0.0, 0.7)
    assert list(measure.sample_logic(time, wave, [0.2e-9, 0.8e-9], 0.7)) == [0, 1]


@pytest.mark.parametrize("case", ["middle", "nan", "length", "empty", "outside"])
def test_garbled_waveform_fails(case):
    print(f"{case} waveform fails")
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time < 0.5e-9, 0.0, 0.7)
    instants = [0.2e-9, 0.8e-9]
    if case == "middle":
        wave = np.full_like(time, 0.35)
    elif case == "nan":
        wave[600] = np.nan
    elif case == "length":
        wave = wave[:-1]
    elif case == "empty":
        time, wave = np.array([]), np.array([])
    elif case == "outside":
        instants = [0.2e-9, 1.2e-9]
    with pytest.raises(measure.MeasurementError):
        measure.sample_logic(time, wave, instants, 0.7)
