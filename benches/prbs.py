"""PRBS7 (x^7 + x^6 + 1) for the lane bench: the generator that makes the words and the
self-synchronising checker that judges the slicers' bits.

The checker predicts each bit as the XOR of the bits received 7 and 6 places earlier. A plain
self-synchronising checker also locks onto an all-zero stream (0 XOR 0 = 0 predicts every bit), so
a dead receiver would read error-free (second review, case 1). This one:
  - locks only on seven received bits that are not all zero (the PRBS7 state is never zero);
  - counts a run of seven zeros after lock as an error (PRBS7 never holds more than six);
  - counts every wrong prediction after lock as an error.
The lane bench also compares the received bits with the sent bits after alignment
(`compare_aligned`), so a checker that locks on any other stream is caught as well.
"""

ORDER = 7
TAP = 6          # b[n] = b[n-7] XOR b[n-6]
PERIOD = 2 ** ORDER - 1


def prbs7(nbits, seed=0x5B):
    """nbits of PRBS7 from a non-zero 7-bit seed (the first seven bits are the seed, LSB first)."""
    seed &= PERIOD
    if seed == 0:
        raise ValueError("a PRBS7 seed must not be zero")
    bits = [(seed >> i) & 1 for i in range(ORDER)]
    while len(bits) < nbits:
        n = len(bits)
        bits.append(bits[n - ORDER] ^ bits[n - TAP])
    return bits[:nbits]


def words_lsb_first(bits, width=8):
    """Group a bit stream into words whose bit 0 is sent first."""
    return [sum(b << i for i, b in enumerate(bits[k:k + width]))
            for k in range(0, len(bits) - width + 1, width)]


class Checker:
    """Self-synchronising PRBS7 checker with a zero-run guard."""

    def __init__(self):
        self.history = []
        self.locked = False
        self.errors = 0
        self.checked = 0
        self.zero_run = 0

    def push(self, bit):
        bit = 1 if bit else 0
        self.zero_run = self.zero_run + 1 if bit == 0 else 0
        if not self.locked:
            self.history.append(bit)
            if len(self.history) >= ORDER:
                window = self.history[-ORDER:]
                if any(window):
                    self.locked = True
                    self.history = window
            return
        predicted = self.history[-ORDER] ^ self.history[-TAP]
        self.checked += 1
        if bit != predicted or self.zero_run >= ORDER:
            self.errors += 1
        self.history = self.history[1 - ORDER:] + [bit]


def check(bits):
    """Run the checker over a bit stream: (errors, bits checked after lock, locked)."""
    c = Checker()
    for b in bits:
        c.push(b)
    return c.errors, c.checked, c.locked


def compare_aligned(received, sent, max_shift=64):
    """Align the received stream to the sent one (received[i] is sent[i - shift]) and count
    mismatches over the overlap. Returns (errors, compared, shift) for the best shift."""
    best = None
    for shift in range(0, max_shift + 1):
        pairs = [(received[i], sent[i - shift]) for i in range(shift, len(received))
                 if i - shift < len(sent)]
        if len(pairs) < ORDER:
            continue
        err = sum(1 for r, s in pairs if r != s)
        if best is None or err * best[1] < best[0] * len(pairs):   # lowest error rate
            best = (err, len(pairs), shift)
    if best is None:
        return len(received), 0, -1
    return best
