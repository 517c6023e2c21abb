"""The lane bench's PRBS7 generator and checker (benches/prbs.py).

Second review, case 1: a receiver stuck at 0 (dqs_rx dead, or Vref above the eye) must not read
error-free; nor may a stuck-at-1 receiver or a stream that is PRBS7 at the wrong alignment.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from prbs import PERIOD, check, compare_aligned, prbs7, words_lsb_first  # noqa: E402


def test_prbs7_period_and_runs():
    bits = prbs7(3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD]
    assert sum(bits[:PERIOD]) == 64          # 64 ones and 63 zeros a period
    run = longest = 0
    for b in bits:
        run = run + 1 if b == 0 else 0
        longest = max(longest, run)
    assert longest == 6


def test_clean_stream_locks_without_errors():
    errors, checked, locked = check(prbs7(176))
    assert locked and errors == 0 and checked == 176 - 7


def test_stuck_at_zero_is_not_error_free():
    errors, checked, locked = check([0] * 176)
    assert not locked and checked == 0       # the bits_checked row (>= 127) then fails
    # a dead receiver after lock: the zero run counts as errors
    errors, checked, locked = check(prbs7(40) + [0] * 136)
    assert locked and errors > 100


def test_stuck_at_one_counts_errors():
    errors, checked, locked = check([1] * 176)
    assert locked and errors == checked


def test_single_flip_is_counted():
    bits = prbs7(176)
    bits[100] ^= 1
    errors, _, _ = check(bits)
    assert errors == 3                        # the flip and the two predictions that use it


def test_compare_aligned_finds_latency_and_errors():
    sent = prbs7(176)
    received = [0, 1, 1, 0, 1] + sent[:150]
    err, compared, shift = compare_aligned(received, sent)
    assert (err, compared, shift) == (0, 150, 5)
    err, _, _ = compare_aligned([0] * 155, sent)
    assert err > 60


def test_words_are_lsb_first():
    bits = prbs7(16)
    w = words_lsb_first(bits)
    assert [(w[0] >> i) & 1 for i in range(8)] == bits[:8]
